# ==============================================================================
# Makefile : build, lane run and tests of ludhalftapdriver
# ==============================================================================

PYTHON  ?= python3
BUILD   := build
CORNER  ?= typical
JOBS    ?= 4

.PHONY: all setup channel cpp rtl layout extracted logic reset logic-tables lane oppoint trial unit test signoff plots clean

all: channel cpp rtl layout extracted

# ------------------------------------------------------------------------------
# Packages the build and the plots use
# ------------------------------------------------------------------------------

setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make cmake g++ > /dev/null
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy matplotlib

# ------------------------------------------------------------------------------
# Sources to build products
# ------------------------------------------------------------------------------

channel: $(BUILD)/channel/channel.sp

$(BUILD)/channel/channel.sp: channel/make_channel.py channel/channel.toml
	@mkdir -p $(dir $@)
	$(PYTHON) channel/make_channel.py channel/channel.toml $@

# A build tree copied along with the project (as for a planted fault) still
# names the old sources, which cmake refuses, so it is started afresh.
cpp:
	@mkdir -p $(BUILD)
	@if [ -f $(BUILD)/cpp/CMakeCache.txt ] && \
	    ! grep -qxF 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' $(BUILD)/cpp/CMakeCache.txt; then \
	    echo "cpp: build tree of another checkout, rebuilding"; rm -rf $(BUILD)/cpp; fi
	cmake -S . -B $(BUILD)/cpp -DCMAKE_BUILD_TYPE=Release > $(BUILD)/cmake.log
	cmake --build $(BUILD)/cpp -j $(JOBS)

# ------------------------------------------------------------------------------
# Logic: lint, synthesis and the benches
# ------------------------------------------------------------------------------

RTL := rtl/sync2.sv rtl/gearbox.sv rtl/prbs7_gen.sv rtl/cal_search.sv \
       rtl/reg_block.sv rtl/bringup_seq.sv rtl/tx_logic.sv

# Yosys warnings fail the target. ABC's own remarks ("ABC: Warning") come
# from its stock script and are not the design's.
rtl: $(BUILD)/rtl/tx_logic.synth.v

$(BUILD)/rtl/tx_logic.synth.v: $(RTL)
	@mkdir -p $(dir $@)
	verilator --lint-only -Wall --top-module tx_logic $(RTL)
	yosys -q -l $(BUILD)/rtl/yosys.log \
	    -p "read_slang $(RTL) --top tx_logic; synth -flatten -top tx_logic; check -assert; \
	        stat; write_verilog -noattr $@.part"
	@if grep -q '^Warning:' $(BUILD)/rtl/yosys.log; then \
	    grep '^Warning:' $(BUILD)/rtl/yosys.log; rm -f $@.part; exit 1; fi
	mv $@.part $@

logic: cpp
	$(BUILD)/cpp/logic_bench benches/lane/codes.toml tests/cases/logic/typical

reset:
	sh benches/reset/reset.sh

# The logic's typical table set, as the blocks bench writes it at the typical
# corner (generated, committed). signoff sim exits 1 while rows of other
# benches are unmeasured, so the written tables are tested instead.
LOGIC_TABLES_RUN := $(BUILD)/signoff/lane.sim.blocks/spec/blocks/typical/tables
LOGIC_TABLES := trim duty_i duty_q comparators settling

logic-tables: all
	rm -rf $(LOGIC_TABLES_RUN)
	-signoff sim signoff/lane.toml blocks --corner typical --samples 0
	$(BUILD)/cpp/lane_train --tables $(LOGIC_TABLES_RUN) > /dev/null
	for table in $(LOGIC_TABLES); do \
	    { echo "# copied by make logic-tables from the blocks bench, schematic, typical corner, no mismatch"; \
	      cat $(LOGIC_TABLES_RUN)/$$table.txt; } > tests/cases/logic/typical/$$table.txt; done

# ------------------------------------------------------------------------------
# Main job: the transistor lane at one corner
# ------------------------------------------------------------------------------

lane: all
	sh benches/lane/main_job.sh $(CORNER) $(BUILD)

# ------------------------------------------------------------------------------
# Stored operating points of the lane (generated, committed)
# ------------------------------------------------------------------------------

# The lane starts from the stored point of its corner. Each point is found
# from the typical point, which is written first, because the whole lane
# finds no point from zero. At slow the lane itself runs gmin stepping from
# the typical point, because stepping from a stored slow point failed, so no
# slow point is stored.
OPPOINT_RUN := $(BUILD)/signoff/oppoint.sim.oppoint/spec/oppoint
OPPOINT_CORNERS := typical fast cold

oppoint: all
	set -e; for corner in $(OPPOINT_CORNERS); do \
	    rm -rf $(BUILD)/signoff/oppoint.sim.oppoint; \
	    OPPOINT_SEED=$(CURDIR)/benches/lane/oppoint/typical.nodeset \
	        signoff sim benches/lane/oppoint.toml oppoint --corner $$corner || true; \
	    test -s $(OPPOINT_RUN)/$$corner/oppoint.nodeset; \
	    cp $(OPPOINT_RUN)/$$corner/oppoint.nodeset benches/lane/oppoint/$$corner.nodeset; \
	done

# ------------------------------------------------------------------------------
# Layout trial of the kit's devices
# ------------------------------------------------------------------------------

KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

trial: $(BUILD)/layout/trial.gds

$(BUILD)/layout/trial.gds: layout/trial.py
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/trial.py -rd output=$@

# ------------------------------------------------------------------------------
# Drawn block tap_edge
# ------------------------------------------------------------------------------

layout: $(BUILD)/layout/tap_edge.gds

extracted: $(BUILD)/layout/tap_edge.spice

$(BUILD)/layout/tap_edge.gds: layout/tap_edge.py $(wildcard layout/parts/*.py)
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/tap_edge.py -rd output=$@

# The netlist that the lane and the block's own bench simulate: the kit's
# extraction with each MOS's fingers as one device of m fingers.
$(BUILD)/layout/tap_edge.spice: $(BUILD)/layout/tap_edge.gds layout/merge_fingers.py layout/extract.toml spice/tap_edge.sp
	signoff extract layout/extract.toml tap_edge > $(BUILD)/layout/extract.log
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/tap_edge.spice $@

# ------------------------------------------------------------------------------
# Tests: unit tests, then sign-off of every configuration
# ------------------------------------------------------------------------------

unit: all
	ctest --test-dir $(BUILD)/cpp --output-on-failure
	$(PYTHON) tests/test_channel.py $(BUILD)/channel-test

signoff: all
	@set -e; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config; \
	done

test: unit signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Committed plots (need matplotlib)
# ------------------------------------------------------------------------------

# The training trace is the logic on the plant of the committed typical
# table set (section 6 of the README), so it needs no simulation.
plots: all
	$(PYTHON) channel/plot_channel.py channel/channel.toml doc/img/channel_loss.png
	$(BUILD)/cpp/lane_train --tables tests/cases/logic/typical --trace $(BUILD)/training_typical.csv > /dev/null
	$(PYTHON) benches/lane/plot_training.py $(BUILD)/training_typical.csv doc/img/training_typical.png \
	    "bring-up on the typical table set (model)"
	$(PYTHON_EXE) layout/plot_layout.py $(BUILD)/layout/tap_edge.gds doc/img/tap_edge_layout.png \
	    $(KIT_KLAYOUT)/tech/sg13g2.lyp

clean:
	rm -rf $(BUILD)
