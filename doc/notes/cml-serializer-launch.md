# cml_serializer: stream launch at the edge of the capture window

The first `cml_core_tb` run at the typical corner launched the four streams
at 0 ps, which put their transitions about 5 ps after the falling edge of
`ce_p`, the capture edge of the even retimers. E and O were still correct,
but only because the latch hold time is close to zero.

`cml_window_tb` then measured the window at the typical corner: transitions
between 284 ps and 4 ps ahead of the `ce_p` falling crossing are captured
correctly (20 ps steps). The core bench now launches at 250 ps, which puts
the transitions about 140 ps before the even capture edge, near the centre
of the window.

The boundary has since moved to 1.25 Gb/s with a fixed capture phase (note
"CMOS-to-CML boundary at 1.25 Gb/s: timing"), and `cml_core_tb` and
`cml_window_tb` were replaced by `cml_boundary_tb` and `cml_capture_tb`.
