# Lane: retime phase for the CMOS launch

The first lane wiring clocked the 1.25 GHz divider from the even retimers'
own 2.5 GHz phase, as in `cml_core_tb`. With the launch path measured in
`cmos_launch_tb` (489 ps at typical from the 1.25 GHz crossing to the
`cmos_to_cml` output, plus about 20 ps in the divider), the stream edges then
land about 330 ps before the next capturing edge, outside the 284 to 4 ps
window that `cml_window_tb` measured for the retimers.

Of the four 2.5 GHz phases, the one 100 ps ahead of the even retimers'
clock puts the edges about 190 ps before the capturing edge at typical, near
the middle of the window, and it is wired in `lane_tx`. The lane at the
typical corner prints the shortest time from a stream edge to its capture
edge and from a capture edge to the next stream edge (`retimer_setup_ps`,
`retimer_hold_ps`). The launch moves from 352 ps (fast) to 752 ps (cold),
more than the window holds, so each corner needs its own phase, which the
retime phase register of the logic will select.

The boundary has since moved to 1.25 Gb/s with a fixed capture phase (note
"CMOS-to-CML boundary at 1.25 Gb/s: timing"), and `cml_core_tb` and
`cml_window_tb` were replaced by `cml_boundary_tb` and `cml_capture_tb`.
