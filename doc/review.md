# hawburstclock: the review table

One row for each finding of the design reviews (R1 to R9 of the plan, R10 to R15 of the first
landing), with the test, bench or run that covers it and its state now. States name the run that
gave them; "schematic" means the leaf cells were simulated from their xschem netlists with
estimated wire loads; "core extracted" means hbc_core (bias, DAC, ring) was simulated from
Magic's extraction of its layout and the other cells from their schematics. That the extracted
netlist is what runs was checked once: `signoff sim signoff/hawburstclock.toml trim --corner
typical` writes a cells.spice whose hbc_core reads "extracted by Magic", and with `--schematic`
the joined schematic.

| finding | what it asks | covered by | state |
|---|---|---|---|
| R1 trim span | weak-inversion bias, Ilsb about 2% of the code-0 current, f31/f0 >= 1.6; trim rows at the corners and the crossings | rows trim_window, trim_margin_low, trim_margin_high (signoff/hawburstclock.toml, three corners); crossing_trim_* (signoff/crossings.toml, ss with res bcs and ff with res wcs); core_trim_window (signoff/core.toml) | met (CI run of c281436 (clean clone, core extracted, other cells schematic)): window 0.51 / 0.38 / 0.36% at typical / slow_cold / fast_hot, margins 12.9% or more; at the crossings window 0.45% (ss, res bcs) and 0.40% (ff, res wcs), margins 15.7% or more |
| R2 drift split | (1 + supply)(1 + temperature) <= 1.15 with a VDD-proportional share; split in the cells' comments | row drift (18 points a corner) | met (CI run of c281436 (clean clone, core extracted, other cells schematic)): worst deviation 11.68% typical, 14.05% slow_cold, 7.12% fast_hot (8.97 / 14.02 / 7.08% on the schematic before the drawn core) |
| R3 latency at slow_cold | input near VDD/2, armed latch, one NAND3 to en, NAND and inverter decode; 1 ns strobe edge | row burst_latency at every corner; the burst bench's strobe falls in about 2.2 ns at slow_cold (rppd and MIM after the kit buffer); the bench prints the parts (start_n, en, a, ph1, strobe fall) | met (CI run of c281436 (clean clone, core extracted, other cells schematic)): 0.784 / 1.490 / 0.505 ns at typical / slow_cold / fast_hot, after the attempts in doc/failures.md (1.92 ns at slow_cold before); the 10% margin that issue 6 asks (1.35 ns) is missed at slow_cold (pending latency-margin) |
| R4 leaving test mode | test latch open only at rest or in the ph2 window | bench test_exit (six exits from tester mode around the counter's hold cycle, R10; benches/burst_measure.py --tester --runs 6), rows test_exit_whole_bursts, test_exit_full_width, test_exit_after_stop | as R10 (below): the sweep now reaches the latch |
| R5 close strobes | strobes 260 ns apart: ignored or late, never cut | bench burst_close, rows burst_close_edges, burst_close_latency, burst_close_full_width | met (CI run of c281436 (clean clone, core extracted, other cells schematic)): 32 whole pulses a phase for each accepted strobe at every corner, widths 0.983 to 1.030, latency 0.783 to 0.784 / 1.488 to 1.490 / 0.505 ns at typical / slow_cold / fast_hot (the strobe in the drain: 1.17 / 1.51 / 1.33 ns, late as designed, no row) |
| R6 trim before init | every transient starts with init and the ring at rest, fails on a failed measure | benches burst, burst_close (the trim part from power-up with init held, R15), trim, drift (init pulse, en = 0 at the operating point); tests/test_trim_search.py (known answer, missing measure) and tests/test_burst_measure.py | met: the trim part starts from power-up with init held to 2 us and the ring at rest; the tests pass (make test in the CI run of c281436, clean clone: 34 passed) |
| R7 CI time | trim_steps in one transient a sample; binary trim search | trim_steps bench; CI's wall time printed by .ci/run; doc/failures.md (sign-off run time) | measured and missed: CI wall time 96 min 36 s on 8 cores (.ci/run on a clean clone of c281436, core extracted, about 580 CPU-minutes), against the 30-minute aim (47 min 29 s at 71a95c8 on the schematic); trim_steps now runs each code from its operating point (the drawn core's slow settling after many-bit code steps), the whole-circuit benches run at gear for R15; pending row ci-time |
| R8 carry mismatch at slow_cold | units sized for sigma(step) <= 0.15 at slow_cold; 20 samples at three corners | row trim_step_mismatch (20 samples at typical, slow_cold, fast_hot); trim_steps runs each code from its own operating point | met (CI run of c281436 (clean clone, core extracted, other cells schematic)): step ratios 0.85 to 1.31 typical, 0.82 to 1.40 slow_cold, 0.86 to 1.25 fast_hot |
| R9 current budget | the budget adds to 87 uA | row supply_current at typical | met (CI run of c281436 (clean clone, core extracted, other cells schematic)): 66.7 uA at typical (1 MHz strobes, 250 fF a phase) |
| R10 test_exit misses the latch | leave tester mode where the counter passes its hold state (the 32nd a-rise), six points from half a period before to half a period after | bench test_exit: a first transient finds d32 (test rising to the 32nd rise of a); one transient then leaves tester mode at d32 - 0.5, -0.3, -0.1, +0.1, +0.3 and +0.5 periods, each next entry 32.5 periods and 40 ns later so that a restart shows; rows test_exit_whole_bursts, test_exit_full_width, test_exit_after_stop | met on the schematic at slow_cold and fast_hot (signoff sim at 520a6c8, doc/crossings.md): 32, 32, 32, 32, 64 and 64 pulses a phase (the six exits straddle the hold cycle), widths 0.957 to 1.013, nothing after the stops; with the core extracted: CI run of c281436, clean clone: at typical, slow_cold and fast_hot 32, 32, 32, 32, 64 and 64 pulses a phase, widths 0.990 to 1.004, after the stop 8.4e-6 of the supply at most: every row met |
| R11 post step hid failures | the test_exit post step fails when any run fails and when there are not six runs | benches/burst_measure.py --tester --runs 6 on the one table of six entries; tests/test_burst_measure.py: test_tester_runs_wrong_number_fails (five runs for six), test_tester_runs_one_dead_run_fails (one run with no pulses), test_tester_mode_needs_the_test_column | met: the tests pass (make test); the table of a dead run fails as a whole |
| R12 benches went on after a failed measure | burst, burst_close and test_exit quit on a failed measurement | reading the decks: every 'echo Error' line in benches/ is followed by quit (`grep -A1 'echo Error' benches/*.sp benches/*.inc` finds none that is not, at this commit) | met by reading; no run was made to fail on purpose |
| R13 rest timer margin | print the timer's delay and the longest a-and-b overlap at each corner and crossing; ratio at least 1.5 as a row | bench rest_timer (hbc_ctrl with the core at code 0 and the phase block, test alone runs the ring; overlap_ns, timer_ns, margin); project rows rest_timer_margin (signoff/hawburstclock.toml, three corners) and crossing_rest_timer_margin (signoff/crossings.toml); also in sweeps/crossings.toml | met on the schematic (signoff sim at 4801ebc): typical overlap 1.85 ns, timer 3.98 ns, margin 2.15; slow_cold 2.36 / 4.50 / 1.90; fast_hot 1.88 / 3.99 / 2.12; with the core extracted (CI run of c281436, clean clone): typical 2.06 / 3.97 / 1.92, slow_cold 2.61 / 4.49 / 1.72, fast_hot 1.89 / 3.98 / 2.11; crossings.toml ss with res bcs 1.87 / 4.40 / 2.35, ff with res wcs 2.41 / 3.71 / 1.54 |
| R14 README figures from a changed bench | re-run the figures from the committed benches, each naming its run | README results table | met: the README table's figures are from one run, the CI run of c281436 (clean clone, core extracted, other cells schematic) |
| R15 benches stop away from the CI corners | integration settings chosen at the crossings; the trim part from a power-up ramp | benches/top_fixture.inc without its own trap .options line (the configuration's gear at reltol 1e-4 applies); the trim part from power-up (benches/trim_tester_mode.inc); the strobe source holds 20 ps corners for 3 ns after each fall; make crossings and make mismatch (sweeps/), doc/crossings.md | partly met, schematic (signoff sim at 437ddb8 to 1bf3063, doc/crossings.md): the burst ran through at five of six crossings with every row met, trim and startup at all six, test_exit at slow_cold and fast_hot; at ss, 1.08 V, -40 C burst and test_exit still stop where the rest timer flips (pending crossings-ss_cold); mismatch 2 of 8 samples run; the whole make targets not run, none with the core extracted (pending crossings-whole) |
