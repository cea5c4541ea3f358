# Slicer phase taken from the bits it judged

The lane's slicer sampled at the centre of the widest open region of the
eye, found over the same compared bits whose errors it then counted. A bit
error therefore showed only when the eye was closed at every phase, and
`bit_errors` read 0 whenever any phase was open, however narrow or far from
where a receiver's clock would sit.

The slicer now recovers its clock from the data: the phase is the circular
mean of the threshold crossings after the start-up bits, the bits are sampled
half a UI after it, and the errors, eye height, height margin and the early
and late margins are all taken at that phase. The eye width is the width of
the open region that holds the phase, 0 when the eye is closed there.
`lane_measure` and `lane_model` print `slicer_phase_ui`, `margin_height_mv`,
`margin_early_ui` and `margin_late_ui`, and `lane_measure` no longer takes a
sampling phase.

The case that shows the difference is the narrow eye of `measure_routines`:
three ones and two zeros notched across 0.4 to 0.7 UI leave the eye open
from 0 to 0.4 UI only. The old rule sampled at the centre of that region and
counted no error; the new rule samples about 0.5 UI after the boundaries and
counts the five notched bits, with a width of 0, a negative height and a late
margin of about -0.1 UI.

No transistor run has been made with the new rule. The lane figures in the
project's results table (run on 06b43ea) were measured at the old phase, so
the lane's eye height, width and bit errors must be taken again.
