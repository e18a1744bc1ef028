Design review
=============

The plan was reviewed before design work, and each later change to it was reviewed again before the blocks it touches were designed. Reviewers had only the requirements, the plan and the change in front of them, worked concrete cases by hand, and reported faults that they could show. The table keeps each finding with its severity, the fix (or the reason there is none) and the test or run that covers it. A run that is not built yet is marked pending, and stands in signoff/pending under its own key.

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
     - Row tune_monitor (monitor bench, every corner, five mismatch samples). The logic bench case with the loop railed is pending.
   * - 3
     - Kvco of 180 MHz/V needs a varactor pair that loads vtune with 0.6 to 1.2 pF, not 0.5 pF, and with R3 = 10 kOhm the phase margin falls to 49 to 54 degrees.
     - serious
     - C2 = 0.5 pF, R3 = 2 kOhm, and C3 taken as the varactor node measured at each corner.
     - Model bench: C3 from an AC run of the vtune node at the window's ends, printed and used in the bandwidth and phase margin rows.
   * - 4
     - A fixed 2 us wait from reset with a 100 us vcc ramp counts a dead prescaler, sets cal_fail and never retries.
     - moderate
     - bias_ok gates the sequencer, and a failed search is repeated once.
     - Bias bench (100 us ramps, enable after the supplies, bias_ok checked). The logic bench's vcc-late case is pending.
   * - 5
     - At 100 uA the loop crosses at 0.75 to 1.35 MHz and at 250 uA up to 3.13 MHz.
     - moderate
     - Pump codes of 175, 200, 225 and 250 uA, rows judged at the reset code of 200 uA.
     - Model bench, which prints the bandwidth at every pump code.
   * - 6
     - With the count gated in the fb domain, a stalled prescaler keeps its last Gray value and locked stays high.
     - moderate
     - A free-running Gray counter in the fb domain, differenced in the ref domain.
     - Logic bench cases with fb stopped and at 161 MHz, pending.
   * - 7
     - In lock the Gray count changes within 40 ps of the ref edge that samples it.
     - moderate
     - Sample on the falling edge of ref, 4 ns clear of fb.
     - Flow timing and the logic bench, pending.
   * - 8
     - A 5 ps trapezoidal step drifts fb by 105 ps over ten cycles, more than the 65 ps correction it judges.
     - moderate
     - A step of 1 ps at most, and the sign taken from the pump's net charge.
     - Loop bench, transistor run.
   * - 9
     - Writing n = 33 while locked dropped clk_valid for 13 us and changed nothing.
     - minor
     - Only an accepted write that changes n or band restarts the sequence.
     - Logic bench case, pending.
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
     - make loop-full, pending.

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
     - tests/test_band_search.py end-band cases, and row band_search. The logic bench's end-band cases are pending.
   * - 16
     - At tt with N = 31 the search keeps the second-slowest band 57 MHz above the target, the loop rails low, and a step toward the middle selects a faster band.
     - serious
     - tune_low selects the next slower band and tune_high the next faster one, at any code.
     - tests/test_band_search.py retry cases in both halves of the bank. The logic bench's cases are pending.
   * - 17
     - CI judges count_error and mc_margin_ps on the schematic prescaler only, so a layout that swaps a modulus connection or uses up the modulus margin would be released.
     - moderate
     - The drawn prescaler gets a configuration of kind analog with the divider bench on its extracted netlist, and make test runs every configuration in signoff/.
     - make test already runs every configuration in signoff/. The prescaler layout and its configuration are pending.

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
     - circuits/bias.sp, where every stack from vcc has three lv devices. No bench yet prints the largest voltage across each lv device of the bias cell; that check stands in signoff/pending (lv_overstress).
   * - 21
     - The shared 300 uA iref_cml gives the prescaler 300 uA in a bench without the dividers, so the divider bench would judge a prescaler three times faster.
     - moderate
     - Every bench that takes iref_cml loads it with all three receivers' references. Ground offset between the receivers moves the split by about 4% per 10 mV, which the first cut accepts.
     - Divider and output benches.
   * - 22
     - The prescaler's extraction is never put back into the loop runs.
     - moderate
     - Once drawn, the loop configuration takes the extracted prescaler and its figures are marked extracted.
     - Pending with the prescaler layout.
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
     - Controller description and logic bench, pending.
   * - 27
     - The settling run's wording left out the 1/N of the behavioural divider, the state of the vco instance and the divider fit.
     - minor
     - The integrator holds the excess cycles of f(vtune) - N fref and fb's phase adds them divided by N. The oscillator cell stays disabled in the run as the vtune load (its R3 C3 pole costs about 1.6 degrees). fb's edges take their 20 to 80% rise time from the divider chain in the same bench run's transistor start-up run.
     - Loop bench, settling run.
