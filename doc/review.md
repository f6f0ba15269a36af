# hawburstclock: the review table

One row for each finding of the design reviews (R1 to R9 of the plan, R10 to R15 of the first
landing), with the test, bench or run that covers it and its state now. States name the run that gave them; "schematic" means the
leaf cells were simulated from their xschem netlists with estimated wire loads (no layout yet).

| finding | what it asks | covered by | state |
|---|---|---|---|
| R1 trim span | weak-inversion bias, Ilsb about 2% of the code-0 current, f31/f0 >= 1.6; trim rows at the corners and the crossings | rows trim_window, trim_margin_low, trim_margin_high (signoff/hawburstclock.toml, three corners); crossing_trim_* (signoff/crossings.toml, ss with res bcs and ff with res wcs) | met on the schematic (CI run of 71a95c8, clean clone): trim window 0.10 / 0.27 / 0.95% at typical / slow_cold / fast_hot, margins 16.3% or more; at the crossings (crossings.toml, SIGNOFF PASS) window 1.00% (ss, res bcs) and 0.70% (ff, res wcs), margins 12.0% or more: code 0 at most 141 MHz, code 31 at least 186 MHz at 1.2 V, 27 C |
| R2 drift split | (1 + supply)(1 + temperature) <= 1.15 with a VDD-proportional share; split in the cells' comments | row drift (18 points a corner) | met on the schematic: worst deviation 8.97% typical, 14.02% slow_cold (1.08 V, -40 C), 7.08% fast_hot (CI run of 71a95c8, clean clone; the bench now runs at reltol 1e-3); the supply share is about 15%, not 30% (doc/failures.md) |
| R3 latency at slow_cold | input near VDD/2, armed latch, one NAND3 to en, NAND and inverter decode; 1 ns strobe edge | row burst_latency at every corner; the burst bench's strobe has 1 ns edges (rppd and MIM after the kit buffer) | measured and missed at slow_cold: 1.92 ns (schematic, first attempt; CI run of 71a95c8, clean clone), met at typical (1.33 ns) and fast_hot (1.02 ns) with about 1.5 ns strobe edges; pending |
| R4 leaving test mode | test latch open only at rest or in the ph2 window | bench test_exit (one transient a corner, six entries into tester mode, left at six points across one period; benches/burst_measure.py --tester --runs 6), rows test_exit_whole_bursts, test_exit_full_width, test_exit_after_stop | met on the schematic at all three corners (CI run of 71a95c8, clean clone): 32 pulses a phase in each of the six runs a corner, widths 0.956 to 1.005 of the median, nothing after the stop; R10 finds that this sweep does not reach the latch (to come) |
| R5 close strobes | strobes 260 ns apart: ignored or late, never cut | bench burst_close, rows burst_close_edges, burst_close_latency, burst_close_full_width | met at typical and fast_hot (CI run of 71a95c8, clean clone: 32 whole pulses each, latency 1.31 to 1.33 / 1.02 ns); slow_cold latency 1.91 to 1.92 ns, missed as R3 (pending) |
| R6 trim before init | every transient starts with init and the ring at rest, fails on a failed measure | benches burst, burst_close, trim, drift (init pulse at 0 to 5 ns, en = 0 at the operating point); tests/test_trim_search.py (known answer, missing measure) and tests/test_burst_measure.py | met: the trim part starts from the operating point with init asserted and the ring at rest, the corner part from power-up with init; tests/test_trim_search.py and tests/test_burst_measure.py pass (make test in the CI run of 71a95c8, clean clone: 32 passed) |
| R7 CI time | trim_steps in one transient a sample; binary trim search | trim_steps bench; CI's wall time printed by .ci/run; doc/failures.md (sign-off run time) | measured and missed: CI wall time 47 min 29 s on 8 cores (.ci/run on a clean clone of 71a95c8, about 313 CPU-minutes: trim_steps 170 in 63 runs of 161 s, whole-circuit benches 123, drift 15), against the 30-minute aim; it was 53 minutes at c26233a. trim_steps is one transient a sample (63 runs); attempts to shorten the benches are recorded with their figures in doc/failures.md; pending row ci-time |
| R8 carry mismatch at slow_cold | units sized for sigma(step) <= 0.15 at slow_cold; 20 samples at three corners | row trim_step_mismatch (20 samples at typical, slow_cold, fast_hot) | met on the schematic: 20 samples at each of the three corners, step ratios 0.71 to 1.25 (CI run of 71a95c8, clean clone; the bench now runs at reltol 3e-3) |
| R9 current budget | the budget adds to 87 uA | row supply_current at typical | met on the schematic: 65.1 uA at typical (1 MHz strobes, 250 fF a phase; CI run of 71a95c8, clean clone) |
| R10 test_exit misses the latch | leave tester mode where the counter passes its hold state (the 32nd a-rise), six points from half a period before to half a period after | to come (issue 6): the bench still leaves tester mode 1.5 to 2.3 periods after entering it, where run holds en | not covered yet; the bench is now one transient with six entries into tester mode, which the moved sweep can keep |
| R11 post step hid failures | the test_exit post step fails when any run fails and when there are not six runs | benches/burst_measure.py --tester --runs 6 on the one table of six entries; tests/test_burst_measure.py: test_tester_runs_wrong_number_fails (five runs for six), test_tester_runs_one_dead_run_fails (one run with no pulses), test_tester_mode_needs_the_test_column | met: the tests pass (make test); the table of a dead run fails as a whole |
| R12 benches went on after a failed measure | burst, burst_close and test_exit quit on a failed measurement | reading the decks: every 'echo Error' line in benches/ is followed by quit (a git grep finds none that is not) | met by reading; no run was made to fail on purpose |
| R13 rest timer margin | print the timer's delay and the longest a-and-b overlap at each corner and crossing; ratio at least 1.5 as a row | to come (issue 6) | not covered yet |
| R14 README figures from a changed bench | re-run the figures from the committed benches, each naming its run | README results table | met: every figure of the README table is from one run, the CI run of 71a95c8, clean clone (spec/values.csv), schematic |
| R15 benches stop away from the CI corners | integration settings chosen at the crossings; the trim part from a power-up ramp | to come (issue 6, with make crossings and make mismatch) | not covered yet; runs at typical while shortening CI showed the whole-circuit fixture needs trtol 1 under trap (at trtol 3 and 7 the ring did not run; doc/failures.md) |
