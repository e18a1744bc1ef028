# CI over its CPU budget after the gated output

The four-core CI run of 274e343 (clean clone, empty HOME, `taskset -c 0-3`) passed in 74.8 minutes but took 208.7 CPU-minutes against the 200 that CI may take.

Three later runs of the same circuits and benches on all eight cores, after changes to documents and to the datasheet's generator only, took 192.0, 188.3 and 200.4 CPU-minutes with every figure the same, so the CPU time also moves by up to about a tenth with the state of the machine and sits at the budget, not within it.

Cause: the output bench with the gate runs three cases from power-up for the nominal devices and five mismatch samples at each corner, each from its own seeded operating point, and its duty case runs to 74 ns so that every sample's trim has settled (doc/failures/output-duty-window.md). It took 37.8 CPU-minutes against 11.4 for the ungated deck. The loop bench's ss run also took 29.1 minutes against 25.2 in the run of 06a42e1. The spur bench's change (doc/failures/spur-ff-charge-step.md) saved about 27 minutes, which the output bench used up.

Fix: open. The duty trim's preset, which leaves trim near 0.84 V against its running level, sets how long the duty case must run (doc/failures/output-threshold-cold-start.md), so a preset at the running level would shorten the duty case and the gate cases. The model bench runs the 48-point tuning table again at each corner, as the vco bench does.
