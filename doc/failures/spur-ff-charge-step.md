# Spur bench past its time-out at ff

In the CI run at 06a42e1 (four cores, schematic, extracted prescaler) the spur bench at ff had not finished after 30 minutes. Its four charge runs at the lock voltage (detector, pump, filter and the disabled oscillator as the load, nominal devices) took about 6 minutes each against 7 seconds at tt, and wrote 34 MB each against 0.25 MB. A 1 ns copy of the last charge run stepped at a median of 0.067 ps from the start, with the tank still and no edge yet, and the same with band 0 in place of band 8, so neither the oscillator nor its band sets the step. The pump bench's charge runs at ff, on mismatch samples, ran at the usual step, and the model bench's nominal charge run at ff needed a second attempt.

Cause: not found yet. The step is set before any edge, so a node of the nominal ff circuit keeps the truncation error up (the runs use trtol=1, reltol=1e-4 and chgtol=1e-16 for the charge accuracy).

Fix: open. spur and spur_stretch were met at tt and ss in that run and are missed at ff for want of a value.
