Controller
==========

The controller starts the PLL, calibrates the oscillator band, detects lock and its loss, and holds the registers that the SoC reads and writes. It runs on the 125 MHz reference, is written in synthesisable SystemVerilog in rtl/ with one module a file, and has controller.sv as its top.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - File
     - Contents
   * - controller.sv
     - Top level. Registers every analog control (bias_enable, vco_enable, hold, band, s, icp) and locked, which also drives clk_valid and clk_en.
   * - reset_synchronizer.sv
     - Asserts the ref-domain reset asynchronously and releases it on the second rising edge of ref_clk.
   * - synchronizer.sv
     - Two flip-flops for bias_ok, tune_low and tune_high.
   * - fb_counter.sv
     - Free-running 4-bit Gray counter clocked by fb.
   * - fb_sampler.sv
     - Samples the Gray count on the falling edge of ref_clk and gives the fb cycles of each reference cycle.
   * - band_search.sv
     - Binary search, fifth count, tolerance and the one repeat.
   * - lock_detector.sv
     - Count drift, lock qualification, loss of lock and the acquisition timers.
   * - sequencer.sv
     - State machine from bias start-up to lock, retries and cal_fail.
   * - registers.sv
     - Register block and the synchronous bus.

Ports
-----

The reference clock port is called ref_clk because ref is a keyword in SystemVerilog. It connects to the top-level net ref.

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 64

   * - Port
     - Direction
     - Width
     - Function
   * - ref_clk
     - input
     - 1
     - 125 MHz reference. Every register but the fb counter is clocked by it.
   * - fb
     - input
     - 1
     - Divided oscillator clock from the counters.
   * - reset_n
     - input
     - 1
     - Asynchronous reset, active low.
   * - bias_ok
     - input
     - 1
     - From the bias cell, asynchronous.
   * - tune_low, tune_high
     - input
     - 1 each
     - From tune_monitor: vtune below 0.25 V, above vdd − 0.25 V. Asynchronous.
   * - write, read
     - input
     - 1 each
     - Bus strobes, sampled on the rising edge of ref_clk.
   * - address
     - input
     - 3
     - Register address.
   * - write_data
     - input
     - 8
     - Data for a write.
   * - read_data
     - output
     - 8
     - Data of the last read, valid after the edge that sampled read and held until the next read.
   * - bias_enable
     - output
     - 1
     - Bias cell enable, high from the second edge after reset.
   * - vco_enable
     - output
     - 1
     - Oscillator enable, high once bias_ok has been seen.
   * - hold
     - output
     - 1
     - Charge pump hold. High parks vtune at vdd/2.
   * - band
     - output
     - 4
     - Capacitor bank code. Code 0 is the fastest band, and the capacitance rises with the code. Code 8 from reset.
   * - p, s
     - output
     - 3 each
     - Program and swallow codes of the counters, p = 7 and s = n − 28.
   * - icp
     - output
     - 2
     - Pump current code.
   * - locked, clk_valid
     - output
     - 1 each
     - Lock declared. clk_valid is the same signal for the SoC.
   * - clk_en
     - output
     - 1
     - Enable of the output buffer's clock gate. It is locked itself, so the clock spine receives no clock before lock and none after lock is lost.

Registers
---------

A write takes write, address and write_data on one rising edge. A read takes read and address on one rising edge, and read_data holds the value from that edge on. Unused addresses read as zero and ignore writes.

.. list-table::
   :header-rows: 1
   :widths: 10 12 30 12 36

   * - Address
     - Register
     - Bits
     - Reset
     - Access
   * - 0
     - ctrl
     - [0] start, [1] recalibrate, [2] hold_on_loss
     - 0
     - start and recalibrate act when written as 1 and read as 0. hold_on_loss is read and write.
   * - 1
     - divide
     - [5:0] n
     - 32
     - Only 31 and 32 are accepted. Any other byte is refused, n keeps its value and err_n is set.
   * - 2
     - band
     - [4] override, [3:0] code
     - 0, 0
     - Read and write. With override set the search is skipped and code is used. Bits 7 to 5 are ignored and read as zero.
   * - 3
     - pump
     - [1:0] icp
     - 1
     - Read and write. Codes 0 to 3 select 180, 195, 210 and 225 µA. The rows are judged at code 1.
   * - 4
     - status
     - [0] locked, [1] lost_lock, [2] cal_done, [3] cal_fail, [4] err_n
     - 0
     - Read only. A read clears lost_lock and err_n, and an event in the same cycle as the read wins.
   * - 5
     - band_status
     - [3:0] band
     - 8
     - Read only. The band on the band output. The status bits and the band take nine bits, so the band has an address of its own, and reading it clears nothing.

Operation
---------

After reset the controller enables the bias cell and waits for bias_ok. It then enables the oscillator and runs the band search with hold asserted, so vtune sits at vdd/2. The kept band is parked for 32 cycles before hold is released, and lock is declared once the fb count and the tuning window have both been steady for 256 cycles. cal_done is set when the band is chosen, by the search or by the band register.

locked drives clk_valid and clk_en. The output buffer holds clk_out low while clk_en is low, so the clock spine sees no clock through the bias wait, the search and acquisition, and clk_en falls on the same edge as locked when lock is lost.

Band search
~~~~~~~~~~~

Each step sets a code, lets the oscillator settle for 32 reference cycles and counts fb cycles over the next 256. One count is N·fref/256 at the oscillator, 15.6 MHz at N = 32. A count above 256 means that the oscillator is too fast, so the search keeps that code and moves to larger capacitance. Four binary steps from code 8 end on the faster of the two codes that bracket the target. A fifth count then counts the next slower code and the count nearer 256 is kept, with a tie going to the slower code because a count can read one cycle short. A search that ends on code 0 counts code 0 in its fifth step and compares it with the count of code 1, and one that ends on code 15 has no fifth step.

A kept count more than 3 from 256 repeats the search once, and a second miss sets cal_fail with hold left on. Codes 0 and 15 are not held to this tolerance, because an end band can read far off and still reach the target. An end band that cannot reach it rails vtune, and the acquisition retries then end in cal_fail. aalis/band_search.py is the model of these rules, and the logic bench compares the two count for count.

The varactors' bias taps are filtered with a time constant of about 2 µs. At the top level one enable starts the bias cell and opens the filter's bypass, so the taps are still charging during the first counts. Those counts read the oscillator fast, and the search can keep the next slower band. The model adds no such drift to any count.

Count windows and lock time
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every count spans 256 reference cycles, the binary steps' included. The binary steps could use windows as short as 128 cycles, but a 128-cycle count resolves N·fref/128 (31.25 MHz at N = 32), and with the count one cycle short a band up to 62.5 MHz too fast reads 128 or less. The binary search then brackets the target one band too fast, and the fifth count keeps a band up to 62.5 MHz from the target. That is beyond the reach of a band, 35 to 63 MHz for a Kvco of 110 to 180 MHz/V over the 0.32 to 0.35 V between vdd/2 and the edge of the window. With 256-cycle counts the kept band parks within half a band step and one count of the target, or two counts with the count one short. Three 128-cycle binary steps would save 3 × 128 = 384 cycles (3.07 µs), and the limit of 20 µs does not need them.

The cold start below is that of aalis/cold_start.py on the hand-made table (tests/cases/bands_even16.csv, sixteen bands 45 MHz apart at 150 MHz/V), N = 32 with every count one high, the logic bench's filter and pump current, and a bias start-up of 0.584 µs, the bias_startup row at tt in the last CI run (bias bench, schematic). It is the longest of N = 31 and 32 and count errors of −1, 0 and +1 on that table.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - Interval
     - Cycles
     - Edge
   * - Reset release to bias_enable, bias start-up, and bias_ok seen
     - 2 + 73 + 1
     - 76
   * - Entry into the search
     - 3
     - 79
   * - Five steps of 32 + 256
     - 1440
     - 1519
   * - Park and hold release
     - 32 + 2
     - 1553
   * - Hold release to the phase error staying within 40 ps for 256 cycles
     - 462
     - 2015

The model's lock detector declares lock at edge 1829, before the phase criterion is met, so lock_time is 2015 cycles, 16.12 µs. The fifth count costs 288 cycles (2.30 µs). With the bias start-up at its limit of 2 µs the same start takes 17.54 µs. A search that misses the tolerance and repeats takes ten steps, 1440 cycles more, which gives 27.64 µs, beyond 20 µs. On the logic bench's band tables (bands_tt.csv, bands_ss.csv and bands_ff.csv, copied from vco bench runs at each corner) the same calculation gives 16.00 to 16.17 µs over N = 31 and 32 and count errors of −1, 0 and +1.

Lock detection
~~~~~~~~~~~~~~

The fb domain holds a free-running Gray counter. The ref domain samples it on the falling edge of ref_clk, which in lock is 4 ns clear of every fb edge, gives the sample half a cycle to resolve and differences successive samples, so a stopped fb reads as missing cycles. Each reference cycle adds the fb cycles seen, less one, to a drift count that starts at zero when hold is released.

Lock is declared after 256 consecutive cycles in which the drift stays within ±1 and neither tune_low nor tune_high is asserted. A cycle that breaks either condition restarts the 256 and takes the drift from zero again. In lock, a drift of 2 or more, or vtune outside the window for 64 consecutive cycles, is a loss of lock.

Acquisition and retries
~~~~~~~~~~~~~~~~~~~~~~~

Before lock the window only gates the declaration, because the acquisition overshoot can take vtune out of the window for about 76 cycles, as the design review of the pump codes found. A retry starts when vtune has stayed outside the window for 512 cycles or when lock has not been declared 2048 cycles after hold release. 512 cycles is nearly seven times that overshoot, and a railed loop never returns, so the longer wait costs only time on a band that has already failed. A healthy loop declares lock 256 to 300 cycles after release in the logic bench and the model, so the 2048-cycle bound is met only by a loop that slips cycles with vtune inside the window.

tune_low moves to the next slower band (code + 1) and tune_high to the next faster one (code − 1). A timeout with vtune inside the window retries the same band. Each retry parks for 512 cycles before hold is released again, because vtune comes back from a rail and C1 charges through the 11 kΩ zero resistor and the pump's 1.5 kΩ hold divider with a time constant of about 0.56 µs. After two retries, or when the step would leave the bank, or with the band overridden, cal_fail is set and hold stays on.

Restarts
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Event
     - Result
   * - bias_ok low
     - Back to the bias wait with the oscillator off and hold on. A lock in progress sets lost_lock.
   * - start written as 1
     - Back to the bias wait.
   * - recalibrate written as 1, an accepted write that changes n, a write that changes the band register
     - A new search, or the overridden band, with the retries cleared.
   * - A refused write of n
     - Nothing but err_n.
   * - A write of the same n or band, of hold_on_loss or of the pump code
     - No restart. A new pump code reaches icp on the next edge.
   * - Loss of lock with hold_on_loss clear
     - lost_lock, then a new search.
   * - Loss of lock with hold_on_loss set
     - lost_lock, then hold on until start or recalibrate.

Cycle counts
~~~~~~~~~~~~

aalis/cold_start.py holds the same counts, and its tests check them.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Interval
     - Reference cycles
   * - Reset release to bias_enable
     - 2
   * - bias_ok seen to the first search step
     - 3
   * - Search step (settle and count)
     - 32 + 256
   * - Steps in a search (four when it ends on code 15)
     - 5
   * - Park after the search
     - 32
   * - Park after a retry
     - 512
   * - Park over to hold released
     - 2
   * - Lock qualification
     - 256
   * - Hold release to the first fb cycle the detector sees
     - 3
   * - Qualified to locked
     - 2
   * - vtune outside the window, in lock
     - 64
   * - vtune outside the window, before lock
     - 512
   * - Lock declaration bound after release
     - 2048

Clock domains
~~~~~~~~~~~~~

fb clocks only the Gray counter, whose reset is released asynchronously to fb. That is harmless, because the first increment moves one bit, so a late release costs one count. The path from the Gray counter to the falling-edge sample is asynchronous and carries one changing bit at a time. The path from the falling-edge sample to the next rising edge is a half-cycle path of 4 ns. bias_ok, tune_low and tune_high pass through two flip-flops, and the ref-domain reset through the reset synchroniser.

Verification
------------

The logic bench (benches/logic.py, run by `make logic` or `signoff sim signoff/aalis.toml logic --corner tt`) synthesises the controller, runs the reset test and runs the cases in tests/logic/controller_cases.py with cocotb in Icarus. It prints a line for each case, then failures (failed checks) and unknown_outputs. A case that fails stays in the count, and the bench exits with an error only when a tool is missing, synthesis finds a latch, a logic loop or an error, or a simulation cannot run.

The cases close the loop around a plant stepped once a reference cycle. The oscillator follows a band table, carried on linearly beyond the window to the rails. The cold-start cases read tests/cases/bands_tt.csv, bands_ss.csv and bands_ff.csv, which hold sixteen bands at 0.25 V, vdd/2 and vdd − 0.25 V copied from vco bench runs at tt, ss and ff (schematic oscillator, extracted prescaler) by ``python3 -m benches.vco --tables`` (``make band-tables``): steps of 22 to 47 MHz and gains of 130 to 199 MHz/V. The cases built for one band or one failure shift, flatten or split the hand-made table tests/cases/bands_even16.csv (sixteen bands 45 MHz apart at 150 MHz/V) at vdd = 1.2 V. The divider gives fb edges at their computed times, to 1 ps. A tri-state detector drives the pump current (195 µA at code 1) into the loop filter's values (45 pF, 11 kΩ, 0.5 pF, 2 kΩ and 0.9 pF of varactor node), integrated exactly between edges, and hold ties vctrl to vdd/2 through 1.5 kΩ. The tuning monitor compares vtune with 0.25 V and vdd − 0.25 V. bias_ok rises 2 µs after bias_enable, the bias_startup limit. The plant follows the linear loop model within 15% of the peak phase error after release (tests/logic/test_logic_bench.py).

Every case also checks that clk_en and clk_valid equal locked in every recorded cycle, so clk_en is low from reset release until lock and falls with it.

The results below come from `signoff sim signoff/aalis.toml logic --corner tt` on this branch, which printed failures = 0 and unknown_outputs = 0. It took 33 to 45 CPU-seconds in three runs on a shared machine, where the same bench took 37 before the change to 16 bands.

.. list-table::
   :header-rows: 1
   :widths: 26 56 18

   * - Case
     - What it shows
     - Result
   * - cold_start_tt_n32, _n31, and the same at ss and ff
     - Five counts, count for count against the model, lock, p and s, status, clk_en low through the bias wait, the search and acquisition and high at lock, lock time beside the model's
     - pass
   * - out_of_reach_below, out_of_reach_above
     - The hand-made table shifted 500 MHz either way ends on band 15 or 0 and sets cal_fail 515 cycles after vtune leaves the window, with hold left on, and the model raises CalFail
     - pass
   * - end_band_fast, end_band_slow
     - Band 0 with five counts and band 15 with four
     - pass
   * - retry_fast_half, retry_slow_half
     - Band 3 rails high and moves to band 2, band 12 rails low and moves to band 13, as the model does
     - pass
   * - search_gap
     - Band 7 parks 75 MHz fast and band 8 75 MHz slow. Ten counts on the same codes, cal_fail 3136 cycles from reset with hold left on and no lock, as the model has it, then lock 1785 cycles after recalibrate on the whole table
     - pass
   * - vcc_late
     - bias_ok 102 µs after bias_enable. Oscillator off, hold on and no count until then, then lock as the model has it
     - pass
   * - fb_stopped
     - Loss within 10 cycles with clk_en falling, lost_lock cleared by its read, new search counting zero
     - pass
   * - fb_161mhz
     - Loss within 15 cycles with hold_on_loss set, hold kept on and clk_en low with no search, lock again after recalibrate with five counts
     - pass
   * - refused_write
     - n = 33, 0, 30, 63, 96 and 255 refused with err_n, lock kept, and writes that change nothing do not restart
     - pass
   * - change_n_while_locked
     - n = 31 restarts with clk_en falling, searches at N = 31 against the model and locks with s = 3
     - pass
   * - overshoot_before_lock
     - vtune reported outside for 150 cycles after release delays lock but starts no retry
     - pass
   * - window_loss_while_locked
     - Bands drifting up to 120 MHz slower take vtune out of the window, lock is lost 64 cycles later with clk_en, and a new search locks in a faster band (5 before, 3 after)
     - pass
   * - band_override
     - No search, lock in the register's band 6
     - pass
   * - registers
     - Reset values (band output and band_status at 8, clk_en low), read back of the band register with code 13, bits 7 to 5 dropped, unused addresses 6 and 7
     - pass

The controller's lock from cold start is counted from reset release. The model's declaration and lock_time are those of aalis/cold_start.py on the same table, filter and pump current, with the same bias time, as the bench computes them. Its lock_time is the later of the declaration and the phase error staying within 40 ps for 256 cycles, with the phase at release taken as the worse of half a cycle either way.

.. list-table::
   :header-rows: 1
   :widths: 16 8 20 22 18

   * - Table
     - N
     - Controller (cycles)
     - Model declaration (cycles)
     - Model lock_time (µs)
   * - tt
     - 32
     - 2010
     - 2009
     - 17.50
   * - tt
     - 31
     - 1987
     - 1987
     - 17.48
   * - ss
     - 32
     - 2005
     - 2003
     - 17.48
   * - ss
     - 31
     - 1987
     - 1987
     - 17.46
   * - ff
     - 32
     - 1998
     - 1998
     - 17.47
   * - ff
     - 31
     - 1987
     - 1987
     - 17.50

These lock times hold the bench's 2 µs of bias start-up. The bench holds the controller's lock to within 24 cycles of the model's declaration, because the pump's first pulse after release lifts vtune in the plant for a few cycles and the linear model has no such ripple. In a band that cannot reach the target the model's loop does not slip cycles, so its vtune leaves the window later than the plant's and its retry comes late. There the model only has to be no earlier than the controller (3040 against 3182 cycles, and 3089 against 3311).

The reset test (tests/logic/reset_test.sv) drives X on every input, applies reset with the other inputs still X, then starts the clocks and runs 30 µs. No output bit was unknown at any check. Yosys maps the design to sg13g2_stdcell (typ_1p20V_25C Liberty) in 1160 cells with no latch and no logic loop.

The fault tests/faults/logic-refused-write-restart.patch lets a refused write of n restart the sequence. On a patched copy the bench, run on the refused_write case alone, printed failures = 3 (lock dropped, hold rose and a search ran).

Implementation
--------------

The controller is placed and routed by the stock OpenROAD flow scripts (ORFS) on their ihp-sg13g2 platform, which flow/run.sh runs from the flow's own Makefile under $FLOW_HOME with the project's flow/config.mk and flow/constraint.sdc. Yosys reads every file in rtl/ with its built-in read_slang front end and controller as the top. The run uses two cores and works in build/flow, or in $SIGNOFF_DIR/flow when signoff runs it, and flow/report.py then reads the figures from the flow's reports. `make flow` and the flow bench (`signoff sim signoff/aalis.toml flow`, no corners) both run the script. The flow's `make lvs` fails as installed and is not run, nor is a KLayout DRC of the GDS. The controller has no signoff configuration of kind block, so signoff's own timing check does not read its layout, and the figures below are those of the flow.

Flow settings
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Setting
     - Value
     - Reason
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow (slow_1p08V_125C), fast (fast_1p32V_m40C)
     - The flow repairs and reports both corners in one session, not the typical corner alone.
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.1 ns
     - Repair aims past zero, so that the routed design keeps its slack.
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40%, 0.60
     -
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 µm
     - The Liberty fanout limit of 8 binds clock nets too, at the leaves and at the root.
   * - MAKE_TRACKS
     - flow/make_tracks.tcl
     - Tracks at 0.48 µm across and 0.42 µm up on Metal1 to Metal5, from the core's corner, because the platform's tracks miss the cells' grid.
   * - FASTROUTE_TCL
     - flow/fastroute.tcl
     - Layer adjustment 0.3 on Metal2 to Metal5.
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - The port delays count from the mean clock arrival at the registers, which exists only on a built tree. post_cts.tcl sets ::clock_tree_built, reads the SDC again from CONTROLLER_SDC (the flow has unset SDC_FILE by then), repairs timing and legalises.
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - No decap cells.
   * - POST_FINAL_REPORT_TCL
     - flow/final_report.tcl
     - Writes 6_corners.rpt with the worst setup and hold slack of each corner and the number of nets left without a wire.

Constraints
~~~~~~~~~~~

Every register but the fb counter is clocked by ref_clk, and the fb sampler's first stage by its falling edge. Yosys maps those four registers to rising-edge flip-flops behind a clock inverter, and their paths to the next rising edge are timed as half-cycle paths of 4 ns. Synthesis also merges the top Gray bit with the top bit of the binary count, which always hold the same value, so bit 3 crosses from counter.binary[3]. The port delays are set through /opt/signoff/sdc.tcl (at_mean_arrival), which names a register clock pin near the mean arrival as the reference once the tree is built.

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Constraint
     - Value
     - Reason
   * - ref_clk
     - 8 ns, edges at 0 and 4 ns
     - The 125 MHz reference.
   * - fb
     - 6.2 ns (161 MHz)
     - The fastest fb of the logic bench (fb_161mhz). The oscillator's highest frequency over corners, 4.47 GHz, gives 144 MHz at N = 31.
   * - Clock uncertainty
     - 0.2 ns setup, 0.05 ns hold
     -
   * - Uncertainty between the edges of ref_clk
     - 0.6 ns setup, 0.45 ns hold
     - Adds 0.4 ns to the half-cycle paths for a reference duty cycle of 45 to 55%, which the SDC assumes.
   * - Derate
     - 0.95 early, 1.05 late
     - Cells and nets, clock and data.
   * - write, read, address, write_data
     - Input delay 3.2 ns max, 0.1 ns min
     - The SoC takes 40% of the period, and launches no earlier than 0.1 ns after the edge.
   * - Every output
     - Output delay 3.2 ns max, −0.1 ns min, 20 fF load
     - The SoC takes 40% of the period and needs 0.1 ns of hold.
   * - Every input
     - Driven by sg13g2_buf_4
     -
   * - reset_n, bias_ok, tune_low, tune_high
     - Input delay 0, max delay 4 ns with -ignore_clock_latency, no hold check
     - Asynchronous inputs into the first stage of a synchroniser. reset_n also clears the fb counter, whose release is asynchronous to fb by design.
   * - fb to ref_clk (Gray count into the falling-edge sample)
     - Max delay 3.1 ns with -ignore_clock_latency, no hold check
     - Half an fb period keeps the skew between the bits well below one count, so a sample sees at most one bit in motion.

Results
~~~~~~~

The figures below come from one run of `make flow` on this branch, which runs the flow bench's script. Slack is that of the flow's final report, on the routed design with parasitics extracted by OpenRCX, at each corner with the 5% derate. Power is OpenSTA's report_power with its default switching activity, ref_clk at 125 MHz and fb at the SDC's 161 MHz. The cell count leaves out the fill cells.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - slow
     - fast
   * - Worst setup slack
     - 0.889 ns
     - 2.883 ns
   * - Worst hold slack
     - 0.304 ns
     - 0.095 ns
   * - Power
     - 1.91 mW
     - 2.92 mW

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Standard cells
     - 1701, of which 187 registers and 25 hold delay cells
   * - Core area
     - 56,925 µm² (239.0 µm × 238.1 µm)
   * - Utilisation
     - 43.0%
   * - Routing DRC violations
     - 0
   * - Antenna violations
     - 0
   * - Unrouted nets
     - 0
   * - Wall time, CPU time (two cores)
     - 267 s, 422 s

The script printed the worse of the two corners, setup_slack_ns = 0.889 and hold_slack_ns = 0.095, with violations = 0 and power_mw = 2.92, the fast corner's power. The worst setup path runs at the slow corner from the fb sampler's delta register through the band search's count arithmetic into its code register. The worst hold path, at the fast corner, runs from the fb sampler's resolved register straight into its previous register. The Gray crossing meets its 3.1 ns bound by 2.55 ns at the slow corner.
