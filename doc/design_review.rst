Design review
=============

The plan was reviewed before design work, and each later change to it was reviewed again before the blocks it touches were designed. Reviewers had only the requirements, the plan and the change in front of them, worked concrete cases by hand, and reported faults that they could show. The table keeps each finding with its severity, the fix (or the reason there is none) and the test or run that covers it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A sign-only 3-step search ends on the faster bracketing code, which can park a whole band step plus one count above the target. At ss, band c parks 70 MHz above 4.000 GHz and reaches only 4.012 GHz down.
     - serious
     - A fourth count of the next slower code, keeping the count nearer 256, and cal_fail beyond 3 counts.
     - Row band_search (model bench, every corner, count off by one either way). tests/test_band_search.py over a swept target on hand-made bands and on bands typed in from a vco run.
   * - 2
     - A loop railed 5 MHz short slips one cycle in 800, so equal 64-cycle windows read locked at the wrong frequency.
     - serious
     - The fb-minus-ref count accumulates from hold release, and tune_monitor's window comparators block lock and start a band step.
     - Row tune_monitor (monitor bench, every corner, five mismatch samples), and the logic bench's cases out_of_reach_below and out_of_reach_above, where the loop rails.
   * - 3
     - Kvco of 180 MHz/V needs a varactor pair that loads vtune with 0.6 to 1.2 pF, not 0.5 pF, and with R3 = 10 kOhm the phase margin falls to 49 to 54 degrees.
     - serious
     - C2 = 0.5 pF, R3 = 2 kOhm, and C3 taken as the varactor node measured at each corner.
     - Model bench: C3 from an AC run of the vtune node at the window's ends, printed and used in the bandwidth and phase margin rows.
   * - 4
     - A fixed 2 us wait from reset with a 100 us vcc ramp counts a dead prescaler, sets cal_fail and never retries.
     - moderate
     - bias_ok gates the sequencer, and a failed search is repeated once.
     - Bias bench (100 us ramps, enable after the supplies, bias_ok checked), and the logic bench's case vcc_late.
   * - 5
     - At 100 uA the loop crosses at 0.75 to 1.35 MHz and at 250 uA up to 3.13 MHz.
     - moderate
     - Pump codes of 175, 200, 225 and 250 uA, rows judged at the reset code of 200 uA.
     - Model bench, which prints the bandwidth at every pump code.
   * - 6
     - With the count gated in the fb domain, a stalled prescaler keeps its last Gray value and locked stays high.
     - moderate
     - A free-running Gray counter in the fb domain, differenced in the ref domain.
     - Logic bench cases fb_stopped and fb_161mhz.
   * - 7
     - In lock the Gray count changes within 40 ps of the ref edge that samples it.
     - moderate
     - Sample on the falling edge of ref, 4 ns clear of fb.
     - The logic bench's cold-start cases, whose plant places fb edges at ref's rising edges in lock, and the falling-edge sampler of rtl/fb_sampler.sv. The flow bench times the half-cycle paths at 4 ns and the Gray crossing into the falling-edge sample (flow/constraint.sdc).
   * - 8
     - A 5 ps trapezoidal step drifts fb by 105 ps over ten cycles, more than the 65 ps correction it judges.
     - moderate
     - A step of 1 ps at most, and the sign taken from the pump's net charge.
     - Loop bench, transistor run.
   * - 9
     - Writing n = 33 while locked dropped clk_valid for 13 us and changed nothing.
     - minor
     - Only an accepted write that changes n or band restarts the sequence.
     - Logic bench case refused_write, and the logic fault, which makes a refused write restart the sequence.
   * - 10
     - f_max was judged inside the window, but acquisition drives vtune up to the rails.
     - minor
     - The fastest band is also run at vtune = 0 and vdd.
     - Row vco_max (vco bench).
   * - 11
     - Bandwidth had no definition, and the closed-loop -3 dB frequency is 1.4 times the crossover.
     - minor
     - Bandwidth is the open-loop unity-gain frequency, and the model also prints the -3 dB frequency.
     - Model bench.
   * - 12
     - Gate delay varies by 1.9 between ff and ss, so the reset delay cannot stay within 150 to 250 ps.
     - minor
     - 150 ps at ff and at most 300 ps at ss.
     - Row static_phase_error (pump bench, which also prints the reset pulse).
   * - 13
     - The reason for two loop runs in place of one closed loop on transistors was not shown.
     - minor
     - make loop-full times the closed loop once at each corner and records it.
     - make loop-full, whose record at tt, ss and ff is doc/loop_full.rst.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 14
     - The bias bench only ramps the supplies with enable tied high, so a start-up leg kicked by the supply edge passes, although on the chip enable rises with both supplies steady. bias_ok appears in no figure.
     - serious
     - The bias bench also raises enable after both supplies have settled, in either order, times startup_us to the later of settled current and bias_ok, and fails if bias_ok rises early or never.
     - Row bias_startup (bias bench, every corner).
   * - 15
     - At a slow corner where only the fastest band reaches 4.03 GHz, the binary search ends on code 0 without counting it, and the fourth step counts code 1 again.
     - serious
     - A search that ends on code 0 counts code 0 in its fourth step, and one that ends on code 7 skips it.
     - tests/test_band_search.py end-band cases, row band_search, and the logic bench's cases end_band_fast and end_band_slow.
   * - 16
     - At tt with N = 31 the search keeps the second-slowest band 57 MHz above the target, the loop rails low, and a step toward the middle selects a faster band.
     - serious
     - tune_low selects the next slower band and tune_high the next faster one, at any code.
     - tests/test_band_search.py retry cases in both halves of the bank, and the logic bench's cases retry_fast_half and retry_slow_half.
   * - 17
     - CI judges count_error and mc_margin_ps on the schematic prescaler only, so a layout that swaps a modulus connection or uses up the modulus margin would be released.
     - moderate
     - The drawn prescaler gets a configuration of kind analog with the divider bench on its extracted netlist, and make test runs every configuration in signoff/.
     - signoff/prescaler.toml (DRC, LVS, and row prescaler_modulus on the extraction at tt, ss and ff), run by make test, with its LVS-caught layout fault.

Review of the first transistor cut
----------------------------------

The change under review fixed the band search's end codes, the retry direction, the bias start-up test and the prescaler's layout check, and set the interfaces of the first transistor cut (reference currents, CML levels, the settling and transistor runs).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 18
     - The transistor run passes out of lock: an oscillator a band step slow, a divider at 31 for n = 32, or a detector that starts with up asserted still gives ten fb edges and an up charge, and the loop corrects only 63 ps of a 100 ps error in ten cycles, less than a 5 MHz offset drifts.
     - serious
     - The count is the tank cycles between consecutive fb edges, which must equal N in every period. ref is placed 100 ps before an fb edge only once a start-up run on transistors, with ref silent and the transistor run's step, shows the free-running tank within 5 MHz of N fref before its first fb edge after 6 ns; the transistor run repeats that start-up run up to its first ref edge and checks the frequency again, and the correction is judged on the phase change less the drift of the free-running start-up run, as well as on the sign of the net charge.
     - Loop bench, transistor run.
   * - 19
     - The bias bench never has enable high before vcc arrives, which the controller's vcc-late case makes possible. A start-up leg kicked on the enable edge then leaves the core off.
     - serious
     - The bias bench adds vdd first with enable following it and vcc late (100 ns and 100 us ramps), and vcc first with vdd and enable together, and checks that bias_ok stays low until the currents are within 10%.
     - Row bias_startup (bias bench).
   * - 20
     - A single lv PMOS output on vcc would see 1.45 V (iref_cml) to 2.2 V (iref_pump) from source to drain.
     - moderate
     - Every bias output is a cascoded pair of lv PMOS, each in its own n-well, with its cascode gate from a tap of vcc.
     - circuits/bias.sp, where every stack from vcc has three lv devices, and row lv_max_bias (bias bench, largest lv voltage over its supply ramps).
   * - 21
     - The shared 300 uA iref_cml gives the prescaler 300 uA in a bench without the dividers, so the divider bench would judge a prescaler three times faster.
     - moderate
     - Every bench that takes iref_cml loads it with all three receivers' references. Ground offset between the receivers moves the split by about 4% per 10 mV, which the first cut accepts.
     - Divider and output benches.
   * - 22
     - The prescaler's extraction is never put back into the loop runs.
     - moderate
     - Once drawn, the loop configuration takes the extracted prescaler and its figures are marked extracted.
     - The prescaler's layout key in signoff/aalis.toml, so that the vco, divider, spur, model and loop benches simulate its extraction at every corner.
   * - 23
     - The rule for a search that ends on code 0 did not say that code 0 is compared with code 1, nor how a tie is broken.
     - moderate
     - Code 0's count is compared with code 1's, and a tie keeps the slower code because the floored count reads up to one low.
     - tests/test_band_search.py (hand counts, tie at exactly 256).
   * - 24
     - At vdd = 1.26 V band 0 reaches a 4.000 GHz target with 30 MHz to spare, but its count reads 252, 4 off, and cal_fail is set.
     - minor
     - The 3-count limit applies inside the bank only. An end band that cannot reach the target rails vtune, and the retry then sets cal_fail.
     - tests/test_band_search.py end-band cases.
   * - 25
     - With a constant-gm tail the CML swing scales with absolute temperature by 1.71 from -40 to 125 C, more than the 0.25 to 0.4 V window allows.
     - minor
     - The CML swing window is taken as 0.24 to 0.43 V.
     - The vco bench prints the smallest and largest div and clk swings at each corner, and the divider bench drives the prescaler with a 0.25 V swing. Neither judges the window; no row holds it.
   * - 26
     - After lock a 100 K warm-up drives vtune out of the window, and both the loss-of-lock restart and the retry rule act on it.
     - minor
     - vtune leaving the window is handled by the retry alone and sets lost_lock, a full restart follows only a count difference of 2 or more, and no retry is made while the band override is set.
     - doc/controller.rst, and the logic bench's cases window_loss_while_locked and band_override.
   * - 27
     - The settling run's wording left out the 1/N of the behavioural divider, the state of the vco instance and the divider fit.
     - minor
     - The integrator holds the excess cycles of f(vtune) - N fref and fb's phase adds them divided by N. The oscillator cell stays disabled in the run as the vtune load (its R3 C3 pole costs about 1.6 degrees). fb's edges take their 20 to 80% rise time from the divider chain in the same bench run's transistor start-up run.
     - Loop bench, settling run.

Review of the first loop
------------------------

The first loop on transistors was reviewed from its netlists, benches, model code, tests, plots and a CI run on a clean clone. Short runs of the two level converters alone confirmed findings 28 and 29.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 28
     - cml_to_cmos took its pair's gate level from vcc less one vbe while its loads hang from vdd. At 125 C with vcc 2.625 V and vdd 1.14 V the pair has about 0.1 V left, out peaks at 0.13 V (tt) and 5 mV (ss), fb stops and every band count reads zero.
     - serious
     - The gate level is set from vdd, so levels and loads follow one supply.
     - Rows divider_count_hot and divider_count_cold (divider bench at both supply crossings).
   * - 29
     - cmos_to_cml's cascode bases follow vcc, so an off switch's drain floats to 1.41 to 1.43 V at 125 C with vcc 2.625 V for as long as mc rests.
     - serious
     - The cascode bases are referred to vss and the switch drains are bled.
     - Rows lv_max_divider and lv_max_divider_hot (divider bench, largest lv voltage).
   * - 30
     - .ci/run took 93 of the 120 minutes allowed, 53 to 60 minutes a corner in the loop bench, with the controller's bench and flow, the noise runs, the faults and the extracted prescaler still to come.
     - serious
     - One start-up run in place of the search, only the measurements the loop runs use, a 2 ps step where runs at 1 and 2 ps agree, a duty integrator started near its settled value, cheaper oscillator, pump and divider benches, and faults aimed at short benches. .ci/run prints its wall and CPU time.
     - The times that .ci/run prints, and the CPU table in the README.
   * - 31
     - lock_time_us was a fixed 2 us plus fixed cycle counts plus an acquisition whose 8 ns criterion is met at once, so tables shifted 400 MHz out of reach still gave 13.3 us.
     - serious
     - The model runs the controller's cold start: the bias start-up from a run in the same bench, the controller's cycle counts, the later of its lock declaration and the phase error staying within 40 ps for 256 cycles, retries included, and cal_fail as a failure.
     - Row lock_time (model bench), and tests/test_cold_start.py with out-of-reach tables for N = 31 and 32 and a pump at a tenth of its current.
   * - 32
     - check_log looked for failure words only at the start of a line, so "doAnalyses: TRAN: Timestep too small" and "tran simulation(s) aborted" passed, and the settling run never checked that its table reached its end.
     - serious
     - Abort lines are matched anywhere in the log, and a table that ends short of its stop time fails.
     - tests/test_spice.py, on a log that ngspice wrote for an aborted run (tests/cases/abort_timestep.log).
   * - 33
     - At ff the loop bench's preset search read a start-up run disturbed by a power-up fb edge and stopped.
     - moderate
     - One start-up run (findings 37 and 38), whose free-running frequency is read only while the pump is idle.
     - Rows lock, transistor_count, transistor_correction and model_agreement at ff (loop bench).
   * - 34
     - Bandwidth reached 3.17 MHz at tt and 3.35 MHz at ff, because Kvco spans 174 to 325 MHz/V and Icp is 25% higher at ff than at ss, and the model took one mean pump current over the window.
     - moderate
     - Pump codes of 140, 150, 160 and 170 uA with the reset code at 150 uA (reviewed below, findings 42 to 45), and the pump current read at each tuning segment's vtune.
     - Rows bandwidth_low, bandwidth_high and phase_margin (model bench, every corner).
   * - 35
     - The pfd's lv devices reached 1.42 V and the counters' 1.645 V at ff, and the kit's model card rates npn13G2 at a vce of 1.6 V, not 1.7 V.
     - moderate
     - The bootstrapped nodes are mended, every transistor bench prints its blocks' largest lv voltage, and each npn above 1.6 V is mended or shown safe by its base drive.
     - Rows lv_max_vco, lv_max_divider, lv_max_divider_hot, lv_max_pump, lv_max_bias, lv_max_output and lv_max_monitor at 1.32 V, and the ratings table of doc/crossings.rst.
   * - 36
     - The pump bench loaded vtune with 0.9 pF in place of the oscillator, the spur took the middle band's gain, and several worst-case picks were tested in one order only.
     - moderate
     - The oscillator is the pump bench's vtune load, the spur takes the largest gain over the bands at the lock voltage, and the picks are tested in both orders.
     - Pump and spur benches, and tests/test_pump.py, tests/test_oscillator.py and tests/test_loop_model.py.
   * - 37
     - The whole-IP run cannot start from stated node voltages: without uic the coil shorts a stated swing to vcc, and with uic every other node starts at 0 V.
     - serious
     - One start-up run at the transistor run's step, which the transistor run repeats exactly to its first reference edge, and no search.
     - Rows transistor_count and transistor_correction at tt, ss and ff.
   * - 38
     - The band fitted from oscillator runs at a 4 ps step reads the tank 3.4 MHz slow, so at ff the start-up ran 5.8 MHz off.
     - serious
     - The chosen band is measured at the transistor run's step, and the start-up run is repeated once at a corrected vtune if it is more than 5 MHz from N fref.
     - Rows transistor_count and transistor_correction at ff.
   * - 39
     - A fault planted in the prescaler's schematic stops being caught once its layout is simulated in every bench.
     - serious
     - The second circuit fault is planted in a block that stays schematic, on a one-corner row.
     - The faults check of signoff run, with the counters' fault on divider_count_hot.
   * - 40
     - A count within plus or minus 1 is met at once by a healthy loop, so lock declared on it reads the same for a loop with a tenth of the pump current.
     - moderate
     - Lock time is the later of the controller's declaration and the phase error staying within 40 ps for 256 cycles.
     - tests/test_cold_start.py, a pump at a tenth of its current reads longer.
   * - 41
     - The crossings planned were not the specification's slow and cold, fast and hot at low supply, and passives against transistors.
     - moderate
     - Every block's shortest bench is run at those and at the two supply crossings, by make crossings.
     - doc/crossings.rst.

Review of the pump code change
------------------------------

The change set the pump's codes to 140, 150, 160 and 170 uA from a proposal of 140, 160, 180 and 200 uA, and the reviewer worked the loop by hand from the requirements, the plan and the proposal. Findings 42 and 44 changed the proposal before the pump was redesigned.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 42
     - With codes of 140 to 200 uA, 180 and 200 uA cross at 3.05 and 3.35 MHz at ff, and 140 uA at 1.26 MHz at ss, yet all four codes are legal.
     - moderate
     - Legs of 2 and 4 fingers of 5 uA give 140, 150, 160 and 170 uA.
     - The model bench prints the least and greatest bandwidth at every code.
   * - 43
     - A flat 62.9 to 63.1 degrees over a 1.9 to 1 range of crossover cannot come from this filter without about 5 ns of unstated lag, or a margin read at one frequency.
     - moderate
     - Known-answer tests of the model: 200 uA, 180 MHz/V, N = 32 and C3 = 0.9 pF give 1.90 MHz and 69.1 degrees, and 342 MHz/V with C3 = 1.2 pF gives 3.35 MHz and 61.2 degrees. The bench states any lag it adds.
     - tests/test_loop_model.py.
   * - 44
     - The crossover moves by 0.81 to 0.82 for 0.8 of the current, so a reset current of 160 uA gives 1.43 to 2.75 MHz, 21% above the lower limit and only 10% below the upper one.
     - minor
     - The reset code 1 is 150 uA (30 fingers), about 1.34 to 2.59 MHz.
     - Rows bandwidth_low and bandwidth_high.
   * - 45
     - Acquisition overshoots the lock voltage by 49 mV, so a lock point 20 mV inside the window leaves vtune outside it for about 76 reference cycles, and a 64-cycle rule applied before lock moves the band for no reason.
     - minor
     - The 64-cycle window rule applies only after lock is declared. Before that the window gates the declaration, and a retry follows a much longer time outside it.
     - Logic bench, the retry cases in both halves of the bank.

Review of the built specification
---------------------------------

The landed specification was reviewed from its netlists, short decks of its own and a CI run on a second machine, and the plan's next steps (sixteen bands, the gated output, the quiet tuning bias) were then worked by hand from the requirements and the plan. The findings below are those that the gated output and the 16-band oscillator close. The review's other findings are taken up with the blocks that they touch.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 46
     - .ci/run on a clean clone, on a second 8-core machine, took 79 minutes and 425 CPU-minutes and failed. Every loop bench had reached its transistor run when the 40-minute time-out struck, and up to 20 ngspice runs shared the 8 cores.
     - serious
     - Every command bench runs one ngspice at a time, make signoff splits the cores between the configurations, every time-out is at least three times the bench's recorded wall time, and the planted faults aim at one-corner rows (phase_margin_tt for the filter's fault).
     - The CI section of the README: .ci/run on a clean clone under ``taskset -c 0-3`` (four cores), with each bench's time against its budget.
   * - 47
     - With the input of output_buffer still behind the quarter stage's 750 Ω loads and the bias cell running at tt, clk_out swung 0 to 1.2 V with a 26.5 ns period. The AC-coupled converter leaves the duty integrator closed around three inverters at full gain, and the oscillator is off for the whole BIAS state.
     - serious
     - A gate after the trimmed clock holds clk_out low while clk_en is low. clk_en (locked, from the controller) is taken on the trimmed clock's falling edge by flip-flops cleared at reset. The controller drives clk_en, and the pll passes it to the output buffer.
     - Rows output_gated_edges and output_shortest_pulse (output bench, tt, ss and ff with five mismatch samples, and every crossing corner; the shortest pulse at slow_cold stands in signoff/pending).
   * - 48
     - The top of the range was 4.059 GHz at ss and 4.036 GHz at the hot supply crossing, and the bottom 3.839 GHz at the cold one, with no wiring in the tank and the plate parasitics of cap_cmim left to extraction.
     - serious
     - The schematic holds the tank's estimated route and plate capacitance, and a fourth bank bit gives 16 bands with at least 40 fF of margin at each end.
     - Rows vco_high_margin and vco_low_margin at tt, ss and ff, and vco_low, vco_high and vco_overlap at both supply crossings (``signoff sim signoff/aalis.toml vco --at``).
   * - 49
     - The varactor taps were fixed fractions of vcc behind a 1 to 2 MHz filter. Between ss and the hot supply crossing only vcc changes, and the top of the range fell 23 MHz, about 92 MHz/V.
     - moderate
     - As finding 50.
     - Rows vco_pushing_vcc and vco_pushing_vdd.
   * - 50
     - Taps on vdd would be no better. The filter holds vtune still above the loop bandwidth while the taps move, about 0.8·Kvco per volt of vdd, 90 to 145 MHz/V.
     - serious
     - The taps come from a copy of the reference current into a matched rppd string, each through 400 kΩ and 5 pF (a pole at 80 kHz), and the pushing is measured at a fixed vtune.
     - Rows vco_pushing_vcc and vco_pushing_vdd (vco bench, bands 0, 8 and 15, each supply 50 mV either side).
   * - 51
     - A trim held from reset starts near 0 V, where the threshold swings ±0.29 V under the 0.55 V trip, so the trimmed clock never toggles and clk_en is never taken. A sampling flop that powers up set passes the oscillator's start-up pulses.
     - serious
     - The trim runs whenever the oscillator's enable is high and is held while it is low, preset to the middle of its range at reset, and the flip-flops are cleared at reset.
     - The output bench's two gate cases, which start from power-up with the trim at 0 V and at vdd, and rows output_gated_edges and output_shortest_pulse.
   * - 52
     - A 64-cycle count resolves 62.5 MHz while a band reaches 33 to 48 MHz, so a band up to 62 MHz too fast reads as not above the window, the search brackets one band low and the fifth count keeps a band that cannot reach the target.
     - serious
     - Every count of the search runs over 256 reference cycles.
     - Row band_search (the model's search on the vco bench's bands, a count off by one either way), tests/test_band_search.py and the logic bench's band-edge cases.
   * - 53
     - A pole below 100 kHz is a time constant of about 2 µs, so a first count soon after the supply ramp would read the oscillator 30 to 45 MHz fast.
     - moderate
     - A pmos on the oscillator's enable shorts each filter resistor while the oscillator is off. This precharges the taps only where the oscillator's enable is separate from the bias cell's, and the top level joins them, so the taps are still charging during the first counts.
     - Row lock_time (the model's cold start, which adds no tap drift to the counts) and tests/test_cold_start.py.

Review of the pump codes for 16 bands
-------------------------------------

The 16-band oscillator tunes at 130 to 200 MHz/V, so the pump's codes were raised from 140 to 170 uA to 180, 195, 210 and 225 uA, with the rows still judged at code 1. The reviewer had the requirements, the plan and the change with its first model and pump bench figures, and worked the loop by hand, with the whole filter network, the sampling delay and R and C at ±10%.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 54
     - At ss with 130 MHz/V, 156 uA, N = 32 and 1.15 pF of varactor node the crossover is 1.10 MHz, and 1.00 MHz with R 10% low and C 10% high.
     - serious
     - None, because that pairing does not occur. 130 MHz/V is the top half of band 15 at ss, which tunes 3.47 to 3.57 GHz and is never kept for 3.875 or 4.000 GHz; the bands kept at ss (0 to 3) tune at 156 to 188 MHz/V. The model takes each kept band's gain, pump current and filter impedance at its own lock voltage, and the ss corner carries the kit's worst-case resistor and capacitor models.
     - Row bandwidth_low (model bench at tt, ss and ff).
   * - 55
     - The pump current moves from 168 to 207 uA across the window at tt, so one source would be in triode at a window end, and 17% of mismatch with a 300 ps reset pulse at ss gives 51 ps.
     - serious
     - None, because both sources follow one reference and the matching amplifier holds the up source to the down source's replica, so the current moves with vtune in both together (0.49 to 1.14% apart over five mismatch samples at tt, pump bench). The down source grows by fingers at the same density.
     - Row static_phase_error (pump bench at both window ends, tt, ss and ff, with mismatch samples).
   * - 56
     - Four codes from 180 to 225 uA cannot serve the plan's eight codes from 100 uA to 1.5 mA, and at 225 uA the 50, 25 and 19.2 MHz modes keep only 45 to 50 degrees.
     - serious, later step
     - The reference modes bring icp[2:0] and their own codes. Until then the base mode's four codes stand, and the mode rows stay in signoff/pending as not built.
     - Rows mode_bandwidth and mode_phase_margin, pending.
   * - 57
     - At 740 uA and 1.5 mA the switches' 94 ohm leave 0.18 and 0.11 V to the sources at the window's ends, against 0.23 V at the base code.
     - moderate, later step
     - The switches and sources are sized with the top code when the eight codes are built.
     - As finding 56.
   * - 58
     - 70 to 71 degrees of phase margin come out only with 0.38 pF of varactor node. With 1.35 pF, 237 uA, 199 MHz/V and N = 31 at ff the margin is 60.1 degrees, and 57.0 with R 10% high, C1 10% low and C2 10% high.
     - moderate
     - The model takes the varactor node from the oscillator at both window ends, interpolated to each lock voltage, and the filter's impedance from an AC run at that voltage, so the margin belongs to the kept band's lock point. The sampling delay is not yet in the model and comes with the reference modes.
     - Rows phase_margin and phase_margin_tt (model bench).
   * - 59
     - With thermal noise alone the filter resistors give 0.10 ps at tt and 0.13 ps at ss, over the plan's 0.07 ps line, because the gain came out at 130 to 200 MHz/V rather than 110 to 180.
     - minor
     - None. The total stays far under the limit.
     - Row jitter (model bench), whose filter share is printed by source in the README.
