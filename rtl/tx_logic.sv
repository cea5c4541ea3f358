// ==============================================================================
// tx_logic.sv : transmitter logic top, 312.5 MHz domain
// ==============================================================================

module tx_logic #(
    parameter int TERM_SETTLE_WORDS  = 16,
    parameter int TERM_TIMEOUT_WORDS = 512,
    parameter int DCC_SETTLE_WORDS   = 64,
    parameter int DCC_TIMEOUT_WORDS  = 2560
) (
    input  logic        clk,
    input  logic        rst_n,

    // Data
    output logic        word_clk,
    input  logic [63:0] tx_data,
    output logic [31:0] ser_data,

    // Register port
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // Analog controls
    output logic [24:0] tap_code,
    output logic [3:0]  term_code,
    output logic [5:0]  dcc_code_i,
    output logic [5:0]  dcc_code_q,
    output logic        cmp_strobe,
    output logic        cmp_swap,
    input  logic        term_cmp,
    input  logic        dcc_cmp_i,
    input  logic        dcc_cmp_q,

    // Status
    output logic        ready,
    output logic        term_timeout,
    output logic        dcc_timeout
);

    // Trim and duty codes at reset, driven out during reset as well
    localparam logic [3:0] TERM_RESET = 4'd8;
    localparam logic [5:0] DCC_RESET  = 6'd32;

    // --------------------------------------------------------------------------
    // Comparator synchronisers
    // --------------------------------------------------------------------------

    logic term_compare;
    logic dcc_i_compare;
    logic dcc_q_compare;

    sync2 u_sync_term  (.clk, .rst_n, .async_in(term_cmp),  .sync_out(term_compare));
    sync2 u_sync_dcc_i (.clk, .rst_n, .async_in(dcc_cmp_i), .sync_out(dcc_i_compare));
    sync2 u_sync_dcc_q (.clk, .rst_n, .async_in(dcc_cmp_q), .sync_out(dcc_q_compare));

    // --------------------------------------------------------------------------
    // Data path
    // --------------------------------------------------------------------------

    logic        word_tick;
    logic [31:0] tree_word;
    logic [31:0] prbs_word;
    logic        data_enable;
    logic        prbs_enable;

    gearbox u_gearbox (
        .clk, .rst_n, .tx_data, .word_clk, .word_tick, .tree_word
    );

    prbs7_gen u_prbs (
        .clk, .rst_n, .enable(data_enable && prbs_enable), .word(prbs_word)
    );

    // Idle words are zero until the preset is loaded
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ser_data <= '0;
        else if (!data_enable)
            ser_data <= '0;
        else if (prbs_enable)
            ser_data <= prbs_word;
        else
            ser_data <= tree_word;
    end

    // --------------------------------------------------------------------------
    // Calibration searches
    // --------------------------------------------------------------------------

    logic [3:0] term_offset_limit;
    logic [5:0] dcc_offset_limit;

    logic       term_start,  term_active,  term_done,  term_flagged,  term_timed_out;
    logic       term_strobe, term_swap;
    logic [3:0] term_trial,  term_mean,    term_straight, term_swapped;

    logic       dcc_i_start,  dcc_i_active, dcc_i_done, dcc_i_flagged, dcc_i_timed_out;
    logic       dcc_i_strobe, dcc_i_swap;
    logic [5:0] dcc_i_trial,  dcc_i_mean,   dcc_i_straight, dcc_i_swapped;

    logic       dcc_q_start,  dcc_q_active, dcc_q_done, dcc_q_flagged, dcc_q_timed_out;
    logic       dcc_q_strobe, dcc_q_swap;
    logic [5:0] dcc_q_trial,  dcc_q_mean,   dcc_q_straight, dcc_q_swapped;

    cal_search #(
        .WIDTH(4), .SETTLE_WORDS(TERM_SETTLE_WORDS), .TIMEOUT_WORDS(TERM_TIMEOUT_WORDS)
    ) u_term_search (
        .clk, .rst_n, .word_tick, .start(term_start), .compare(term_compare),
        .offset_limit(term_offset_limit), .active(term_active), .done(term_done),
        .flagged(term_flagged), .timeout(term_timed_out), .strobe(term_strobe),
        .swap(term_swap), .trial(term_trial), .mean(term_mean),
        .half_straight(term_straight), .half_swapped(term_swapped)
    );

    cal_search #(
        .WIDTH(6), .SETTLE_WORDS(DCC_SETTLE_WORDS), .TIMEOUT_WORDS(DCC_TIMEOUT_WORDS)
    ) u_dcc_i_search (
        .clk, .rst_n, .word_tick, .start(dcc_i_start), .compare(dcc_i_compare),
        .offset_limit(dcc_offset_limit), .active(dcc_i_active), .done(dcc_i_done),
        .flagged(dcc_i_flagged), .timeout(dcc_i_timed_out), .strobe(dcc_i_strobe),
        .swap(dcc_i_swap), .trial(dcc_i_trial), .mean(dcc_i_mean),
        .half_straight(dcc_i_straight), .half_swapped(dcc_i_swapped)
    );

    cal_search #(
        .WIDTH(6), .SETTLE_WORDS(DCC_SETTLE_WORDS), .TIMEOUT_WORDS(DCC_TIMEOUT_WORDS)
    ) u_dcc_q_search (
        .clk, .rst_n, .word_tick, .start(dcc_q_start), .compare(dcc_q_compare),
        .offset_limit(dcc_offset_limit), .active(dcc_q_active), .done(dcc_q_done),
        .flagged(dcc_q_flagged), .timeout(dcc_q_timed_out), .strobe(dcc_q_strobe),
        .swap(dcc_q_swap), .trial(dcc_q_trial), .mean(dcc_q_mean),
        .half_straight(dcc_q_straight), .half_swapped(dcc_q_swapped)
    );

    // --------------------------------------------------------------------------
    // Sequencer and registers
    // --------------------------------------------------------------------------

    logic       term_load, dcc_i_load, dcc_q_load, preset_load;
    logic [2:0] step;
    logic [9:0] status;
    logic       sequence_ready;
    logic [1:0] ready_delay;

    bringup_seq u_sequencer (
        .clk, .rst_n, .word_tick,
        .term_start, .term_done, .term_timeout_in(term_timed_out),
        .dcc_i_start, .dcc_i_done, .dcc_i_timeout_in(dcc_i_timed_out),
        .dcc_q_start, .dcc_q_done, .dcc_q_timeout_in(dcc_q_timed_out),
        .term_load, .dcc_i_load, .dcc_q_load, .preset_load, .data_enable,
        .step, .ready(sequence_ready), .term_timeout, .dcc_timeout
    );

    // The first data word reaches ser_data two cycles after data_enable, through
    // the generator's and the output's flops, so ready is delayed to match.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            ready_delay <= '0;
        else
            ready_delay <= {ready_delay[0], sequence_ready};
    end

    assign ready = ready_delay[1];

    assign status = {term_flagged | dcc_i_flagged | dcc_q_flagged,
                     dcc_q_compare, dcc_i_compare, term_compare,
                     step, dcc_timeout, term_timeout, ready};

    logic [24:0] tap_setting;
    logic [3:0]  term_setting;
    logic [5:0]  dcc_i_setting;
    logic [5:0]  dcc_q_setting;
    logic        cmp_strobe_direct;
    logic        cmp_swap_direct;

    reg_block #(
        .TERM_RESET(TERM_RESET), .DCC_RESET(DCC_RESET)
    ) u_registers (
        .clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .term_load, .term_mean, .dcc_i_load, .dcc_i_mean, .dcc_q_load, .dcc_q_mean,
        .preset_load,
        .status,
        .term_halves({term_swapped, term_straight}),
        .dcc_i_halves({dcc_i_swapped, dcc_i_straight}),
        .dcc_q_halves({dcc_q_swapped, dcc_q_straight}),
        .tap_code(tap_setting), .term_code(term_setting),
        .dcc_code_i(dcc_i_setting), .dcc_code_q(dcc_q_setting),
        .prbs_enable, .term_offset_limit, .dcc_offset_limit,
        .cmp_strobe_direct, .cmp_swap_direct
    );

    // --------------------------------------------------------------------------
    // Output registers
    // --------------------------------------------------------------------------

    // Strobe and swap leave through flops, because a glitch on the mux select
    // would clock the comparators.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap_code   <= '0;
            term_code  <= TERM_RESET;
            dcc_code_i <= DCC_RESET;
            dcc_code_q <= DCC_RESET;
            cmp_strobe <= 1'b0;
            cmp_swap   <= 1'b0;
        end else begin
            tap_code   <= tap_setting;
            term_code  <= term_active  ? term_trial  : term_setting;
            dcc_code_i <= dcc_i_active ? dcc_i_trial : dcc_i_setting;
            dcc_code_q <= dcc_q_active ? dcc_q_trial : dcc_q_setting;

            if (term_active) begin
                cmp_strobe <= term_strobe;
                cmp_swap   <= term_swap;
            end else if (dcc_i_active) begin
                cmp_strobe <= dcc_i_strobe;
                cmp_swap   <= dcc_i_swap;
            end else if (dcc_q_active) begin
                cmp_strobe <= dcc_q_strobe;
                cmp_swap   <= dcc_q_swap;
            end else begin
                cmp_strobe <= cmp_strobe_direct;
                cmp_swap   <= cmp_swap_direct;
            end
        end
    end

endmodule
