* ${title}
* ==============================================================================
* boundary.sp : the lane without its channel, CMOS tree to pads
* ==============================================================================

.include ${header}
.include ${netlist}
.include ${root}/spice/cmos_tree.sp
.include ${root}/spice/cml_serializer.sp
.include ${root}/spice/latch_chain.sp
.include ${root}/spice/tap_array.sp
.include ${root}/spice/lane_tx.sp

* ---- supplies, reference and reset ------------------------------------------
v_vcc   vcc 0 {vcc}
v_vdd   vdd 0 {vdd}
i_ref   vcc iref 100u
r_ref   vcc iref 1meg
${reset}

* ---- bench clocks ------------------------------------------------------------
${clocks}

* ---- codes -------------------------------------------------------------------
${codes}

* ---- word source on the word clock -------------------------------------------
${words}

* ---- transmitter and load ----------------------------------------------------
x_tx ${ports} lane_tx
r_line pad_p pad_n 100

* ---- analysis ----------------------------------------------------------------
.options method=gear reltol=1e-3 klu ${convergence}
.include ${nodeset}
.control
${control}
.endc
.end
