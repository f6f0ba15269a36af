# hawburstclock at the crossings and under mismatch (outside CI)

Each block's shortest bench run once at the crossings that the specification's ranges allow,
and the whole-circuit burst on fixed-seed mismatch samples (design review R15, issue 6 items 4
and 5). ngspice 45, one thread a run.

- `make crossings` runs `signoff run sweeps/crossings.toml` (trim, startup, burst and test_exit
  at six crossings; table in build/crossings/spec/table.md).
- `make mismatch` runs `signoff run sweeps/mismatch.toml` (the burst on 8 samples at
  slow_cold; table in build/mismatch/spec/table.md).
- `SWEEP_JOBS=N` sets the runs at once (three unless set).

Both live in sweeps/, not signoff/, because CI runs every configuration in signoff/.

## The record (core extracted)

`make crossings SWEEP_JOBS=5` and `make mismatch SWEEP_JOBS=3`, both started at a9d79d8 (the
commit files say a9d79d8-dirty: README.md and doc/failures.md were being edited; no bench, cell
or configuration differed). hbc_core (bias, DAC, ring) from Magic's extraction of its layout
(wiring capacitance), the other cells from their schematics. The sweeps ran beside the
clean-clone CI run of 4152bbb, which has the same circuit and the same sweep benches.

What the whole commands did not finish, and how it was made up:
- The trim runs at five crossings and mismatch samples 1 to 3, which had started first, were
  set to the lowest CPU priority (nice 19) while CI ran; they got almost no CPU and signoff
  stopped them at their time limits (30 and 90 minutes). A fault of how the record was run,
  not of the benches: they were run again, alone, with the same commit's benches:
  `signoff sim sweeps/crossings.toml trim --corner ss_cold,ff_hot_low,ss_hot_low,ff_cold_high,ss_res_bcs -j 5`
  (build/crossings_trim) and `signoff sim sweeps/mismatch.toml burst --samples 3 -j 3`
  (build/mismatch_1to3; samples 1 to 3, the same fixed seeds). The trim at ff_res_wcs, which
  started later, ran in the sweep itself.
- **test_exit stopped at ss_res_bcs** in both halves: 'timestep too small' on vdd at 3.0717 us
  (half 1) and 2.6803 us (half 2), 5 to 7 ns after the ring stopped at an exit, where the test
  latch's rest timer flips: the stop that the old record met at ss_cold (below). Open (pending
  crossings-rest_timer_stop; a probe with a 0.25 ns largest step ran both through).
- **rest_timer_margin missed at ff_cold_high**: 1.25 against 1.5 (Rest timer, below; pending
  rest_timer-ff_cold_high).

## Crossings

| name | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | typical |
| ff_hot_low | ff | 1.08 V | 85 C | typical |
| ss_hot_low | ss | 1.08 V | 85 C | typical |
| ff_cold_high | ff | 1.32 V | -40 C | typical |
| ss_res_bcs | ss | 1.2 V | 27 C | res and cap bcs |
| ff_res_wcs | ff | 1.2 V | 27 C | res and cap wcs |

## Burst (whole circuit): trimmed in tester mode at 1.2 V and 27 C, two strobes 1 us apart

From the sweep (build/crossings/spec/burst). Latency parts: strobe (half supply at the pin) to
start_n, en, a, ph1; the strobe's fall at the pin (10 to 90%).

| crossing | code | edges | width ratio | after stop | latency ns (parts) | strobe fall ns | duty % | gap ps | iavg uA | state |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 15 | 32 | 0.992 to 1.052 | 7.2e-7 | 1.266 (0.345, 0.414, 0.874, 1.267) | 1.95 | 26.6 to 27.6 | 1464 | 58.9 | every row met |
| ff_hot_low | 12 | 32 | 0.981 to 1.038 | 7.9e-6 | 0.653 (0.083, 0.129, 0.415, 0.653) | 1.75 | 26.1 to 27.0 | 1316 | 64.0 | every row met |
| ss_hot_low | 15 | 32 | 0.994 to 1.051 | 9.7e-7 | 1.159 (0.244, 0.315, 0.775, 1.159) | 2.05 | 27.2 to 28.3 | 1371 | 59.2 | every row met |
| ff_cold_high | 12 | 32 | 0.988 to 1.024 | 1.3e-6 | 0.429 (0.057, 0.087, 0.273, 0.430) | 1.43 | 25.1 to 25.7 | 1458 | 76.0 | every row met |
| ss_res_bcs | 9 | 32 | 0.988 to 1.056 | 7.4e-7 | 0.870 (0.181, 0.235, 0.580, 0.870) | 1.50 | 26.4 to 27.6 | 1294 | 64.6 | every row met |
| ff_res_wcs | 17 | 32 | 0.985 to 1.034 | 1.8e-6 | 0.533 (0.070, 0.108, 0.337, 0.533) | 1.80 | 25.5 to 26.3 | 1421 | 70.3 | every row met |

The latency holds 1.35 ns (the limit less 10%) at every crossing; the slowest is ss_cold,
1.266 ns.

## Trim (core): 1.2 V and 27 C, binary search and the end codes

At the four supply and temperature crossings the bench trims at 1.2 V and 27 C whatever the
corner, so they give the process's own figures (typical passives). ff_res_wcs from the sweep,
the others from build/crossings_trim (above).

| crossing | code | f at code MHz | error % | f0 MHz | margin low % | f31 MHz | margin high % |
|---|---|---|---|---|---|---|---|
| ss (ss_cold, ss_hot_low) | 15 | 161.07 | 0.67 | 120.4 | 24.7 | 199.3 | 24.5 |
| ff (ff_hot_low, ff_cold_high) | 12 | 160.90 | 0.56 | 119.4 | 25.4 | 221.6 | 38.5 |
| ss_res_bcs | 9 | 161.36 | 0.85 | 133.7 | 16.4 | 219.9 | 37.5 |
| ff_res_wcs | 17 | 158.77 | 0.77 | 106.4 | 33.5 | 199.1 | 24.4 |

Every trim row met (window 2%, margins 5%).

## Startup (bias and DAC from a supply ramp of 0.1 and 100 us)

From the sweep. Every row met at every crossing: settle 1.02 to 1.47 us after a 0.1 us ramp
(limit 5 us; 0 after a 100 us ramp), final match within 1.7e-6 %.

| crossing | settle us (0.1 us ramp) | ibias uA |
|---|---|---|
| ss_cold | 1.231 | 3.120 |
| ff_hot_low | 1.281 | 3.471 |
| ss_hot_low | 1.470 | 3.195 |
| ff_cold_high | 1.017 | 3.705 |
| ss_res_bcs | 1.222 | 3.830 |
| ff_res_wcs | 1.230 | 3.130 |

## test_exit (whole circuit): leaving tester mode around the counter's hold cycle (R10)

These records are of the former bench, which ran the six exits in two transients from
power-up. Since issue 13 the bench (`benches/test_exit.py`) runs the part that every exit shares
once and starts each exit from its state (doc/failures.md, CI time, fourth round); at the
crossings it has run at ss_res_bcs only (the table of runs since the record, below). Since the
fifth round the exit at +0.5 periods runs only to a check time two periods after the hold cycle
and goes on as the exit at +0.3 periods where their states match there (every node within 50 mV,
the phases' rises within 25 ps), which has not run at a crossing yet.

From the sweep: two runs a crossing (half 1: exits at d32 - 0.5, - 0.1, + 0.3 periods; half 2:
- 0.3, + 0.1, + 0.5), code 16.

| crossing | period ns (code 16) | d32 ns | pulses a phase (half 1; half 2) | width ratio | after stop | gap ps | state |
|---|---|---|---|---|---|---|---|
| ss_cold | 7.089 | 224.8 | 32, 32, 64; 32, 32, 64 | 0.992 to 1.003 | 1.5e-6 | 1438 | every row met |
| ff_hot_low | 5.662 | 179.8 | 32, 32, 64; 32, 32, 64 | 0.992 to 1.002 | 9.4e-6 | 1217 | every row met |
| ss_hot_low | 6.574 | 208.6 | 32, 32, 64; 32, 32, 64 | 0.993 to 1.002 | 2.2e-6 | 1348 | every row met |
| ff_cold_high | 5.716 | 181.5 | 32, 32, 64; 32, 32, 64 | 0.990 to 1.002 | 2.1e-6 | 1336 | every row met |
| ss_res_bcs | 5.510 | 174.9 | stopped; stopped | | | | **stopped** in both halves: 'timestep too small' on vdd at 3.0717 us (half 1) and 2.6803 us (half 2), about 5 and 7 ns after the ring stopped at an exit (d32 - 0.1 and - 0.3 periods), where the rest timer flips |
| ff_res_wcs | 6.409 | 203.4 | 32, 32, 64; 32, 32, 64 | 0.991 to 1.003 | 2.8e-6 | 1466 | every row met |

ss_res_bcs, probed after the sweep: the two halves' run decks copied with the second
transient's largest step 0.25 ns in place of 1 ns (`ngspice -b run.sp`, alone, then
benches/burst_measure.py --tester --runs 3 on each record): both ran through, 32, 32 and 64
pulses a phase in each half, widths 0.994 to 1.003, after the stops 2.0e-6 of the supply at
most, gap 1128 ps: every test_exit row met, in about 26 minutes a half against about 22. Not
applied to the benches (no CI run with it; pending crossings-rest_timer_stop).

In each half the exits before the 32nd rise of a and the one just after it (+0.1) stop the ring
at that hold state (32 pulses); those at +0.3 and +0.5 periods come after the counter has left
it, and the ring runs to the next (64): the six points straddle the hold cycle, every pulse is
whole, and nothing follows a stop. `make crossings` ended SIGNOFF FAIL: the five trim
time-outs and the two ss_res_bcs stops gave no value, and rest_timer_margin missed at
ff_cold_high (below).

## Rest timer (R13)

From the sweep: the test latch's rest timer against the longest time a and b are both high
while the ring runs at code 0 (row rest_timer_margin, at least 1.5).

| crossing | overlap ns | timer ns | margin | state |
|---|---|---|---|---|
| ss_cold | 2.266 | 4.455 | 1.97 | met |
| ff_hot_low | 2.108 | 4.993 | 2.37 | met |
| ss_hot_low | 2.122 | 6.381 | 3.01 | met |
| ff_cold_high | 2.100 | 2.617 | **1.25** | **missed** |
| ss_res_bcs | 1.773 | 4.405 | 2.49 | met |
| ff_res_wcs | 2.383 | 3.711 | 1.56 | met |

At ff, 1.32 V, -40 C the timer (a 0.15u/3u PMOS charging a 1u/1u MOS gate) is fastest while
the overlap hardly changes: the timer still outlasts the overlap (1.25 times), but not with the
margin that R13 asks. CI's signoff/crossings.toml holds only the two passive crossings, where it
is met (2.49 and 1.56 in the CI run of 4152bbb). Open (pending rest_timer-ff_cold_high).

## Mismatch: the burst on 8 fixed-seed samples at slow_cold

Samples 4 to 8 from the sweep, 1 to 3 from build/mismatch_1to3 (above).

`make mismatch` itself ended SIGNOFF FAIL: its spec check read the three time-outs as runs
that gave no value (build/sweep log: "3 of 8 runs gave no value ... had not finished after 90
minutes"); the five samples that ran met every row.

| sample (seed) | code | edges | width ratio | after stop | latency ns (parts: start_n, en, a, ph1) | duty % | gap ps | iavg uA | state |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 13 | 32 | 0.992 to 1.050 | 5.3e-7 | 1.339 (0.376, 0.447, 0.926, 1.339) | 26.6 to 27.6 | 1309 | 59.9 | every row met |
| 2 | 21 | 32 | 0.991 to 1.051 | 7.3e-7 | 1.263 (0.357, 0.428, 0.871, 1.263) | 26.5 to 27.5 | 1408 | 59.7 | every row met |
| 3 | 23 | 32 | 0.991 to 1.055 | 6.3e-7 | 1.303 to 1.304 (0.357, 0.429, 0.898, 1.304) | 26.6 to 27.7 | 1463 | 60.0 | every row met |
| 4 | 17 | 32 | 0.990 to 1.049 | 6.3e-7 | 1.285 (0.369, 0.442, 0.894, 1.286) | 27.2 to 28.1 | 1297 | 59.1 | every row met |
| 5 | 23 | 32 | 0.992 to 1.054 | 7.1e-7 | 1.311 (0.378, 0.450, 0.909, 1.311) | 26.9 to 27.9 | 1476 | 59.6 | every row met |
| 6 | 25 | 32 | 0.993 to 1.062 | 7.5e-7 | 1.287 to 1.288 (0.355, 0.429, 0.884, 1.288) | 25.3 to 26.4 | 1600 | 60.0 | every row met |
| 7 | 20 | 32 | 0.992 to 1.054 | 7.1e-7 | 1.289 (0.368, 0.441, 0.897, 1.290) | 27.0 to 28.1 | 1436 | 59.6 | every row met |
| 8 | 20 | 32 | 0.991 to 1.053 | 6.1e-7 | 1.312 (0.368, 0.439, 0.915, 1.312) | 26.8 to 27.8 | 1501 | 59.8 | every row met |

Latency 1.263 to 1.339 ns over the eight samples (1.297 ns nominal in CI): within the 1.5 ns
limit and within 1.35 ns. The widest first or last pulse is 1.062 of the median (sample 6).

## Mismatch at b11fe17 (R18)

`make mismatch SWEEP_JOBS=4` on the circuit with the re-estimated wire loads (R18), the R17
timer and the unpadded strobe (commit b11fe17; the run started on the same files before the
commit was amended, so its commit file says 4b634a8-dirty). Each sample searches its own code in
tester mode on the whole circuit, then bursts at slow_cold. SIGNOFF PASS, every row met.

| sample | code | latency (ns) | width ratio | duty (%) |
|---|---|---|---|---|
| 1 | 19 | 1.410 | 0.991 to 1.050 | 29.7 to 31.5 |
| 2 | 23 | 1.383 | 0.993 to 1.061 | 29.3 to 31.5 |
| 3 | 17 | 1.376 | 0.993 to 1.039 | 30.4 to 32.1 |
| 4 | 20 | 1.405 | 0.989 to 1.044 | 30.4 to 32.0 |
| 5 | 19 | 1.394 | 0.991 to 1.049 | 30.0 to 31.8 |
| 6 | 13 | 1.383 | 0.995 to 1.045 | 31.8 to 33.8 |
| 7 | 29 | 1.413 | 0.990 to 1.044 | 30.4 to 31.7 |
| 8 | 22 | 1.402 | 0.992 to 1.040 | 30.4 to 31.7 |

The latency holds its 1.5 ns row in every sample and misses the 1.35 ns margin in all eight
(pending latency-margin). The duty reaches 33.8% in sample 6, against a 34% limit: the driver
skew of the R18 attempts took most of the duty's margin at slow_cold. The phase gap is 596 ps at
least, after-stop 3.3e-6 of the supply at most.

## Runs since the record (issue 12)

These are single runs by `signoff sim` of the sweeps' own benches, not the whole make targets,
each on the branch named (core extracted, other cells schematic). The circuit changed after the
record: the small cells' wire loads (R18), the rest timer (R17) and the unpadded strobe (R21).

| run | circuit and bench | result |
|---|---|---|
| `signoff sim sweeps/crossings.toml test_exit --corner ss_res_bcs` | 4e25145: R17 timer, R18 loads, the former test_exit bench | both halves ran through: 32, 32, 64 pulses a phase in each, widths 0.994 to 1.002, after the stops 1.8e-6 of the supply at most (the stop of the record is gone) |
| `signoff sim sweeps/crossings.toml test_exit --corner ss_res_bcs` (both halves) | 9577e78: circuit of the record, test_exit folded into one transient at reltol 3e-4 | ran through: 64, 32, 32 pulses in each half, widths 0.993 to 1.009 |
| `signoff run signoff/crossings.toml` | 4e25145 | rest_timer_margin 2.81 (ss_res_bcs), 3.48 (ff_res_wcs), 3.37 (ff_cold_high), 4.02 (ff_cold_high with wcs passives); trim window 0.69 and 0.76% |
| `signoff sim sweeps/bad_strobe.toml bad_strobe --corner typical,slow_cold,fast_hot` | 4e25145: runt, bouncing fall, slow ramp (15 ns), one run each | every shape gave one whole burst at every corner: 32 edges a phase, widths 0.977 to 1.050, after the stop 9.4e-6 of the supply at most, no stop |
| burst and burst_close at ff_cold_high | 7cada08: circuit of the record, the benches trimmed on the core | ran through, latency 0.430 ns, gap 1447 ps |
| `signoff sim sweeps/crossings.toml test_exit --corner ss_res_bcs` | 66dc40e: the bench from one shared state (issue 13) | ran through: 32 pulses a phase at the exits -0.5, -0.3, -0.1 and +0.1 periods, 64 at +0.3 and +0.5, widths 0.995 to 1.003, after the stops 1.8e-6 of the supply at most; 17.1 CPU-minutes |

## The first ph1 pulse at ss, 1.08 V, 85 C (issue 20)

Single runs by `signoff sim` (core extracted, other cells schematic). 2d1c392 is the circuit
before the start pull-down was gated by idle, 11c4cdb the circuit with it. `burst_fine` is the
burst from its settled state at a held step (signoff/crossings.toml, corner ss_hot_low_wcs: ss
with wcs passives, 1.08 V, 85 C, code 20); the sweep's burst bench runs at its own step, which
reads the first pulse's duty about 0.3 points high.

| run | circuit and bench | result |
|---|---|---|
| `signoff sim signoff/crossings.toml burst_fine --corner ss_hot_low_wcs -D burst_tmax=20p` (and 10p, 5p) | 2d1c392 | first ph1 duty 34.032 / 34.017 / 34.024% at 20 / 10 / 5 ps, first period 6.465 ns against 6.69 steady, latency 1.277 / 1.274 / 1.272 ns |
| the same at 10 ps and 5 ps | 11c4cdb | first ph1 duty 32.914 / 32.923%, first period 6.727 ns against 6.69, latency 1.272 / 1.270 ns, gap 795 ps |
| `signoff sim sweeps/crossings.toml burst -j 6` | 11c4cdb, two strobes | every row met at the six crossings: duty up to 33.04% (ss_hot_low, typical passives, code 14; 33.77% on 2d1c392's netlists, one strobe), latency 0.450 to 1.352 ns (ss_cold), widths 0.973 to 1.046, gaps 795 ps or more |
| burst_fine on 4 fixed-seed mismatch samples at ss_hot_low_wcs (a scratch configuration with `samples = 4`) | 11c4cdb | first ph1 duty 33.02, 33.79, 33.16 and 33.40% (codes 21, 22, 19, 21), latency 1.252 to 1.287 ns |

The first pulse is still about 4% wider than the steady ones (the unstarved first fall of a),
and mismatch raises the steady duty too, so one of the four samples comes within 0.21 points of
the limit. Issue 20 reports 34.16 and 34.07% on two samples before the fix, at a 50 ps
step.

## Earlier runs

- **705cc3c** (before ring stage 0's NAND stack was widened), the same two commands, stopped when
  the latency was mended: the burst at five crossings (every row met; latency 1.459 ns at
  ss_cold, 1.344 at ss_hot_low) and mismatch samples 1 to 3 at slow_cold, which read 1.505,
  1.438 and 1.504 ns: two of three over the 1.5 ns limit. That led to the mend (doc/failures.md,
  latency attempt 7).
- **7d834de** (schematic, before the core was drawn): the parts run one by one through `signoff
  sim` (trim and startup at six crossings, the burst at six, test_exit at slow_cold and fast_hot,
  two mismatch samples). Two stops were found there. At a strobe's fall (mismatch sample 1): the
  trigger's input stage switched within one 0.3 ns step; mended by the strobe source's 20 ps
  corners for 3 ns after each fall (benches/top_fixture.inc). At ss_cold: burst and test_exit
  stopped about 4 ns after the ring stopped, where the rest timer flips, with the step grown to
  0.5 to 1 ns and Newton failing at every cut down to 1e-21 s; a probe with a largest step of
  0.25 ns ran the burst through. In this record ss_cold ran through (burst and both test_exit
  halves: ten ring stops with the rest timer's flip after each), but the same stop came at
  ss_res_bcs (above): not mended; a probe with a 0.25 ns largest step ran it through there.
