# hawburstclock

A triggered burst clock generator for the column-parallel bit-serial processors of an
image-sensor readout chip, in IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 85 C). On each
falling edge of the row strobe it emits exactly 32 cycles of two non-overlapping phases at a
trimmed 160 MHz, then stops: a gated ring oscillator stopped by a Johnson counter, with no PLL
or DLL. Each phase drives 250 fF.

```
 strobe --[hbc_trigger]--start_n-->+                              +--> ph1 (250 fF)
 init ---> armed + start latch     |  en  +-----------+  a       | [hbc_phase] NAND decode,
            ^ cleared by run, init |----> | hbc_ring  |----+-----+  tapered drivers
            +-------run-------[hbc_ctrl]  | NAND + 6  |  b |     +--> ph2 (250 fF)
                   test ---> en = NAND3(  | starved   |----+     +-- cclk buffer --+
                   q0, q15 -> start_n,    +-----------+                           |
                             run_n, test_n)   ^ vbn, vbp   +-------------+        |
 code[4:0] -->[hbc_dac]<--nbias--[hbc_bias]   |            | hbc_counter |<-------+
                 +--- I = (Ibase + Ivdd) + code * Ilsb ----+ 16 x hbc_dff|<-- init
 test ----->[hbc_rclk]<-- q0 (ring / 32) --> rclk          +-------------+
```

- **hbc_trigger**: input stage near VDD/2, an armed set-reset latch (armed while the strobe is
  high and the IP idle), a start latch that the strobe's fall sets and run clears.
- **hbc_ctrl**: run = q0 | q15, idle = !run; en = NAND3(start_n, run_n, test_n), test through
  a latch open only at rest or in the ph2 window; the rest term is an RC timer (rhigh into MIM)
  on a and b both high.
- **hbc_bias**: weak-inversion beta-multiplier on kit rsil (I = n VT ln K / R), with start-up.
- **hbc_dac**: 5-bit binary NMOS trim units, base current and a VDD-proportional share, the
  ring's vbn and vbp.
- **hbc_ring**: starved NAND and six starved inverters; a = N0, b = N4 through equal tap buffers;
  a pull-down pair beside stage 0's starve device, on while start and idle are both high (from
  the strobe until the counter leaves its hold state), unstarves the burst's first edge alone,
  and stage 0's NAND stack (1u) lets that first fall through quickly.
- **hbc_phase**: ph1 = !a & b, ph2 = a & !b, two identical tapered drivers; cclk off a.
- **hbc_counter** (16 x **hbc_dff**, hand-written SPICE): Johnson counter, 32 states; one clock
  inverse and one clear inverse drive all 16 flops (hbc_dff: d, clk, clkb, clr, clrn, q).
- **hbc_rclk**: rclk = q0 & test, the tester's clock (ring / 32).

Leaf cells are xschem schematics (`xschem/`); the levels above them (`spice/hbc_counter.spice`,
`spice/hbc_core.spice`, `spice/hawburstclock.spice`) are hand-written SPICE. Each schematic net
carries an estimated wire load of the kit's cap_cpara, by classes taken from the drawn core's
extraction (written in each cell). Benches are ngspice decks in `benches/`. The real-number
model is `model/hawburstclock.sv` (`doc/model.md`), the tester logic that counts rclk for the
trim is `rtl/hbc_tester.sv` with its stock OpenROAD flow in `flow/`, and `xschem/hawburstclock.sym`
places the IP in a chip's schematic. The datasheet is `doc/datasheet.md`. `doc/` also holds the
review table (`doc/design_review.rst`), the design failures met and the sign-off's cost
(`doc/failures.md`), and the runs at the crossings and under mismatch (`doc/crossings.md`).

## Results

Figures with the core (bias, DAC, ring) **extracted** from its layout (Magic, wiring
capacitance) and the other cells from their schematics (xschem netlists with estimated wire
loads), all from one run: `.ci/run` on a clean clone of commit 11c4cdb with an empty HOME,
unless a cell says otherwise. CI's `signoff run` writes the full tables in
`build/signoff/NAME/spec/table.md`. Each cell is the least to the greatest value printed at that
corner.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| burst_typical, burst_edges: rising edges a phase a strobe | 32 | 32 | 32 | 32 | met |
| burst_full_width | 0.9 to 1.1 | 0.984 to 1.040 | 0.991 to 1.044 | 0.971 to 1.001 | met |
| burst_after_stop | at most 0.1 | 1.7e-6 | 3.3e-6 | 9.7e-6 | met |
| burst_latency (ns) | at most 1.5 | 0.719 | 1.398 | 0.448 | met; the 10% margin (1.35 ns) missed at slow_cold (pending latency-margin) |
| latency parts (ns): start_n, en, a, ph1; strobe fall 10 to 90% | printed | 0.127, 0.171, 0.512, 0.719; 1.67 | 0.382, 0.455, 1.014, 1.398; 2.27 | 0.046, 0.075, 0.319, 0.448; 1.38 | printed only |
| phase1_duty (%) | 20 to 34 | 29.2 to 30.4 | 30.8 to 31.9 | 27.9 to 28.1 | met |
| phase_gap (ps) | at least 50 | 1057 | 906 | 1225 to 1228 | met |
| supply_current (uA, typical only) | at most 150 | 71.5 | | | met |
| trim_window (%) | at most 2 | 0.56 | 0.43 | 0.01 | met |
| trim_margin_low (%) | at least 5 | 22.3 | 31.3 | 14.9 | met |
| trim_margin_high (%) | at least 5 | 35.0 | 14.7 | 56.6 | met |
| drift (%), worst of 6 points | at most 20 | 11.18 | 13.80 | 6.37 | met |
| trim_step | 0.4 to 2 | 0.89 to 1.12 | 0.89 to 1.12 | 0.93 to 1.05 | met |
| trim_step_mismatch, 20 samples | 0.4 to 2 | 0.77 to 1.25 | 0.69 to 1.31 | 0.82 to 1.19 | met |
| bias_startup (us), ramps 0.1 / 100 us | at most 5 | 1.23 / 0 | 1.32 / 0 | 1.13 / 0 | met |
| bias_started (uA) | at least 1 | 3.44 | 2.75 | 4.30 | met |
| bias_final_match (%) (project row) | at most 2 | 1.3e-6 | 2.8e-6 | 8.4e-7 | met |
| burst_close_edges (project row) | 32 | 32 | 32 | 32 | met |
| burst_close_latency (ns) (project row) | at most 1.5 | 0.717 to 0.719 | 1.395 to 1.398 | 0.447 to 0.448 | met (the strobe in the drain, late as designed: 1.03 / 1.40 / 1.08 ns, printed) |
| burst_close_full_width (project row) | 0.9 to 1.1 | 0.984 to 1.041 | 0.987 to 1.045 | 0.972 to 1.000 | met |
| test_exit_whole_bursts (project row), six exits around the hold cycle from one shared state (the +0.5 exit joins the +0.3 one once their states match) | 0 | 0 (32 pulses a phase at -0.5, -0.3, -0.1, +0.1 periods, 64 at +0.3, +0.5) | 0 (the same) | 0 (the same) | met |
| test_exit_full_width (project row) | 0.9 to 1.1 | 0.991 to 1.005 | 0.990 to 1.003 | 0.991 to 1.006 | met |
| test_exit_after_stop (project row) | at most 0.1 | 2.9e-6 | 3.4e-6 | 9.6e-6 | met |
| rest_timer_margin (project row): timer over the longest a-and-b overlap at code 0 | at least 1.5 | 3.28 | 4.90 | 1.99 | met |
| crossings.toml: trim window / margins low, high (%) | 2 / 5 / 5 | ss, res bcs: 0.54 / 16.2 / 38.1; ff, res wcs: 0.64 / 33.5 / 24.7 | | | met (SIGNOFF PASS) |
| crossings.toml: rest_timer_margin | at least 1.5 | ss, res bcs 2.83; ff, res wcs 3.50; ff, 1.32 V, -40 C 3.37; the same with wcs passives 4.02; ss, wcs passives, 1.08 V, 85 C 3.72 | | | met |
| crossings.toml: crossing_phase1_duty (%), ss, wcs passives, 1.08 V, 85 C, code 20, burst from its settled state at a 10 ps step | 20 to 34 | 31.9 to 32.9 (the first pulse 32.9) | | | met |
| core.toml: core_trim_window (%), DRC, LVS, core_antenna | 2; 0 errors; match; 0 | 0.56 | 0.42 | 0.01 | met; DRC 0, LVS match, antenna 0, layout fault caught (SIGNOFF PASS) |
| make mismatch (outside CI, b11fe17): burst at slow_cold, 8 samples | the burst rows | latency 1.376 to 1.413 ns, duty up to 33.8%, widths 0.989 to 1.061 | | | met (SIGNOFF PASS; doc/crossings.md) |
| low_supply_burst (stretch, 0.9 V, typical process and 27 C) | 32 | 32 (latency 1.67 ns, printed only) | | | met (stretch) |
| period_jitter (stretch, ps) | at most 10 | 14.6 (estimate from .noise: bias and stages) | | | missed (stretch) |
| model_frequency (%): model against the extracted core at codes 8, 16 and the trim code | at most 3 | 0.29 | 0.19 | 1.06 | met |
| model_burst: edges a phase a strobe in the model | 32 | 32 | 32 | 32 | met |
| tester_bench, tester_checks: failed checks, checks (Icarus, around the model) | 0; at least 10 | 0; 15 | | | met |
| reset_unknowns: unknown outputs after reset (Icarus) | 0 | 0 | | | met |
| flow_drc, flow_antenna, flow_setup, flow_hold: stock OpenROAD flow, slow and fast, 5% derate | 0; 0; at least 0 ns; at least 0 ns | 0; 0; 5.474 ns; 0.075 ns | | | met |
| CI: CPU-minutes, wall time on 8 cores, longest ngspice run (budget, not a row) | 220; 30 min; 15 min | 193.0 CPU-minutes, 30 min 6 s, 10.6 CPU-minutes | | | wall time 6 s over (pending ci-time); doc/failures.md |

The main job's plot, `doc/burst_typical.png` (typical, core extracted, the burst bench of the CI
run above, drawn by `benches/plot_burst.py`): the first burst, and its first cycles.

![burst at typical](doc/burst_typical.png)

## The drawn core

hbc_core (bias, trim DAC and ring) is drawn by a Magic Tcl script on the kit's device generators,
`layout/hbc_core.tcl`, with hbc_bias, hbc_dac and hbc_ring as sub-cells; `make netlists` builds
its GDS (`build/layout/hbc_core.gds`, never committed; `layout/extblock.py` adds the EXTBlock
layer that Magic leaves off the rppd) and its schematic for LVS, the three leaf netlists and
`spice/hbc_core.spice` joined without their estimated wire loads (`build/core/hbc_core.spice`).
Matching: the DAC's 31 code units and 24 base units in one 4 x 14 array, point-symmetric about
its centre, with a dummy at both ends of every row, each code unit with its switch pair beside
it; the bias pair (1:8) as 18 equal units interdigitated with end dummies, its rsil folded as
25 strips with a dummy strip at each end, the DAC's rppd as 20 strips; the seven ring stages in
equal slots of one row pair, every tap buffer alike in its slot; nbias on the track next to
each DAC row with a VSS track beside it as a shield; substrate ties along every device run.
The nets that reach only gates inside the core (code0 to code4, en, start, idle) carry the kit's
dpantenna diode: one on each code track where it enters its DAC row, one each on en, start and
idle.
Every configuration lists hbc_core in place of its three leaves and simulates it from Magic's
extraction (`parasitics = "c"`); `signoff/core.toml` (kind analog) judges it alone: DRC in the
kit's KLayout deck, LVS by Magic and netgen, the trim row on the extracted core, and the kit's
antenna deck (`layout/antenna.py`, KLayout on one thread), whose violations are a project row.
`doc/hbc_core_layout.png` is made by `make layout-png` (`layout/plot_layout.py`, KLayout).

![hbc_core layout](doc/hbc_core_layout.png)

The drawn core is larger than it needs to be (about 145,500 um2 of bounding box, mostly
empty: 100 um resistor strips and 20 um long units in rows); a folded floorplan is open.

## The two commands

Needed on the machine: the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Magic,
KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3
with pip, and **signoff**, the project's sign-off tool (`signoff help`). signoff's last line is its
verdict: only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failure is listed in
`signoff/pending`).

```
make burst    # sets up (pip packages, xschem netlists) and runs the main job: one trimmed
              # burst at the typical corner and 1.2 V, its figures, and build/burst_typical.png
              # (4 min 41 s and 3 min 54 s in two runs at 39a5bbc alone on the machine;
              # 5 min 37 s and 6 min 4 s at b6169ae in an earlier session)
make test     # the project's tests (measurement code, trim search, model fit, logic benches,
              # flow report reading, antenna report reading, the symbol's netlist)
```

CI (`.ci/run`) installs what it uses, builds the netlists and the core's layout, runs
`make test`, and runs `signoff run` on each configuration in `signoff/` at once:
`whole_circuit.toml` (the project's close-strobe and tester-exit rows, whose long runs start
first), `hawburstclock.toml` (which includes the locked `hawburstclock.limits.toml`),
`core.toml` (the drawn core alone) and `crossings.toml` (the trim and the rest timer at the
process crossings, and the burst's phase-1 duty at ss with wcs passives, 1.08 V and 85 C, run
from its settled state at a 10 ps step by `benches/burst_fine.sp`). It prints `signoff/pending`, the CPU-minutes of the whole run and of each
configuration, the longest ngspice run's CPU time (sampled every 10 s), and its wall time.

Outside CI: `make crossings` runs the trim, startup, test_exit and burst benches at six
crossings of process, supply, temperature and passives (`sweeps/crossings.toml`) and the
bad-strobe bench (a runt, a bouncing fall and a slow ramp, one burst each) at the three corners
(`sweeps/bad_strobe.toml`), and `make mismatch` the burst on 8 fixed-seed samples at slow_cold
(`sweeps/mismatch.toml`). `doc/crossings.md` holds their records, failures too: `make crossings`
whole at a9d79d8 (the circuit before the R17 and R18 repairs), its benches run one by one since,
and `make mismatch` at b11fe17. `make model-records` writes the model's frequency at all 32
codes and over the supply and temperature grid at each corner (`doc/model.md`), and `make
logic` runs the tester logic's benches and its flow alone.

## Verification

- Rows: `signoff run` on the four configurations, from the figures that the benches print
  (schematic leaf cells with estimated wire loads, the core extracted). The measurement code
  (`benches/burst_measure.py`, the trim search, the model fit, the saved state and restart of
  `benches/whole_circuit.py`, test_exit's stitched records, the logic bench's and the flow's
  report reading) has its own tests in `tests/` (`make test`).
- Model and logic: the model bench fits the model to the extracted core at each corner and runs
  it in Icarus (rows model_frequency, model_burst); the tester logic's self-checking bench runs
  around the model in Icarus, its reset test in Icarus on the RTL and on a Yosys netlist, and
  its stock OpenROAD flow routes it and times it at the slow and fast corners with a 5% derate
  (rows tester_*, reset_unknowns, flow_*).
- Layout: `signoff run signoff/core.toml` runs the kit's KLayout DRC deck on hbc_core (zero
  errors) and Magic extraction with netgen LVS against the joined schematic (match). The kit's
  latch-up tie rule and wide-line spacing rules are in that deck, and its log shows them run:
  in the CI run of 11c4cdb (clean clone), build/signoff/core/drc/front.log line 414 ("Executing
  rule LU.b") and back.log lines 354 to 379 (M1.e, M2.e, M3.e, M4.e, M5.e) and 415 to 428
  (TM1.a, TM1.b, TM2.a, TM2.b, TM2.bR). The project keeps no second DRC script. signoff checks
  no antennas: the kit's antenna deck runs on hbc_core as the core configuration's antenna
  bench (row core_antenna, at most 0).
- Planted faults, each a patch applied to a copy: `bias_resistor_half` (a bias resistor sized
  with half its squares, caught by trim_margin_low), `dac_top_bits_swapped` (the DAC's bits 3
  and 4 exchanged in schematic and layout alike, caught by model_frequency),
  `dac_dump_switch_code` (a layout slip: the DAC's dump switches on the code lines, caught by
  LVS of hbc_core) and `logic_count_not_cleared` (the tester logic's count not cleared at the
  start of a window, caught by tester_bench).
- Not verified here: the period jitter (an estimate from .noise), the model's drift records away
  from the fitted points (pending model-drift), the flow's LVS (the flow's `make lvs` fails as
  installed), and the whole `make crossings` and `make mismatch` with the circuit of this
  release (doc/crossings.md says which runs were made).
