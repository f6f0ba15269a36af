# hawburstclock: the review table

One row for each finding of the design review of the plan (R1 to R9), with the test, bench or
run that covers it and its state now. States name the run that gave them; "schematic" means the
leaf cells were simulated from their xschem netlists with estimated wire loads (no layout yet).

| finding | what it asks | covered by | state |
|---|---|---|---|
| R1 trim span | weak-inversion bias, Ilsb about 2% of the code-0 current, f31/f0 >= 1.6; trim rows at the corners and the crossings | rows trim_window, trim_margin_low, trim_margin_high (signoff/hawburstclock.toml, three corners); crossing_trim_* (signoff/crossings.toml, ss with res bcs and ff with res wcs) | met on the schematic: trim rows at typical, slow_cold, fast_hot (margins 17.5% or more) and at both crossings (crossings.toml, SIGNOFF PASS); code 0 at most 141 MHz and code 31 at least 186 MHz (f31/f0 1.69 to 1.98) |
| R2 drift split | (1 + supply)(1 + temperature) <= 1.15 with a VDD-proportional share; split in the cells' comments | row drift (18 points a corner) | met on the schematic: worst deviation 9.06% typical, 14.08% slow_cold (1.08 V, -40 C), 7.19% fast_hot; the supply share is about 15%, not 30% (doc/failures.md) |
| R3 latency at slow_cold | input near VDD/2, armed latch, one NAND3 to en, NAND and inverter decode; 1 ns strobe edge | row burst_latency at every corner; the burst bench's strobe has 1 ns edges (rppd and MIM after the kit buffer) | measured and missed at slow_cold: 1.92 ns (schematic, first attempt), met at typical (1.33 ns) and fast_hot (1.02 ns) with about 1.5 ns strobe edges; pending |
| R4 leaving test mode | test latch open only at rest or in the ph2 window | bench test_exit (six points across one period), rows test_exit_whole_bursts, test_exit_full_width, test_exit_after_stop | met on the schematic at all three corners: 32 pulses a phase in each of the 18 runs, widths 0.956 to 1.006 of the median, nothing after the stop; the rest term of the test latch is a 4 ns timer (doc/failures.md) |
| R5 close strobes | strobes 260 ns apart: ignored or late, never cut | bench burst_close, rows burst_close_edges, burst_close_latency, burst_close_full_width | met at typical and fast_hot (32 whole pulses each, latency 1.33 / 1.02 ns, the drain strobe 1.99 ns late at fast_hot); slow_cold latency missed as R3 (pending) |
| R6 trim before init | every transient starts with init and the ring at rest, fails on a failed measure | benches burst, burst_close, trim, drift (init pulse at 0 to 5 ns, en = 0 at the operating point); tests/test_trim_search.py (known answer, missing measure) and tests/test_burst_measure.py | met: the trim part starts from the operating point with init asserted and the ring at rest, the corner part from power-up with init; tests/test_trim_search.py and tests/test_burst_measure.py pass |
| R7 CI time | trim_steps in one transient a sample; binary trim search | trim_steps bench; CI's wall time printed by .ci/run | measured and missed: trim_steps is one transient a sample but about 3 CPU-minutes each (63 runs); CI's wall time is printed by .ci/run and exceeds 30 minutes (pending row ci-time) |
| R8 carry mismatch at slow_cold | units sized for sigma(step) <= 0.15 at slow_cold; 20 samples at three corners | row trim_step_mismatch (20 samples at typical, slow_cold, fast_hot) | met on the schematic: 20 samples at each of the three corners, step ratios 0.70 to 1.24 |
| R9 current budget | the budget adds to 87 uA | row supply_current at typical | met on the schematic: 65.1 uA at typical (1 MHz strobes, 250 fF a phase) |
