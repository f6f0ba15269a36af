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
- **hbc_ctrl**: run = q0 | q15; en = NAND3(start_n, run_n, test_n), test through a latch open
  only at rest or in the ph2 window; the rest term is an RC timer (rhigh into MIM) on a and b
  both high.
- **hbc_bias**: weak-inversion beta-multiplier on kit rsil (I = n VT ln K / R), with start-up.
- **hbc_dac**: 5-bit binary NMOS trim units, base current and a VDD-proportional share, the
  ring's vbn and vbp.
- **hbc_ring**: starved NAND and six starved inverters; a = N0, b = N4 through equal tap buffers;
  a pull-down beside stage 0's starve device, on only while start is set, unstarves the
  burst's first edge, and stage 0's NAND stack (1u) lets that first fall through quickly.
- **hbc_phase**: ph1 = !a & b, ph2 = a & !b, two identical tapered drivers; cclk off a.
- **hbc_counter** (16 x **hbc_dff**, hand-written SPICE): Johnson counter, 32 states.
- **hbc_rclk**: rclk = q0 & test, the tester's clock (ring / 32).

Leaf cells are xschem schematics (`xschem/`); the levels above them (`spice/hbc_counter.spice`,
`spice/hbc_core.spice`, `spice/hawburstclock.spice`) are hand-written SPICE. Each schematic net
carries an estimated wire load of the kit's cap_cpara, by classes taken from the drawn core's
extraction (written in each cell). Benches are ngspice decks in `benches/`. `doc/` holds the
review table (`doc/design_review.rst`), the design failures met and the sign-off's cost
(`doc/failures.md`), and the runs at the crossings and under mismatch (`doc/crossings.md`).

## Results

Figures with the core (bias, DAC, ring) **extracted** from its layout (Magic, wiring
capacitance) and the other cells from their schematics (xschem netlists with estimated wire
loads), all from one run: `.ci/run` on a clean clone of commit 4152bbb with an empty HOME,
unless a cell says otherwise. CI's `signoff run` writes the full table in
`build/signoff/hawburstclock/spec/table.md`. Each cell is the least to the greatest value
printed at that corner.

| Row | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| burst_typical, burst_edges: rising edges a phase a strobe | 32 | 32 | 32 | 32 | met |
| burst_full_width | 0.9 to 1.1 | 0.983 to 1.051 | 0.992 to 1.054 | 0.985 to 1.007 | met |
| burst_after_stop | at most 0.1 | 8.9e-7 | 6.7e-7 | 7.0e-6 | met |
| burst_latency (ns) | at most 1.5 | 0.683 to 0.684 | 1.296 to 1.297 | 0.437 | met, with the 10% margin (1.35 ns) |
| latency parts (ns): start_n, en, a, ph1; strobe fall 10 to 90% | printed | 0.119, 0.165, 0.446, 0.684; 1.62 | 0.365, 0.436, 0.898, 1.297; 2.20 | 0.043, 0.074, 0.275, 0.437; 1.33 | printed only |
| phase1_duty (%) | 20 to 34 | 25.9 to 27.1 | 26.6 to 27.6 | 25.4 to 25.6 | met |
| phase_gap (ps) | at least 50 | 1418 | 1465 | 1454 | met |
| supply_current (uA, typical only) | at most 150 | 66.8 | | | met |
| trim_window (%) | at most 2 | 0.84 | 0.50 | 0.15 | met |
| trim_margin_low (%) | at least 5 | 22.4 | 31.4 | 15.0 | met |
| trim_margin_high (%) | at least 5 | 34.2 | 14.0 | 56.1 | met |
| drift (%), worst of 6 points | at most 20 | 11.18 | 13.75 | 6.43 | met |
| trim_step | 0.4 to 2 | 0.89 to 1.12 | 0.88 to 1.12 | 0.91 to 1.06 | met |
| trim_step_mismatch, 20 samples | 0.4 to 2 | 0.79 to 1.24 | 0.73 to 1.31 | 0.84 to 1.21 | met |
| bias_startup (us), ramps 0.1 / 100 us | at most 5 | 1.23 / 0 | 1.32 / 0 | 1.13 / 0 | met |
| bias_started (uA) | at least 1 | 3.44 | 2.75 | 4.30 | met |
| bias_final_match (%) (project row) | at most 2 | 1.1e-6 | 3.2e-6 | 1.0e-6 | met |
| burst_close_edges (project row) | 32 | 32 | 32 | 32 | met |
| burst_close_latency (ns) (project row) | at most 1.5 | 0.683 to 0.684 | 1.294 to 1.297 | 0.437 | met, with the 10% margin |
| burst_close_full_width (project row) | 0.9 to 1.1 | 0.983 to 1.052 | 0.989 to 1.054 | 0.985 to 1.008 | met |
| test_exit_whole_bursts (project row), six exits around the hold cycle, two runs of three | 0 | 0 (32, 32, 64 pulses a phase in each half) | 0 (the same) | 0 (the same) | met |
| test_exit_full_width (project row) | 0.9 to 1.1 | 0.993 to 1.002 | 0.991 to 1.003 | 0.987 to 1.002 | met |
| test_exit_after_stop (project row) | at most 0.1 | 2.2e-6 | 1.4e-6 | 8.4e-6 | met |
| rest_timer_margin (project row, R13): timer / longest a-and-b overlap at code 0 | at least 1.5 | 1.99 (3.97 / 2.00 ns) | 1.81 (4.49 / 2.48 ns) | 2.13 (3.98 / 1.87 ns) | met |
| crossings.toml: trim window / margins low, high (%) | 2 / 5 / 5 | ss, res bcs: 0.85 / 16.4 / 37.5; ff, res wcs: 0.77 / 33.5 / 24.4 | | | met (SIGNOFF PASS) |
| crossings.toml: rest_timer_margin | at least 1.5 | ss, res bcs: 2.49; ff, res wcs: 1.56 | | | met |
| make crossings (outside CI, a9d79d8): rest_timer_margin at six crossings; test_exit | at least 1.5; 0 | 1.25 at ff, 1.32 V, -40 C, 1.56 to 3.01 at the others; test_exit stopped (ngspice) at ss with res and cap bcs (a probe with a 0.25 ns largest step ran it through, every row met), met at the other five | | | missed at ff_cold_high; test_exit open at ss_res_bcs (pending; doc/crossings.md) |
| core.toml: core_trim_window (%), DRC, LVS | 2; 0 errors; match | 0.83 | 0.50 | 0.15 | met; DRC 0, LVS match, layout fault caught (SIGNOFF PASS) |
| low_supply_burst (stretch, 0.9 V, typical process and 27 C) | 32 | 32 (latency 1.58 ns, printed only) | | | met (stretch) |
| period_jitter (stretch, ps) | at most 10 | 14.8 (estimate from .noise: bias 12.8, stages 7.4; `signoff sim` at d8cd654: the CI run's bench ran no .noise under KLU, doc/failures.md) | | | missed (stretch) |
| model_*, tester_*, reset_unknowns, flow_* | | not built yet | | | pending |
| CI wall time (aim, not a row) | 30 min | 101 min 45 s on 8 cores, with `make crossings` and `make mismatch` running on the same cores (doc/failures.md); 96 min 36 s alone at c281436 | | | missed, pending (ci-time) |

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
The nets that reach only gates inside the core (code0 to code4, en, start) carry the kit's
dpantenna diode: one on each code track where it enters its DAC row, one each on en and start.
Every configuration lists hbc_core in place of its three leaves and simulates it from Magic's
extraction (`parasitics = "c"`); `signoff/core.toml` (kind analog) judges it alone: DRC in the
kit's KLayout deck, LVS by Magic and netgen, the trim row on the extracted core, and the kit's
antenna deck (`layout/antenna.py`, KLayout on one thread), whose violations are a project row.
`doc/hbc_core_layout.png` is made by `make layout-png` (`layout/plot_layout.py`, KLayout).

![hbc_core layout](doc/hbc_core_layout.png)

The drawn core is larger than it needs to be (about 144,000 um2 of bounding box, mostly
empty: 100 um resistor strips and 20 um long units in rows); a folded floorplan is open.

## The two commands

Needed on the machine: the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Python 3 with
pip, and **signoff**, the project's sign-off tool (`signoff help`). signoff's last line is its
verdict: only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failure is listed in
`signoff/pending`).

```
make burst    # sets up (pip packages, xschem netlists) and runs the main job: a burst at the
              # typical corner, its figures, and build/burst_typical.png (strobe, ph1, ph2)
make test     # the project's tests (measurement code, trim search, antenna report reading)
```

CI (`.ci/run`) installs what it uses, builds the netlists and the core's layout, runs
`make test`, and runs `signoff run` on each configuration in `signoff/` at once:
`whole_circuit.toml` (the project's close-strobe and tester-exit rows, whose long runs start
first), `hawburstclock.toml` (which includes the locked `hawburstclock.limits.toml`),
`core.toml` (the drawn core alone) and `crossings.toml` (the trim and the rest timer at the
process crossings). It prints `signoff/pending`, the CPU-minutes of the whole run and of each
configuration, the longest ngspice run's CPU time (sampled every 10 s), and its wall time.

Outside CI: `make crossings` runs the trim, startup, test_exit and burst benches at six
crossings of process, supply, temperature and passives (`sweeps/crossings.toml`) and the
bad-strobe bench (a runt, a bouncing fall and a slow ramp, one burst each) at the three corners
(`sweeps/bad_strobe.toml`), and
`make mismatch` the burst on 8 fixed-seed samples at slow_cold (`sweeps/mismatch.toml`); their
record at a9d79d8 with the core extracted, failures too, is in `doc/crossings.md`.

## Verification

- Rows: `signoff run` on the four configurations, from the figures that the benches print
  (schematic leaf cells with estimated wire loads, the core extracted). The measurement code
  (`benches/burst_measure.py`, the trim search) has its own tests in `tests/` (`make test`).
- Layout: `signoff run signoff/core.toml` runs the kit's KLayout DRC deck on hbc_core (zero
  errors) and Magic extraction with netgen LVS against the joined schematic (match). The kit's
  latch-up tie rule and wide-line spacing rules are in that deck, and its log shows them run:
  in the CI run of 4152bbb (clean clone), build/signoff/core/drc/front.log line 414 ("Executing
  rule LU.b") and back.log lines 354 to 379 (M1.e, M2.e, M3.e, M4.e, M5.e) and 415 to 428
  (TM1.a, TM1.b, TM2.a, TM2.b, TM2.bR). The project keeps no second DRC script. signoff checks
  no antennas: the kit's antenna deck runs on hbc_core as the core configuration's antenna
  bench (row core_antenna, at most 0).
- Planted faults, each a patch applied to a copy: `bias_resistor_half` (a bias resistor sized
  with half its squares, caught by trim_margin_low) and `dac_dump_switch_code` (a layout slip:
  the DAC's dump switches on the code lines, caught by LVS of hbc_core).
- Not verified here: the model, the tester logic and its flow (not built), the period jitter
  (an estimate from .noise), and the whole `make crossings` and `make mismatch` with the
  circuit of this release (doc/crossings.md says which runs were made).
