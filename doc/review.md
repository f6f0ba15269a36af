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
| R1 trim span | weak-inversion bias, Ilsb about 2% of the code-0 current, f31/f0 >= 1.6; trim rows at the corners and the crossings | rows trim_window, trim_margin_low, trim_margin_high (signoff/hawburstclock.toml, three corners); crossing_trim_* (signoff/crossings.toml, ss with res bcs and ff with res wcs); core_trim_window (signoff/core.toml) | met (CI run of 4152bbb (clean clone, core extracted, other cells schematic)): window 0.84 / 0.50 / 0.15% at typical / slow_cold / fast_hot, margins 14.0% or more; at the crossings window 0.85% (ss, res bcs) and 0.77% (ff, res wcs), margins 16.4% or more; core.toml 0.83 / 0.50 / 0.15% |
| R2 drift split | (1 + supply)(1 + temperature) <= 1.15 with a VDD-proportional share; split in the cells' comments | row drift (18 points a corner) | met (CI run of 4152bbb (clean clone, core extracted, other cells schematic)): worst deviation 11.18% typical, 13.75% slow_cold, 6.43% fast_hot |
| R3 latency at slow_cold | input near VDD/2, armed latch, one NAND3 to en, NAND and inverter decode; 1 ns strobe edge | row burst_latency at every corner; the burst bench's strobe falls in about 2.2 ns at slow_cold (rppd and MIM after the kit buffer); the bench prints the parts (start_n, en, a, ph1, strobe fall) | met with the 10% margin (CI run of 4152bbb (clean clone, core extracted, other cells schematic)): 0.684 / 1.297 / 0.437 ns at typical / slow_cold / fast_hot (parts at slow_cold: start_n 0.365, en 0.436, a 0.898, ph1 1.297 ns; strobe fall 2.20 ns), after ring stage 0's NAND stack was widened to 1u (doc/failures.md, attempt 7; 1.490 ns before, 1.92 ns at the first landing); at the crossings and under mismatch: doc/crossings.md |
| R4 leaving test mode | test latch open only at rest or in the ph2 window | bench test_exit (six exits from tester mode around the counter's hold cycle in two runs of three, R10; benches/burst_measure.py --tester --runs 3), rows test_exit_whole_bursts, test_exit_full_width, test_exit_after_stop | as R10 (below): the sweep now reaches the latch |
| R5 close strobes | strobes 260 ns apart: ignored or late, never cut | bench burst_close, rows burst_close_edges, burst_close_latency, burst_close_full_width | met (CI run of 4152bbb (clean clone, core extracted, other cells schematic)): 32 whole pulses a phase for each accepted strobe at every corner, widths 0.983 to 1.054, latency 0.683 to 0.684 / 1.294 to 1.297 / 0.437 ns (the strobe in the drain: 1.07 / 1.30 / 1.19 ns, late as designed, no row); the bench now pauses before B's strobe and places the drain strobe from burst A (one transient) |
| R6 trim before init | every transient starts with init and the ring at rest, fails on a failed measure | benches burst, burst_close (the trim part from power-up with init held, R15), trim, drift (init pulse, en = 0 at the operating point); tests/test_trim_search.py (known answer, missing measure) and tests/test_burst_measure.py | met: the trim part starts from power-up with init held to 2 us and the ring at rest; the tests pass (make test in the CI run of 4152bbb, clean clone: 34 passed) |
| R7 CI time | trim_steps in one transient a sample; binary trim search | trim_steps bench; CI's wall time printed by .ci/run; doc/failures.md (sign-off run time) | measured and missed: CI wall time 101 min 45 s on 8 cores (.ci/run on a clean clone of 4152bbb, core extracted, with make crossings and make mismatch running on the same cores for most of it; 96 min 36 s alone at c281436), against the 30-minute aim; KLU, trim_steps over 2 periods, two strobes in the burst bench and burst_close in one transient cut the CPU of each run, but signoff starts the project's whole-circuit rows last, after the locked rows' 90 runs (doc/failures.md, sign-off run time); pending row ci-time |
| R8 carry mismatch at slow_cold | units sized for sigma(step) <= 0.15 at slow_cold; 20 samples at three corners | row trim_step_mismatch (20 samples at typical, slow_cold, fast_hot); trim_steps runs each code from its own operating point | met (CI run of 4152bbb (clean clone, core extracted, other cells schematic)): step ratios 0.79 to 1.24 typical, 0.73 to 1.31 slow_cold, 0.84 to 1.21 fast_hot (each code from its own operating point, over 2 periods) |
| R9 current budget | the budget adds to 87 uA | row supply_current at typical | met (CI run of 4152bbb (clean clone, core extracted, other cells schematic)): 66.8 uA at typical (1 MHz strobes, 250 fF a phase; averaged over the first strobe period) |
| R10 test_exit misses the latch | leave tester mode where the counter passes its hold state (the 32nd a-rise), six points from half a period before to half a period after | bench test_exit: a first transient finds d32 (test rising to the 32nd rise of a); then, in two runs at each corner (`at = {half = [1, 2]}`), one transient leaves tester mode at d32 - 0.5, -0.1 and +0.3 periods (half 1) or -0.3, +0.1 and +0.5 (half 2), each next entry 32.5 periods and 40 ns later so that a restart shows; rows test_exit_whole_bursts, test_exit_full_width, test_exit_after_stop | met, core extracted (CI run of 4152bbb, clean clone): at typical, slow_cold and fast_hot, each half gives 32, 32 and 64 pulses a phase: the exits at -0.5, -0.3, -0.1 and +0.1 periods stop the ring at the hold state (32), those at +0.3 and +0.5 after the next 32 (64), so the six straddle the hold cycle; widths 0.987 to 1.003, after the stop 8.4e-6 of the supply at most; at the crossings: doc/crossings.md |
| R11 post step hid failures | the test_exit post step fails when any run fails and when there are not six runs | benches/burst_measure.py --tester --runs 3 on each half's table of three entries (two tables a corner); tests/test_burst_measure.py: test_tester_runs_wrong_number_fails (five runs for six), test_tester_runs_one_dead_run_fails (one run with no pulses), test_tester_mode_needs_the_test_column | met: the tests pass (make test); the table of a dead run fails as a whole |
| R12 benches went on after a failed measure | burst, burst_close and test_exit quit on a failed measurement | reading the decks: every 'echo Error' line in benches/ is followed by quit (`grep -A1 'echo Error' benches/*.sp benches/*.inc` finds none that is not, at this commit) | met by reading; no run was made to fail on purpose |
| R13 rest timer margin | print the timer's delay and the longest a-and-b overlap at each corner and crossing; ratio at least 1.5 as a row | bench rest_timer (hbc_ctrl with the core at code 0 and the phase block, test alone runs the ring; overlap_ns, timer_ns, margin); project rows rest_timer_margin (signoff/hawburstclock.toml, three corners) and crossing_rest_timer_margin (signoff/crossings.toml); also in sweeps/crossings.toml | met at CI's corners and crossings.toml's two crossings (CI run of 4152bbb, clean clone, core extracted): typical overlap 2.00 ns, timer 3.97 ns, margin 1.99; slow_cold 2.48 / 4.49 / 1.81; fast_hot 1.87 / 3.98 / 2.13; ss with res bcs 1.77 / 4.41 / 2.49, ff with res wcs 2.38 / 3.71 / 1.56. **Missed at ff, 1.32 V, -40 C** in make crossings at a9d79d8: 2.10 / 2.62 / 1.25 (pending rest_timer-ff_cold_high; a longer timer PMOS probed, doc/failures.md); met at the other four sweep crossings (1.97 to 3.01) |
| R14 README figures from a changed bench | re-run the figures from the committed benches, each naming its run | README results table | met: the README table's figures are from one run, the CI run of 4152bbb (clean clone, core extracted, other cells schematic), except the jitter estimate (signoff sim at d8cd654, named there) |
| R15 benches stop away from the CI corners | integration settings chosen at the crossings; the trim part from a power-up ramp | benches/top_fixture.inc without its own trap .options line (the configuration's gear at reltol 1e-4 applies); the trim part from power-up (benches/trim_tester_mode.inc); the strobe source holds 20 ps corners for 3 ns after each fall; make crossings and make mismatch (sweeps/), doc/crossings.md | partly met, core extracted (make crossings and make mismatch at a9d79d8, doc/crossings.md): burst, trim and startup met every row at all six crossings (the former ss_cold stop did not recur, KLU); test_exit met at five crossings and stopped in both halves at ss with res and cap bcs, 5 to 7 ns after a ring stop where the rest timer flips (a probe with a 0.25 ns largest step ran both through with every row met, not applied; pending crossings-rest_timer_stop); mismatch: 8 samples at slow_cold, every row met (latency 1.263 to 1.339 ns); both make targets ended SIGNOFF FAIL on that stop, on rest_timer_margin at ff_cold_high and on runs that timed out at the lowest CPU priority beside CI and were run again (pending crossings-whole) |
