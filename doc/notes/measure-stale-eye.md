# make lane plotted an old eye after a failed run

`make lane` ignores the status of `signoff sim`, which exits 1 while rows of
other benches are unmeasured, and then plotted whatever eye file was in the
run folder (design review, section 3, L12). A lane run that failed after
`lane_measure` had written the eye, or a `signoff` that stopped before
emptying its folder, therefore gave a plot of a run that had not passed.

The main job now removes the old eye and plot before the run. The lane
report writes the eye under a temporary name and moves it into place only
after every figure has been computed, and `plot_eye.py` fails with a message
when the file is missing, has no traces or holds a garbled row. `lane_job`
runs `make lane` against a stand-in `signoff` with an old eye on disk, with a
run that writes no eye, and with an empty and a garbled eye, and each must
stop the job. Run against the previous recipe, the first two cases fail.
