# hawburstclock at the crossings and under mismatch (outside CI)

Each block's shortest bench run once at the crossings that the specification's ranges allow,
and the whole-circuit burst on fixed-seed mismatch samples (design review R15, issue 6 items 4
and 5). All figures are from the schematic (xschem leaf netlists with estimated wire loads),
ngspice 45, one thread a run, at most three runs at once.

- `make crossings` runs `signoff run sweeps/crossings.toml` (trim, startup, test_exit and burst
  at six crossings; table in build/crossings/spec/table.md).
- `make mismatch` runs `signoff run sweeps/mismatch.toml` (the burst on 8 samples at
  slow_cold; table in build/mismatch/spec/table.md).

Both live in sweeps/, not signoff/, because CI runs every configuration in signoff/. The
whole `make crossings` and `make mismatch` were not run in one go for this record (time): the
parts below were run one by one, with the same configuration, through `signoff sim`, and each
part names its command. A part not run says so.

**The circuit has changed since these runs.** They used main at 7d834de: leaf schematics with
estimated wire loads, the ring's first starve devices (1.55u and 0.77u), the latency path
before its resizing. Since then the core is drawn and every configuration, sweeps/ included,
simulates it extracted; the ring's starve devices are twice as wide (the drawn ring's wiring);
the trigger, ctrl and phase cells are resized for latency; trim_steps runs each code from its
operating point. None of the sweeps below has been re-run on that circuit; the core's trim at
the two passive crossings and the rest timer at all of CI's corners and crossings.toml's two
crossings were (next section).

## Since the drawn core (extracted)

- Trim at the passive crossings, core extracted, starve devices doubled (`signoff sim
  signoff/crossings.toml trim --corner ss_res_bcs` and `ff_res_wcs`, at 2ea0d37): ss_res_bcs
  code 8, 159.28 MHz (error 0.45%), f0 134.85 MHz (margin low 15.7%), f31 219.64 MHz (margin
  high 37.3%); ff_res_wcs code 16, 159.34 MHz (0.41%), f0 109.37 MHz (31.6%), f31 202.78 MHz
  (26.7%). Every trim row met.
- Rest timer (R13), schematic, CI's corners (`signoff sim signoff/hawburstclock.toml rest_timer
  --corner NAME`, at 4801ebc): margin 2.15 typical, 1.90 slow_cold, 2.12 fast_hot. With the core
  extracted at the crossings: in CI (crossings.toml, see the README's results).
- Burst at CI's slow_cold, core extracted, latency path resized, the old trap fixture (`signoff
  sim signoff/hawburstclock.toml burst --corner slow_cold`, at 2ea0d37 with the latency branch
  merged): 32 edges, widths 0.992 to 1.020, duty 26.6 to 27.0%, gap 1529 ps, latency 1.632 ns
  (missed, pending); the 0.9 V point 32 edges.

## Crossings

| name | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | typical |
| ff_hot_low | ff | 1.08 V | 85 C | typical |
| ss_hot_low | ss | 1.08 V | 85 C | typical |
| ff_cold_high | ff | 1.32 V | -40 C | typical |
| ss_res_bcs | ss | 1.2 V | 27 C | res and cap bcs |
| ff_res_wcs | ff | 1.2 V | 27 C | res and cap wcs |

## Results

Circuit: main at 7d834de (no change to xschem/ or spice/ on this branch). Benches: branch
h-benches, commits 437ddb8 (burst runs) and 520a6c8 to 1bf3063 (the rest; the burst bench and
its includes are the same in all of them). Wall times are per run, three runs at once beside
other work on the 8 cores.

### Burst (whole circuit): 3 strobes 1 us apart, trimmed in tester mode at 1.2 V and 27 C

`signoff sim sweeps/crossings.toml burst --corner ff_hot_low,ss_hot_low,ff_cold_high -j 3`
(437ddb8) and `... --corner ss_cold,ss_res_bcs,ff_res_wcs -j 3` (520a6c8). Each run about 17
minutes: the trim part (five transients from power-up) 7, the bursts 9.

| crossing | code | edges | width ratio | after stop | latency ns | duty % | gap ps | iavg uA | state |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 13 | 32 | 0.977 to 1.028 | 8.1e-6 | 0.676 | 29.7 to 30.9 | 1031 | 62.1 | every row met |
| ss_hot_low | 12 | 32 | 0.984 to 1.050 | 9.6e-7 | 1.200 | 29.9 to 31.3 | 1159 | 57.3 | every row met |
| ff_cold_high | 13 | 32 | 0.971 to 1.010 | 1.2e-6 | 0.445 | 29.3 to 30.3 | 1168 | 73.9 | every row met |
| ss_res_bcs | 5 | 32 | 0.978 to 1.051 | 7.6e-7 | 0.891 | 29.6 to 31.3 | 1152 | 62.4 | every row met |
| ff_res_wcs | 20 | 32 | 0.975 to 1.022 | 1.7e-6 | 0.558 | 29.6 to 30.7 | 1105 | 68.4 | every row met |
| ss_cold | 12 | (32, 32) | | | (1.312) | | | (57.0) | **stopped**: 'timestep too small' on vdd at 4.740 us |

ss_cold: the first two bursts were whole (read from the record up to the stop: 32 edges a
phase, latency 1.31 ns, widths 0.986 to 1.051); the run stopped 4 ns after the third burst's
last ph2 pulse fell, where the test latch's rest timer in hbc_ctrl flips (tm rising through
0.59 V, rtn falling; a debug run of the same deck with those nodes saved stopped at the same
time, build/h_benches/dbg_sscold). The step had grown to about 1 ns there, and Newton failed
at every cut down to 1e-21 s. One probe (build/h_benches/dbg_sscold_t025, the same deck with
code 12 held and the burst transient's largest step 0.25 ns in place of 1 ns) ran through to
4.8 us with all three bursts whole: 32 edges a phase, latency 1.306 to 1.309 ns, widths 0.985
to 1.051, nothing after the stops; 14 minutes against 11 to the stop. Not applied: the tran
lines are in benches/burst.sp and burst_close.sp (another helper's files), and one run is no
proof of a cause. **Open**: ss_cold burst, listed here and not made a CI row (a whole-circuit
run at a fourth corner would add about 17 minutes to CI, which is over its aim).

The trim parts ran from power-up at every crossing (no operating point); the codes agree with
the core trim bench at the same process and passives.

### Trim (core): 1.2 V and 27 C, binary search and the end codes

`signoff sim sweeps/crossings.toml trim startup --corner ss_cold,ff_hot_low,ss_hot_low,ff_cold_high,ss_res_bcs,ff_res_wcs -j 1`
(520a6c8; about 1.5 minutes a run). At the four supply and temperature crossings the bench
trims at 1.2 V and 27 C whatever the corner, so they give the process's own figures (typical
passives); signoff rejected those four runs as run ("the deck ran at 27 C") because the rows
had no `at = {vdd = 1.2, temp = 27}`; the rows now have it (1bf3063) and the figures below are
from the runs' logs.

| crossing | code | f at code MHz | error % | f0 MHz | margin low % | f31 MHz | margin high % |
|---|---|---|---|---|---|---|---|
| ss (ss_cold, ss_hot_low) | 12 | 159.26 | 0.46 | 123.5 | 22.8 | 209.9 | 31.2 |
| ff (ff_hot_low, ff_cold_high) | 13 | 159.67 | 0.21 | 112.7 | 29.5 | 221.4 | 38.4 |
| ss_res_bcs | 5 | 158.84 | 0.72 | 141.35 | 11.7 | 238.9 | 49.3 |
| ff_res_wcs | 20 | 159.85 | 0.10 | 97.39 | 39.1 | 192.89 | 20.6 |

Every trim row met (window 2%, margins 5%).

### Startup (bias and DAC from a supply ramp of 0.1 and 100 us)

Same command as the trim. Every row met at every crossing: settle 0.84 to 1.20 us after a
0.1 us ramp (limit 5 us; 0 after a 100 us ramp), bias 3.16 to 3.89 uA, final match within
4e-7 %.

| crossing | settle us (0.1 us ramp) | ibias uA |
|---|---|---|
| ss_cold | 0.883 | 3.159 |
| ff_hot_low | 1.059 | 3.514 |
| ss_hot_low | 1.198 | 3.234 |
| ff_cold_high | 0.842 | 3.751 |
| ss_res_bcs | 1.013 | 3.886 |
| ff_res_wcs | 1.014 | 3.164 |

### test_exit (whole circuit): leaving tester mode around the counter's hold cycle (R10)

Not run at the crossings (time: a run takes 36 minutes). Run at CI's slow_cold and fast_hot,
where the review's held-out R10 case stopped, with the same benches and rows
(build/h_benches/ci_corners.toml, a working copy of sweeps/crossings.toml with CI's corners;
`signoff sim build/h_benches/ci_corners.toml test_exit --corner slow_cold,fast_hot -j 2`,
520a6c8, 36 minutes a run):

| corner | period ns (code 16) | d32 ns | pulses a phase in the six runs | width ratio | after stop | gap ps | state |
|---|---|---|---|---|---|---|---|
| slow_cold | 7.692 | 245.06 | 32, 32, 32, 32, 64, 64 | 0.970 to 1.003 | 1.4e-6 | 1454 | every row met |
| fast_hot | 5.291 | 168.17 | 32, 32, 32, 32, 64, 64 | 0.957 to 1.013 | 8.5e-6 | 915 | every row met |

At the crossing ss_cold (`signoff sim sweeps/crossings.toml test_exit --corner ss_cold`,
1bf3063): period 6.815 ns, d32 217.2 ns; runs 0 to 2 ended, run 3 (exit at +0.1 period) gave
its 32 whole pulses a phase and then ngspice **stopped** ('timestep too small' on vdd at
4.1534 us), 3.7 ns after the ring stopped, with the step grown to 0.76 ns: the rest timer's
flip, as in the ss_cold burst. No figures (the post step needs six runs).

The exits at -0.5, -0.3, -0.1 and +0.1 periods from the 32nd rise of a stop the ring at that
hold state (32 pulses); at +0.3 and +0.5 the counter has left it and the ring runs on to the
next (64): the six points straddle the hold cycle, and every pulse is whole.

## Mismatch: the burst on fixed-seed samples at slow_cold

`signoff sim sweeps/mismatch.toml burst --samples 2 -j 2` (1bf3063, 17 minutes a run): two of
the eight samples; the other six were not run (time).

| sample | code | edges | width ratio | after stop | latency ns | duty % | gap ps | iavg uA | state |
|---|---|---|---|---|---|---|---|---|---|
| 1 (seed 1) | 14 | | | | | | | | **stopped**: 'timestep too small' on vdd at 2.50093 us, 0.93 ns after the first strobe's fall |
| 2 (seed 2) | 19 | 32 | 0.986 to 1.049 | 5.6e-7 | 1.330 to 1.331 | 30.1 to 31.6 | 1282 | 57.9 | every row met |

Sample 1: a debug run of the same deck (build/h_benches/dbg_mm1, code 14 held) stopped at the
same time, with the strobe at the IP's pin at 0.59 V, falling through the trigger's input
threshold (about 0.55 VDD) in steps of 0.3 ns: the input stage switched within one step. The
same deck with a dummy source whose corners keep the steps at 20 ps for 3.5 ns after the fall
(build/h_benches/dbg_mm1_brk) ran through the edge: start_n fell, en rose, and ph1 rose at
about 2.5025 us. Mend (benches/top_fixture.inc, committed in f22db12; the runs below used it before the commit): the strobe's source holds corners every 20 ps,
all at 0 V, for 3 ns after each fall, so the steps stay small where the trigger switches. With
it, the burst at CI's slow_cold ran through with every row met (`signoff sim
build/h_benches/ci_corners.toml burst --corner slow_cold`, 18 minutes: code 20, 32 edges,
widths 0.986 to 1.052, latency 1.348 to 1.349 ns, duty 29.5 to 30.9%, gap 1347 ps, 57.9 uA).
The rerun of samples 1 and 2 with it (`signoff sim sweeps/mismatch.toml burst --samples 2 -j 2`,
build/h_benches/mm_2_brk, 19 minutes a run) ran through with every row met: 32 edges in every
burst, widths 0.986 to 1.053, latency 1.328 to 1.375 ns, duty 28.6 to 31.6%, gaps 1283 to
1407 ps, 57.9 and 58.1 uA (codes 14 and 19). Sample 2's figures are as before the mend.
The runs at the six crossings above were made before it (1 ns corners, no breakpoints); they
were not rerun.

## Not run, and open

- Not run: test_exit at five of the six crossings (a run takes about 36 minutes; at ss_cold
  it stopped, above); mismatch samples 3 to 8; `make crossings` and `make mismatch` as whole commands (their
  parts were run one by one, as above).
- Open: at ss_cold the burst and test_exit stop where the test latch's rest timer flips, about
  4 ns after the ring stops, when the step has grown to 0.5 to 1 ns (cause located, probe
  above: the burst ran through with a largest step of 0.25 ns). The mend (that step in the
  whole-circuit transients, at about 25% more time) needs the tran lines of benches/burst.sp and
  burst_close.sp, another helper's files, and a run of test_exit to prove it. Not made a CI row.
- Cost: the whole-circuit runs are longer than under trap at reltol 1e-3: a burst run about 17
  minutes (the trim part from power-up 7 of them), test_exit about 36 minutes (it leaves tester
  mode around the hold cycle, so three of its six runs go on for 64 cycles). CI's configuration
  gives a bench 30 minutes unless it says `minutes`.
