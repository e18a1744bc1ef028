# CI past its time-out on a second machine

On a second 8-core machine, .ci/run on a clean clone of 2822130 took 79 minutes and 425 CPU-minutes and ended SIGNOFF FAIL. Every loop bench had reached its transistor run when its 40-minute time-out struck, so lock, transistor_count, transistor_correction, model_agreement and power gave no value. The settling run at tt alone took 22.5 minutes, against 4 minutes on an idle core, and up to 20 ngspice runs were seen at once.

Cause: signoff starts as many benches as it is given cores and counts a command bench as one, but the model, loop, pump and characterisation code ran two to four ngspice runs of their own at once from thread pools, and make signoff ran both configurations at the full core count. The machine was oversubscribed two to three times over, and oversubscribed runs cost more CPU time as well as more wall time. The 40-minute time-out was under three times the loop bench's recorded wall time.

Fix: every command bench runs one ngspice at a time (the thread pools are gone and the run folder holds a lock around each run), the flow runs on one core, make signoff gives one core to each drawn block's configuration and the rest to aalis, and make tables runs its sims at one core each. Each bench's time-out is at least three times its wall time in the recorded run (90 minutes for the loop bench, whose ss run took 25 minutes alone with its four start-up runs, 45 for the model bench and the default 30 for the rest), and the planted faults aim at one-corner rows. The README's CI section gives the run on 8 cores and the run under `taskset -c 0-3`.
