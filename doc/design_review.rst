hawburstclock: design review
============================

Each finding of the design reviews has a row: the reviews of the plan (R1 to R9 and the two
cases of the second plan review, P1 and P2), of the first landing (R10 to R15) and of the drawn
core (R16 to R21), and a fault reported after them (I20). A state names the run that gave it.
"Extracted" means that hbc_core (bias, DAC, ring) was simulated from Magic's extraction of its
layout and the other cells from their xschem netlists with estimated wire loads. Longer accounts
of the failures met are in ``doc/failures.md``, and the runs at the crossings and under mismatch
in ``doc/crossings.md``.

Severity: high where a binding row or the landing itself fails, medium where a figure loses its
margin or a failure can hide, low where only the record is wrong.

.. list-table::
   :header-rows: 1
   :widths: 6 24 6 22 20 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - Trim at 1.2 V, 27 C with ss transistors and bcs resistors (or ff with wcs): a
       strong-inversion bias spreads 2.1:1, more than 31 steps cover.
     - high
     - Weak-inversion beta-multiplier on rsil; Ilsb about 3% of the code-0 current.
     - Rows trim_window, trim_margin_low, trim_margin_high; crossing_trim_* in
       ``signoff/crossings.toml``; core_trim_window in ``signoff/core.toml``.
     - Met (CI run of 11c4cdb): window 0.56 / 0.43 / 0.01% at typical / slow_cold / fast_hot, margins 14.7% or more; crossings 0.54 and 0.64%, margins 16.2% or more.
   * - R2
     - Drift at 1.08 V and the hot or cold end: a 1.111 supply term times an 8% temperature
       share reaches 1.20.
     - medium
     - (1 + supply)(1 + temperature) at most 1.15, with a VDD-proportional share of about 15%.
     - Row drift at its 18 points a corner.
     - Met (CI run of 11c4cdb): worst deviation 11.18 / 13.80 / 6.37%.
   * - R3
     - Latency at slow_cold with a 1 ns strobe edge: 1.6 to 1.8 ns in the plan.
     - high
     - Input near VDD/2, armed latch, en as one NAND3, start pull-down on ring stage 0, its NAND
       stack 1u.
     - Row burst_latency; the burst bench prints the latency's parts.
     - Row met (CI run of 11c4cdb): 0.719 / 1.398 / 0.448 ns; the 10% margin is missed at slow_cold with the R18 loads (see R18).
   * - R4
     - Leaving tester mode late in an a-high phase cuts a pulse and restarts the counter.
     - high
     - The test latch passes test only at rest or in the ph2 window.
     - Bench test_exit (R10), rows test_exit_*.
     - As R10.
   * - R5
     - A strobe as a burst ends is lost or starts up to 7 stage delays late.
     - medium
     - Strobes at least 260 ns apart (limits of use); closer ones are ignored or late.
     - Bench burst_close, rows burst_close_edges, burst_close_latency,
       burst_close_full_width.
     - Met (CI run of 11c4cdb): 32 whole pulses a phase for each accepted strobe, widths 0.972 to 1.045, latency up to 1.398 ns.
   * - R6
     - The trim search ran before init, from an operating point with the counter unknown, and
       a failed measure kept its old value.
     - high
     - Every transient starts with init and the ring at rest; a failed measure stops the deck.
     - ``tests/test_trim_search.py``, ``tests/test_burst_measure.py``; the decks' Error lines.
     - Met (CI run of 11c4cdb): make test passed (142 tests); the code is searched on the core from operating points, the whole circuit starts from power-up with init held.
   * - R7
     - The core benches alone took 42 minutes on 8 cores in the plan.
     - medium
     - Binary trim search, a run table; superseded by R19.
     - As R19.
     - As R19.
   * - R8
     - Carry mismatch at slow_cold: sigma(step) grows to 0.24, one of 20 draws under 0.4.
     - medium
     - Units sized for sigma(step) at most 0.15 at slow_cold.
     - Row trim_step_mismatch, 20 samples at three corners.
     - Met (CI run of 11c4cdb): step ratios 0.77 to 1.25 / 0.69 to 1.31 / 0.82 to 1.19 over 20 samples (0.81 to 1.24 / 0.76 to 1.32 / 0.84 to 1.18 at b6169ae, whose core held one MOS device fewer, so that the samples are other draws).
   * - R9
     - The current budget summed to 87 uA, not 70.
     - low
     - Budget corrected.
     - Row supply_current.
     - Met (CI run of 11c4cdb): 71.5 uA at typical (74.3 before the counter's shared drivers, at 66dc40e).
   * - P1
     - A dead bias multiplier hides behind the supply share: both start-up rows pass with the
       ring at a third of its frequency.
     - medium
     - The startup bench reports the multiplier's current alone and the final ring current.
     - Rows bias_startup, bias_started, bias_final_match.
     - Met (CI run of 11c4cdb): settle 1.32 us at most, started current 2.75 uA at least, final match within 2.8e-6%.
   * - P2
     - A fixed supply share narrows the span to 1.40: code 0 above 160 MHz at ss with bcs
       resistors.
     - high
     - Ilsb set against the whole code-0 current.
     - ``signoff/crossings.toml``, rows crossing_trim_*.
     - Met (CI run of 11c4cdb): code-0 margin 16.2% at ss with res bcs.
   * - R10
     - test_exit never left tester mode where the counter passes its hold state.
     - high
     - Six exits from -0.5 to +0.5 periods around the 32nd rise of a.
     - Bench test_exit, rows test_exit_whole_bursts, test_exit_full_width,
       test_exit_after_stop.
     - Met (CI run of 11c4cdb): 32 pulses a phase at the exits -0.5, -0.3, -0.1 and +0.1 periods and 64 at +0.3 and +0.5 at each corner, widths 0.990 to 1.006, after the stops at most 9.6e-6 of the supply; the six exits start from one shared state, and the exit at +0.5 goes on as the one at +0.3 once their states match two periods after the hold cycle (``doc/failures.md``, CI time, fourth and fifth rounds).
   * - R11
     - The test_exit post step reported only the last run.
     - medium
     - ``burst_measure.py --tester --runs N`` fails on any dead or missing run.
     - ``tests/test_burst_measure.py`` (wrong number of runs, one dead run, no test column).
     - Met (make test).
   * - R12
     - Whole-circuit benches went on after a failed measurement.
     - medium
     - Every Error line in the decks is followed by quit.
     - Reading the decks (``grep -A1 'echo Error' benches/*``).
     - Met by reading; no run was made to fail on purpose.
   * - R13
     - The test latch's rest timer had no measured margin over the a-and-b overlap.
     - medium
     - Timer over overlap at least 1.5, as a row.
     - Bench rest_timer, rows rest_timer_margin and crossing_rest_timer_margin.
     - As R17.
   * - R14
     - README figures came from a bench since changed.
     - low
     - Figures re-run from the committed benches, each naming its run.
     - The README table against CI's ``spec/table.md``.
     - Met: the README's results and the datasheet's table are from the CI run of 11c4cdb, each naming it.
   * - R15
     - The whole-circuit benches stopped ('timestep too small') at corners away from CI's.
     - high
     - Gear at reltol 1e-4 (no trap override), the trim part from power-up.
     - ``make crossings``, ``make mismatch`` (``doc/crossings.md``).
     - In part: ``make mismatch`` at b11fe17 passed, and the whole-circuit benches ran through at the crossings listed in ``doc/crossings.md``; ``make crossings`` has not run whole on this circuit (pending crossings-whole).
   * - R16
     - Code lines of the drawn core reach only gates: antenna ratio near 900 against 200.
     - medium
     - The kit's dpantenna on each code track where it enters its DAC row, and on en, start and idle (23 diodes); dantenna stalled ngspice.
     - Bench antenna in ``signoff/core.toml`` (the kit's antenna deck, ``layout/antenna.py``), row core_antenna at most 0; ``tests/test_antenna.py``.
     - Met (CI run of 11c4cdb): core_antenna 0.
   * - R17
     - Rest timer margin 1.25 at ff, 1.32 V, -40 C and 1.12 there with wcs passives.
     - medium
     - The timer is an RC of kit passives (rhigh, about 200 kohm, into 30 fF of MIM through a 0.6u switch); 0.5 fF nodes after it carry wire loads.
     - Rows rest_timer_margin and crossing_rest_timer_margin, the latter at ff, 1.32 V, -40 C with typical and with wcs passives; test_exit at ss with res and cap bcs.
     - Met (CI run of 11c4cdb): rest_timer_margin 3.28 / 4.90 / 1.99 at typical / slow_cold / fast_hot, 2.83 to 4.02 at the five crossings (3.37 at ff, 1.32 V, -40 C and 4.02 there with wcs passives); test_exit ran through at ss with res and cap bcs at 4e25145 (``doc/crossings.md``).
   * - R18
     - The small cells' wire loads are below the drawn core's: with realistic loads the
       slow_cold latency reaches 1.493 ns, the 10% margin gone.
     - high
     - Loads by classes of the extraction, written in each cell; trigger, en, start and decode resized for them.
     - Row burst_latency at slow_cold; ``make mismatch``.
     - Row met (CI run of 11c4cdb): burst_latency 1.398 ns at slow_cold; the 10% margin (1.35 ns) missed after three rounds of attempts (pending latency-margin).
   * - R19
     - The sign-off took about 455 CPU-minutes and 73 minutes on 8 cores, against about 100.
     - high
     - Cheaper benches and the counter's shared drivers (doc/failures.md, CI time, third to fifth rounds); the whole-circuit rows in their own configuration on three eighths of the cores, no more runs than cores.
     - CPU-minutes and wall time printed by ``.ci/run``; the bench table in
       ``doc/failures.md``.
     - Open (pending ci-time): the CI run of 11c4cdb took 193.0 CPU-minutes and 30 min 6 s on 8 cores, against 220 (with the model and logic benches) and 30 minutes; 220.6 and 36 min 6 s at b6169ae, about 455 and 73 minutes at the review.
   * - R20
     - The README no longer opened with its results.
     - low
     - What the IP is, its diagram and its results come first.
     - Reading the README.
     - Met.
   * - R21
     - The whole circuit ran only under the fixture's padded strobe; other strobe shapes stopped
       ngspice at slow_cold.
     - medium
     - Wire loads on the small cells' nodes (R18); the strobe source without its 20 ps corners.
     - Bench bad_strobe (runt, bouncing fall, slow ramp) in ``make crossings`` (``sweeps/bad_strobe.toml``); every whole-circuit bench with the plain strobe.
     - Met at 4e25145: the bad-strobe bench gave one whole burst for every shape at typical, slow_cold and fast_hot (``doc/crossings.md``); which change cured the review's stop is not shown.
   * - I20
     - First ph1 pulse 34.02% at ss, wcs passives, 1.08 V, 85 C: start cleared after stage 0's second fall began.
     - high
     - idle = !run cuts the start pull-down off.
     - Row crossing_phase1_duty, 10 ps step.
     - Met (CI run of 11c4cdb, 10 ps step): 32.91%.
