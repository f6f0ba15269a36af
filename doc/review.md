# hawburstclock: the review table

One row for each finding of the design review of the plan (R1 to R9), with the test, bench or
run that covers it and its state now. States name the run that gave them; "schematic" means the
leaf cells were simulated from their xschem netlists with estimated wire loads (no layout yet).

| finding | what it asks | covered by | state |
|---|---|---|---|
| R1 trim span | weak-inversion bias, Ilsb about 2% of the code-0 current, f31/f0 >= 1.6; trim rows at the corners and the crossings | rows trim_window, trim_margin_low, trim_margin_high (signoff/hawburstclock.toml, three corners); crossing_trim_* (signoff/crossings.toml, ss with res bcs and ff with res wcs) | STATE_R1 |
| R2 drift split | (1 + supply)(1 + temperature) <= 1.15 with a VDD-proportional share; split in the cells' comments | row drift (18 points a corner) | STATE_R2 |
| R3 latency at slow_cold | input near VDD/2, armed latch, one NAND3 to en, NAND and inverter decode; 1 ns strobe edge | row burst_latency at every corner; the burst bench's strobe has 1 ns edges (rppd and MIM after the kit buffer) | STATE_R3 |
| R4 leaving test mode | test latch open only at rest or in the ph2 window | bench test_exit (six points across one period), rows test_exit_whole_bursts, test_exit_full_width, test_exit_after_stop | STATE_R4 |
| R5 close strobes | strobes 260 ns apart: ignored or late, never cut | bench burst_close, rows burst_close_edges, burst_close_latency, burst_close_full_width | STATE_R5 |
| R6 trim before init | every transient starts with init and the ring at rest, fails on a failed measure | benches burst, burst_close, trim, drift (init pulse at 0 to 5 ns, en = 0 at the operating point); tests/test_trim_search.py (known answer, missing measure) and tests/test_burst_measure.py | STATE_R6 |
| R7 CI time | trim_steps in one transient a sample; binary trim search | trim_steps bench; CI's wall time printed by .ci/run | STATE_R7 |
| R8 carry mismatch at slow_cold | units sized for sigma(step) <= 0.15 at slow_cold; 20 samples at three corners | row trim_step_mismatch (20 samples at typical, slow_cold, fast_hot) | STATE_R8 |
| R9 current budget | the budget adds to 87 uA | row supply_current at typical | STATE_R9 |
