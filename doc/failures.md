# hawburstclock: design failures met, with cause and fix

Short notes, one a failure, in the order they were met. "Schematic" runs are xschem netlists with
estimated wire loads; no layout exists yet.

## hbc_phase (phase driver)

- **First driver too slow at slow_cold.** Cause: a 5-stage taper at fanout 3 with unskewed
  stages gave a(fall) to ph1(rise) of 431 ps (driver 292 ps against its 200 ps budget); the
  output stage ran at fanout 7. Fix: retapered to a 54 um output stage, each stage skewed toward
  the latency edge: 330 ps (decode 134 + driver 196), schematic, slow_cold.
- **Over-skewed NAND stretched the duty.** Cause: a 0.8 um NAND pull-up on the b input made
  b(fall) to ph1(fall) 195 ps slower than the rise: ph1 duty 31.7% at slow_cold. Fix: 1.2 um
  pull-up; the difference is about 100 ps and the duty 30.2%.
- **A shrunk "idle" device slowed the other phase.** Cause: the NAND pull-up on the inverted a
  input was cut to 0.3 um as it only holds a node in the ph1 path; its twin ends ph2, and
  b(rise) to ph2(fall) went from 560 to 867 ps at slow_cold. Fix: both 1.0 um; all four edges of
  both paths are checked, with a and b swapped, after any resize.
- **Bench slip (rclk).** Cause: test rose while q0 was high, so the q0-to-rclk measure took the
  wrong edge (-90 ns). Fix: test switches only in q0's low half; the measure counts from q0's
  fifth edge.

## hbc_bias, hbc_dac, hbc_ring (the core)

- **Weak-inversion copy in the DAC drifted.** Cause: a weak-inversion copy of the bias in the DAC
  drifted about 25% over temperature and supply, from DIBL between the diode (Vds = Vgs, about
  0.2 V) and the copy (0.6 V). Fix: nbias is a strong-inversion diode in hbc_bias, and the DAC
  units mirror it directly (the reference diode moved from hbc_dac to hbc_bias).
- **Wide starve device made f sublinear in current.** Cause: a 4 um starve PMOS stored charge on
  its drain node and dumped it into the output. Fix: narrow starve devices, 1.55u/0.5u (PMOS)
  and 0.77u/0.5u (NMOS).
- **Code steps kicked nbias.** Cause: drain switches alone injected unit channel charge into
  about 9 pF on nbias at every code step (tau about 1 us): step ratios from -8 to +12 at the
  carries. Fix: each unit is steered to vbp or to a dump diode, and the bias output is 4x
  stronger.
- **Too short a settle after a code step.** Cause: 10 ns left the 15-to-16 step at 0.72 and the
  next at 1.27. Fix: 16 ns settle in trim_steps.
- **The planned 30% supply share overshot.** Cause: at fixed current the ring is nearly flat with
  VDD at ss but slows with VDD at ff, so a 30% VDD-proportional share pushed the ss drift to
  -27%. Fix: about 15% share (Ivdd = vbp / 1 Mohm of rppd), balancing the two corners.
- **Start-up too slow.** Cause: at 0.55 uA the bias output could not charge the unit gates
  within the 5 us start-up budget. Fix: M5 copies M4 (2.2 uA); settling takes 1.0 us.
- **Pre-run too short at slow_cold.** Cause: trim_steps' code-0 pre-run found no 4 periods at
  1.08 V, -40 C. Fix: 80 ns.
- **Period jitter over the 10 ps stretch row (issue 6, item 6; one attempt).** Cause: the jitter
  bench's estimate at typical is 19.5 ps: 16.5 ps common to all stages from the noise of vbn and
  vbp (the DAC's small diodes, filtered only by the ring's two 5 um MIM caps) and 10.4 ps from
  the stages' own devices. Attempt: larger decoupling MIM on vbn and vbp, run by hand on the
  jitter deck that `signoff sim signoff/hawburstclock.toml jitter --corner typical` wrote
  (schematic, build/exp_jit): 15 um caps 14.6 ps (bias 10.2), 25 um caps 12.5 ps (bias 6.9; own
  10.4 unchanged). Not adopted: the stages' own part alone is over 10 ps, which only a larger
  ring (about 2.2 times the current and capacitance of every stage, and the DAC with it) would
  bring down; and 25 um caps make vbp about five times slower (28 kohm with about 1.2 pF), so
  trim_steps' 16 ns settle and the start-up time would grow. The row stays a stretch miss.
- **Drawn ring at half speed (issue 6, the drawn core).** Cause: the ring's nodes were sized for
  1 fF of estimated wire each; drawn (layout/hbc_core.tcl), they carry 3.4 to 6.1 fF of wiring
  (extracted, typical), most of it coupling between ring nodes running side by side and to the
  a and b lines, so the extracted ring ran at 60.9 MHz at code 0 and 110 MHz at code 31 (no code
  reached 160 MHz). A first drawing in the generic device rows carried 17 to 38 fF a node (about
  23 MHz); the ring was then drawn as a PMOS row over an NMOS row with gates met in Metal1 and
  drains in Metal2, which gave the figures above. On the joined schematic with a fixed load on each
  ring node (f0 / f31, MHz): 1 fF 116 / 212, 2 fF 92 / 168, 3.5 fF 70 / 128, 5 fF 57 / 104.
  Fix: starve devices twice as wide (PMOS 3.1u/0.5u, NMOS 1.54u/0.5u), so each stage carries twice
  the current at the same vbp and vbn: extracted, typical, trim bench 126.3 MHz at code 0 and
  216.4 MHz at code 31, code 11 at 160.85 MHz (`signoff sim signoff/hawburstclock.toml trim
  --corner typical`, after the change).
- **A code line beside nbias in the drawn DAC.** Cause: the layout script packs each row's
  channel tracks by where their spans start, which put code4's Metal3 track next to nbias's along
  every DAC row: 193 fF between them (extracted). A code step kicks nbias (about 10 pF, tau about
  1 us) and the unit currents with it, so trim_steps read step ratios from -1.6 to 10.3 at typical
  (the 15-to-16 step and the ten after it). Fix: nbias takes the track next to the row and VSS
  the next one as a shield; code4 to nbias is now 0.87 fF (`signoff extract signoff/core.toml`).
- **Code steps settle over about 100 ns in the drawn core.** Cause: with the core extracted, vbp
  carries about 310 fF of wiring more than estimated and the ring's starve gates twice the
  capacitance, and a code step that switches many bits kicks vbp and vbn through the switches
  and code lines: from code 15 to 16 the period rose 6% and came back over about 100 ns (typical,
  extracted, build/exp_settle). trim_steps' one transient with 16 ns after each step then read
  -0.36 and 2.24 at 15 to 16 and 16 to 17, 0.42 and 1.45 at 23 to 24. Fix (bench): each code from
  its own operating point, the ring enabled at 2 ns and 4 periods measured from its second rise:
  0.889 to 1.126 at typical, monotone (`signoff sim signoff/hawburstclock.toml trim_steps
  --corner typical --samples 0`, extracted). The code is static in use; the kick matters only to
  a bench that steps it.
- **rppd without EXTBlock in Magic's GDS.** Cause: Magic writes the rppd without the EXTBlock
  layer, so LVS found no resistor there. Fix: layout/extblock.py adds it to the GDS (Makefile).
- **dantenna stalls ngspice (R16).** Cause: the kit's dantenna model (700 ns transit time with
  its series resistance and breakdown terms) collapses the time step on any node that moves: one
  0.45 um diode behind 1 kohm on a 100 ps edge took over 500,000 rejected points in 1 ns, and
  trim_steps stuck at the enable's edge. Fix: dpantenna (p+ in its own NWell on VDD), which runs
  in the usual number of steps at every process and temperature tried.
- **NW.b between antenna diodes.** Cause: dpantenna cells placed 0.6 um apart, under the 0.62 um
  NWell spacing. Fix: 1 um.
- **Gmin stepping fails at odd codes with the diodes.** Seen: the operating point of the core
  with its antenna diodes fails gmin stepping at odd codes; source stepping then finds it (the
  same in the old and new trim_steps decks), and once, in core.toml's trim at slow_cold, ngspice
  fell back to its transient operating point (signoff notes it). The figures did not move
  (trim error 0.5905% against 0.588%). srcsteps and gminsteps of 20 did not help. In the
  clean-clone CI of b11fe17 one of trim_steps' 2016 operating points (slow_cold, sample 17, code
  1) failed source stepping too and came from ngspice's transient fallback, which signoff notes;
  that sample's ratios were 0.80 to 1.19, its steps from code 0 to 2 1.12 and 1.19. Open: nodesets
  on the bias nodes of the extracted netlist are the next thing to try.
- **ngspice control language.** A vector made with `let` after an analysis is not found once the
  next analysis makes a new plot: the search state lives in the const plot. `$&vec[i]` does not
  expand: copy the element to a scalar first. After `noise` the current plot is the integral:
  `setplot previous` reaches the spectrum.

## hbc_trigger, hbc_ctrl, hbc_dff, hbc_counter

- **Strobe-to-ph1 latency at slow_cold, 1.92 ns against 1.5 (issue 6, item 2).** Attempts, each
  at slow_cold (ss, 1.08 V, -40 C), schematic; "fixture" is a development deck of trigger, ctrl,
  core, phase and counter with the burst bench's strobe source, which matched the burst bench to
  the picosecond, at code 19 unless noted:
  1. A start pull-down beside ring stage 0's starve device (on only while start is set): 1.355 ns
     (burst bench). start still rose about 100 ps after en, so the first fall waited on it.
  2. The trigger's start inverter 0.3u/0.2u to 2u/0.5u: 1.260 (fixture, code 16). Taken.
  3. en's start_n pull-up in hbc_ctrl 1u to 2u: 1.239 (fixture). Taken.
  4. The phase block's cclk first-stage PMOS (and its dummy twin) 0.6u to 0.3u, a lighter tap a:
     1.236 with the two devices above at 3u, which slowed start_n; kept at 2u, the 0.3u kept.
  5. Harder driver skew (ph1 and ph2 drivers' last stage 12u, the one before 6u): 1.226, but ph1
     about 60 ps wider (duty +0.8%). Not taken. The decode NAND's P at 0.2u: 1.230, but ph2 70 ps
     wider. Not taken.
  6. The trigger's AOI22 start pull-down 1.6u to 2.4u: 1.222 (fixture and burst bench). Taken.
  Result (burst bench, schematic): 1.222 ns at slow_cold, 0.638 typical, 0.407 fast_hot; the
  burst_close rows the same. Two resizes tried on the way (the decode NANDs at 1.6u to 1.8u, and
  two fingers on the wide devices) stopped ngspice with 'timestep too small' on vdd at the
  strobe's fall in the old trap fixture, and were not judged.
- **Latency at slow_cold with the core extracted: 1.63 ns, then 1.49 (mended by attempt 7
  below).** The burst bench at slow_cold with the drawn core (signoff sim at 2ea0d37 with the
  latency resizing merged, old trap fixture) gives start_n 0.344, en 0.462, a 1.232 and ph1 1.632 ns after the strobe's
  half-supply crossing, against 0.355, 0.424, 0.858 and 1.222 on the schematic: en to a grew by
  0.34 ns. Cause, from the extraction: ring node N0 carries 6.1 fF of wiring (the most of the
  seven; sp0 3.1 fF), and line a 9.6 fF (4.2 fF of it beside b, 3.0 fF beside code0), where
  1 fF and 2 fF were estimated; N0's first fall goes through stage 0's two series 0.3u NMOS,
  which the start pull-down does not bypass. Candidates: stage 0's NAND stack wider (the starve
  device still sets its periodic delay), a and b drawn apart from each other and from the code
  lines, a shorter N0.
  7. Stage 0's NAND stack (MNB0, MNA0) wider, judged first on a latency deck (the burst
  bench's fixture and the CI run's extracted core at slow_cold, code 20 held, one strobe from
  power-up, 2.52 us; it gave 1.490 ns, as the CI run): 0.3u 1.490, 1u 1.289, 1.5u 1.268, 2u 1.262
  ns (the extracted netlist's widths edited). Taken at 1u (beyond it the gain is small and N6
  and en carry the extra gate). Drawn and extracted again (layout/hbc_core.tcl; DRC 0, LVS
  match, `signoff run signoff/core.toml` at a9d79d8): 1.297 ns on the same deck, with start_n
  0.365, en 0.436, a 0.899 ns. The mismatch sweep before it (705cc3c, stopped when this was
  found) had read 1.505 and 1.504 ns, over the 1.5 ns limit, in two of its first three samples
  at slow_cold: without the margin the row did not hold under mismatch.
- **Start inverter too small.** Cause: its 0.3u PMOS drove the ring's start pull-down, the hold
  devices and 3 fF of wire, so start rose after en and the ring's first fall waited. Fix: 2u/0.5u.

- **Flop too slow.** Cause: every transmission gate was gated by the buffered clock pair, so the
  slave opened two inverters after clk: 195 ps clk-to-q at typical. Fix: the slave gate and
  keepers take clk and its first inverse directly; only the master input uses the second pair.
- **The stop edge (q falling) slow.** Cause: the slave node rose through the n pass gate alone
  until the inverse clock fell, and a 94 ps clock edge stretched that wait (256 ps at
  slow_cold). Fix: a strong-n clock inverter and output inverter, wider master and slave paths:
  215 ps (183 ps with a 52 ps clock edge).
- **Trigger too slow on a 1 ns strobe edge.** Cause: at ss, 1.08 V, -40 C both input devices have
  about 50 mV of overdrive near VDD/2, so the input stage lagged about 170 ps whatever its load
  (290 ps in all). Fix: a 5.2/1.6 um input inverter tripping at 0.51 to 0.545 of VDD and a 1.6 um
  AOI pull-down: 248 ps.
- **Coupling onto the held start_n.** Cause: a bouncing strobe coupled through the wide AOI input
  onto start_n, 0.156 V at fast_hot. Fix: the hold branch widened from 0.3 to 0.6 um: 0.137 V,
  under a threshold.
- **Test latch with a second stable state.** Cause: with en in the latch's gate (the plan's
  "open at rest, en = 0"), test_n = 0 held with en = 1 and a = b = 1 is stable, init cannot
  clear it (hbc_ctrl has no init pin), and the operating point found it at slow_cold and
  fast_hot. Fix: the rest term is a timer on a and b both high for 4.0 to 4.6 ns (they are both
  high for at most 3 stage delays, about 1.9 ns, while the ring runs); the ph2-window term is
  unchanged.
- **Operating point of a closed loop.** Cause: trigger, control and counter around a ring made
  ngspice's operating-point search fail (gmin and source stepping, NaN on every node) in the
  block benches. Fix there: a 5 ns supply ramp with init high. The whole-circuit benches reach
  their operating point by source stepping (checked in each log: no transient fallback).

- **Rest timer short at ff, 1.32 V, -40 C (R17).** Cause: a PMOS current into a MOS gate is
  fastest exactly where the ring's a-and-b overlap does not shrink (fast devices, high supply,
  cold): rest_timer_margin 1.25 there, 1.12 with wcs passives. Fix: an RC of kit passives (a
  0.6u switch, rhigh w=0.5u l=70u, about 200 kohm, into 30 fF of MIM): margins 1.98 to 4.88 over
  the CI corners and four crossings (`signoff run signoff/crossings.toml` and `signoff sim ...
  rest_timer --corner fast_hot,slow_cold` at 4e25145). The longest timer is now 12.2 ns at
  slow_cold; it only delays a tester-mode entry made within 12 ns of a ring stop.
- **test_exit stop at ss, 1.2 V, 27 C with res and cap bcs (R17).** Cause: the timer node tm, on
  a MOS-gate capacitor, crossed rtn's threshold slowly while ngspice's step had grown to 0.67
  ns, and rtn, nb, g_n and g (0.5 fF each) switched within that one step, so Newton failed at
  every cut (a probe deck from power-up stopped at 2.68028 us, as the sweep did). Each of an
  18 fF MIM timer capacitor or 2 to 4 fF on those four nodes alone ran it through; the circuit
  now has both. Both halves ran through with every test_exit row met (`signoff sim
  sweeps/crossings.toml test_exit --corner ss_res_bcs` at 4e25145: 32, 32, 64 pulses a phase,
  widths 0.994 to 1.002).
- **Latency with re-estimated wire loads (R18, open).** Cause: the small cells' loads
  re-estimated from the core's extraction (0.5 fF on a diffusion-shared node, 2 fF to the next
  column, 4 fF across columns, 6 fF across the cell; 0.3 fF/um and 0.5 fF a terminal between
  blocks: a and b 10 fF, cclk 55 fF) moved the slow_cold latency from 1.297 to 1.564 ns (a
  one-strobe deck from power-up at code 20, core extracted). Attempts on that deck: input PMOS
  8u and its an inverter 2.4u, 1.483 ns (estimate); with the AOI start pull-down 3.6u and the
  decode's NAND stack, 1.451; with the input PMOS 10u and the en and start pull-ups 3u, 1.415;
  with the drivers skewed toward ph1's rise, 1.399; with en 4u, start 5u, the an inverter 3.2u
  and p1a 6.4u, 1.368 (burst bench, signoff sim at 00d89fa). The 10u input stage tripped at up
  to 0.587 of VDD and stopped ngspice on the slow ramp at fast_hot, so the input is 8u/2.4u:
  1.396 ns (burst bench at slow_cold, 4e25145; start_n 0.387, en 0.458, a 1.009 ns), inside the
  1.5 ns row and short of the 1.35 ns margin; `make mismatch` at b11fe17 gave 1.376 to 1.413 ns
  over its eight samples. The duty at slow_cold rose to 30.4 to 31.9% (limit 34) with the
  driver skew, and to 33.8% in one mismatch sample (open: a variant that restores ph1's fall path
  read 29.2% on the one-strobe deck against 30.6%, at 17 ps more latency).
- **Slow strobe ramp stopped ngspice at fast_hot.** Cause: with the input stage at 10u/1.6u or
  8u/1.6u (trip up to 0.587 of VDD) ngspice stopped at 3.394 us on vdd as the input's output
  began to rise on the 15 ns ramp. Fix: 8u/2.4u (trip 0.51 to 0.54 of VDD).

- **The counter's shared clock inverse slowed cclk (issue 12, fifth round).** The flops lost
  their own clock inverters, clear inverter and qb inverter to one set of drivers in hbc_counter
  (20 devices a flop in place of 28, 326 in the counter in place of 448). A first cut that also
  gave each flop 2 fF of clock wiring inside the cell on clk and clkb, and a 1.4u output NMOS,
  slowed cclk's rise at slow_cold from 217 to 287 ps, so q0 rose 63 ps later, the start
  pull-down stayed on longer and the first ph2-to-ph1 gap fell from 839 to 797 ps (burst bench,
  slow_cold, core extracted). Fix: the in-cell clock wiring stays in the spine's stubs, as the former estimate
  had it, the output NMOS is back at 0.9u and the clkb driver's PMOS is 4u. q0 then rises 518 ps
  after a (515 before) and the gap is 837 ps. Neither estimate counts about 2 fF of clock wiring
  a flop on each clock net inside the cell, which would slow cclk by about 50 ps at slow_cold
  (scratch counter deck at slow_cold, schematic cells). The plan's 200 ps clock-to-q at slow_cold is missed by
  the former flop and this one alike under the counter's real loads: q0 282 ps rising and 307
  ps falling (former 282 and 365), the inner flops 216 and 259 (pending dff-clk_to_q).

- **First ph1 pulse over 34% at ss with wcs passives, 1.08 V and 85 C (issue 20).** Cause: start,
  which unstarves ring stage 0's first fall, is cleared through the counter (a, cclk, q0, run),
  the start latch (k, start_n) and start's own 0.5u inverter, 2.7 ns after a's first rise there,
  while stage 0 begins its second fall 2.2 ns after it (N6 rises). That fall ran through the start
  pull-down too: first period 6.47 ns against 6.69 steady, first ph1 duty 34.017% at code 20
  (benches/burst_fine.sp at a 10 ps step, signoff sim on the circuit of 2d1c392, core extracted).
  The burst bench's own step (up to 1 ns at reltol 3e-4) read it 34.315%, so the row's bench
  restarts the burst from its settled state with a held step: 34.032, 34.017 and 34.024% at 20, 10
  and 5 ps, 0.007 points from 10 to 5 ps. slow_cold had the same late start (0.33 ns after N6
  rose) but a steady duty of 30.5%, which left room (32.09% first), and the crossings sweep ran
  1.08 V and 85 C with typical passives only. Attempts, on one-strobe burst decks of that run's
  netlists (the extracted core's netlist edited, at the burst bench's own step: 34.315% before) at
  that corner, with the latency at slow_cold (1.398 ns before):
  1. start = NOR(start_n, run) in the trigger: first duty 32.70%, start off 0.75 ns before N6
     rises, but latency +11 ps, as start now rises through two PMOS in series; with 6u over 20u
     or 30u and run's driver 2u or 3u, +6 to +7 ps. Not taken (over a tenth of latency-margin's
     48 ps).
  2. A run_n-gated NMOS below the start pull-down, run_n carrying the wire to the core: 33.22%,
     latency +16 ps; start still high at the second fall, the node between the two took sn0's
     charge. Not taken.
  3. The run_n device on sn0 (3u), the start device below it (1.5u), run_n's pull-down 1u:
     32.94%, latency -3 ps, but the stop edge's margin (en's fall before N6 rises) fell from 1.07
     to 0.76 ns, as run_n carried the core's wire. Not taken.
  4. The same on idle = !run, an inverter of its own in hbc_ctrl: 32.95%, latency -2 ps, stop
     margin 1.06 ns; the 3u drain on sn0 made the steady period 0.3 to 0.7% shorter.
  5. 2u over 2u: 32.88%, latency -2 ps (typical -2, fast_hot 0 ps), the steady period 0.2 to
     0.4% shorter. Taken, and drawn: the pair in two columns of stage 0's slot joined by a Metal1
     link, idle on a spine of its own with the kit's antenna diode (DRC 0, LVS match, antenna 0,
     `signoff run signoff/core.toml`).
  Result (signoff sim on the circuit of 11c4cdb, core extracted): first ph1 duty 32.914% at ss
  with wcs passives, 1.08 V and 85 C (10 ps step; first period 6.73 ns against 6.69), idle
  falling 1.01 ns before N6 rises there (1.15, 1.53 and 1.93 ns at slow_cold, typical and
  fast_hot); burst_latency 1.398 / 0.719 / 0.448 ns at slow_cold / typical / fast_hot (1.398 /
  0.721 / 0.448 before); phase1_duty up to 31.91 / 30.37 / 28.11% (32.09 / 30.15 / 27.97); the
  0.9 V burst's latency 1.674 ns (1.674). The first pulse is still about 4% wider than the
  steady ones, so at ss, 1.08 V and 85 C with typical passives (code 14) it reads 33.04% on the
  burst bench's step, now the highest of the crossings (doc/crossings.md).

## Whole-circuit benches

- **`reset` undid the supply and the held code.** Cause: the burst bench altered the supply
  before `reset` (needed by `alterparam`), and `reset` put every source back to its deck value:
  the trim ran at the corner's supply, and the bursts at code 0. Fix: every `alter` after the
  `reset`; benches/hold_code.inc sets the found code again after each reset.
- **Runs far too slow.** Cause: `tran 10p` caps ngspice's step at 10 ps for the whole run, and
  reltol 1e-4 doubled the steps: 3 minutes for 110 ns of the whole circuit. Fix: `tran 100p
  ... 0 1n` and reltol 1e-3 in the whole-circuit benches (benches/top_fixture.inc).
- **Gear stopped at the second strobe.** Cause: with gear integration the burst transient
  stopped with "timestep too small" on vdd at the second strobe, at reltol 1e-3 and 2e-4 alike,
  with or without the MIM decoupling. Fix: the trapezoidal rule in the whole-circuit benches,
  which ran the same case through.
- **No operating point at the cold corner.** Cause: at ss, 1.08 V, -40 C the operating point of
  the whole circuit did not converge (gmin stepping, source stepping and the transient fallback
  all failed; more steps and iterations did not help), so the burst transient had no start.
  Fix: the corner part of every whole-circuit bench starts from power-up (benches/power_up.inc):
  both supplies ramp from 0 V, init is held to 2 us, every node starts at zero (uic). The trim
  part (1.2 V, 27 C) still starts from its operating point.
- **A 100 ns power-up ramp stopped at the cold corner.** Cause: "timestep too small" on vdd at
  81 ns of the ramp (0.87 V), with trap, gear, reltol 1e-4 or a larger gmin alike. Fix: a 1 us
  ramp, which ran through.
- **The strobe stopped ngspice at slow_cold.** Cause: with trapezoidal integration, the MIM
  decoupling capacitor at the IP's supply pin (the kit's cap_cmim has a 55 mohm series resistor,
  an internal node with a time constant of femtoseconds) made vdd ring from step to step; every
  whole-circuit run with a strobe stopped with 'timestep too small' on vdd at the strobe's fall
  at ss, 1.08 V, -40 C (test_exit, with no strobe, ran through). Gear stopped at the third
  strobe instead. Fix: no decoupling capacitor on the bench's supply, which is the kit's wiring
  resistance (Rparasitic, 1.4 ohm): the slow_cold burst then ran through all three strobes.
- **Latency at slow_cold over its limit (open, first attempt).** Figure: 1.92 ns against 1.5 ns
  (schematic, burst bench, ss, 1.08 V, -40 C, strobe edges about 1.5 ns through rppd and MIM);
  1.33 ns at typical. The plan's budget (trigger 250 ps, en 100, first stage 500, decode 150,
  driver 200) is to be checked term by term at slow_cold in the next issue; kept as a pending row.

- **Trap integration stopped away from the CI corners (R15).** Cause: the fixture's own
  `.options reltol=1e-3 method=trap trtol=1` overrode the configuration's gear. Fix: the line is
  removed (gear, reltol 1e-4); the burst ran through at five of six crossings (schematic,
  doc/crossings.md).
- **The trim part's operating point failed at one crossing.** Cause: an operating point of the
  closed loop is not found everywhere. Fix: the trim part starts from power-up as the corner part
  does (about 1.4 min a trim transient against 40 s).
- **Stop at a strobe's fall (mismatch sample 1, slow_cold).** Cause: steps of 0.3 ns while the
  pin crossed the trigger's threshold. Fix: the strobe source holds 20 ps corners for 3 ns after
  each fall (benches/top_fixture.inc); the sample then ran through.
- **Stop at ss, 1.08 V, -40 C, then at ss with res and cap bcs (open).** Cause not found: burst
  and test_exit stop about 4 ns after the ring stops, where the rest timer flips, with the step
  grown to 0.5 to 1 ns. One probe with a largest step of 0.25 ns ran through (about 25% slower);
  not applied. In make crossings at a9d79d8 (KLU, core extracted) ss_cold ran through (burst and
  both test_exit halves), but test_exit half 1 at ss_res_bcs stopped the same way at 3.0717 us,
  about 5 ns after the ring stopped at its second exit (doc/crossings.md; pending
  crossings-rest_timer_stop). A breakpoint source in place of a smaller largest step (a PULSE of
  0.25 ns period) was tried once in a toy RC deck: 14 time points in the 5 ns after it started,
  where its corners alone would give 40, so it did not hold the step down there; not pursued.
  A probe with the largest step 0.25 ns in test_exit's second transient (both ss_res_bcs run
  decks copied) ran both halves through with every test_exit row met, about 18% longer a run;
  not applied, as no CI run has tried it (doc/crossings.md).

- **Unpadded strobe (R21).** With the 20 ps corners removed from the strobe source, the burst at
  slow_cold and the bad-strobe bench (runt, bounce, slow ramp at typical, slow_cold and
  fast_hot) ran through on the circuit with the R17 and R18 loads (4e25145). The review's stop,
  0.87 ns after the first fall at slow_cold, did not recur on a one-strobe deck of the old
  circuit either, so which change cured it is not shown.
- **bad_strobe bench slips.** `.param shape=3` read as 3 + 4.4e-16 and failed an exact compare
  (the deck rounds it); a window opening at half supply dropped the first pulse on the slow ramp,
  where the burst starts about 40 ps before the pin reaches half (it opens at the 90% fall).

## Model and tester logic (issue 13)

- **Current alone missed the core's frequency by 2.6% (model).** Cause: f = I / (14 QSTAGE)
  rose less than the starve current from code 0 to 31 (ratio 1.74 against 1.91 at typical), as
  part of each stage delay is not set by that current. Fix: a fixed share TFIXED_NS of the stage
  delay, fitted with QSTAGE_FC from codes 0 and 31: model_frequency 0.27% at typical.
- **Corner points ran out of their window at slow_cold (model bench).** Cause: the trim
  bench's window (from 12.2 ns, five rises) did not end within the transient at code 0 at 1.08 V
  and -40 C (94 MHz). Fix: the trim search runs as its own deck (benches/trim_core.sp) and the
  corner points take the first period from the operating point.
- **Model outputs stayed unknown.** Cause: with init held from time 0 no event ran the clear and
  arm logic, so ph1 and ph2 stayed x and strobes were ignored. Fix: that logic is evaluated
  once at time 0.
- **`gt` is an ngspice operator.** Cause: a loop variable named gt gave a parse error (PPerror)
  and no drift points, and the log held no line that the bench took for an error. Fix: the name
  changed; benches/model.py and benches/whole_circuit.py fail on PPerror.
- **Model drift over the grid (open, pending model-drift).** The supply and temperature terms,
  fitted at the four grid points that share the corner's supply or temperature, leave the far
  points 3.78% (typical), 6.11% (slow_cold) and 8.13% (fast_hot, 1.08 V, -40 C) off the core
  (`make model-records`, build/model-records/model_check.csv).
- **One route violation held the flow for most of its time.** Cause: the clk pin on Metal3 at
  the left edge kept a spacing violation against VDD through 12 detailed-route iterations (362
  CPU-s). Fix: pins on the top and bottom edges only (PLACE_PINS_ARGS): clean after 4
  iterations, the whole flow 124 CPU-s.
- **The flow took every core.** Cause: ORFS sets NUM_CORES to nproc, and global placement alone
  took 164 CPU-s for 357 instances on 8 threads (610 CPU-s for the flow). Fix: NUM_CORES = 1.
- **Asynchronous inputs left unconstrained.** Cause: set_max_delay alone left rclk and rst_n
  without an input delay, and rclk_meta/D was reported unconstrained. Fix: a zero input delay,
  `set_max_delay -ignore_clock_latency` and `set_false_path -hold` on both.
- **A window one reference cycle long is invisible to a one-count check.** The logic fault was
  first to be a window one cycle too long; it moves the count by at most a quarter (rclk is at
  most a quarter of the reference), which the tester bench's check within one count cannot see
  honestly. The planted slip is instead the count not cleared at the start of a window
  (tests/faults/logic_count_not_cleared.patch), caught with 10 of 15 checks failing.

## Sign-off run time (R7, the 30-minute aim)

- **CI far over its 30-minute aim.** Figure: a clean clone's `.ci/run` at commit c26233a took 53
  minutes on 8 cores (about 390 CPU-minutes: trim_steps 213 in 63 runs, burst 55, test_exit 49,
  burst_close 39, drift 32). Cause, measured on the schematic at typical: ngspice spends about
  90% of its time evaluating the kit's PSP devices, 1 ms a Newton iteration for the 214
  transistors of the core benches and 3.7 ms for the 750 of the whole circuit (the counter is
  448 of them); a running ring needs a step of about 35 to 50 ps. A 32-cycle burst of the whole
  circuit costs about 125 s, a 56 ns tester-mode trim transient with its operating point
  about 38 s, and trim_steps' 1.6 us transient about 200 s, of which the 16 ns settle
  after each code step is a third: vbp settles with a time constant of 6.6 ns (28 kohm against
  235 fF, AC impedance at typical), and the carries kick it through the 80 mV between vbp and
  the dump diode. Attempts, each on one bench at typical (ratios compared with runs that settle
  48 ns):
  1. trim_steps with 6 or 8 ns of settle: ratios off by 0.13 to 0.24 rms (0.16 with a narrower
     dump diode at 6 ns); not taken.
  2. trim_steps with the ring stopped while it settles (20 ns at rest, then 1.5 periods): no
     faster (the 50 ps step holds at rest too), 0.045 rms; not taken.
  3. A larger largest step (100 ps, 1 ns): fewer points, more Newton iterations, no faster, and
     0.1 rms at 1 ns; not taken.
  4. trim_steps at reltol 3e-3 (was 1e-3), the 50 ps step kept: 0.7 of the time, ratios 0.024 to
     0.044 rms from the settled runs (0.030 before); taken. 2 periods in place of 4: a further
     quarter, 0.06 to 0.07 rms; not taken.
  5. drift at reltol 1e-3 (was the configuration's 1e-4): 50 s against about 140 s a point
     (the latter with more runs beside it), the worst typical point 8.97% against 9.06%; taken.
  6. Whole circuit with trtol 2, 3 or 7 (trap, reltol 1e-3): at 3 and 7 the ring stopped
     after a few pulses or never ran (numerical); 2 saved 17% and moved the latency by 2%; gear
     at reltol 1e-4 took 1.6 times as long. The fixture keeps trtol 1.
  7. Newton iteration limit (itl4 20 to 100), KLU, a supply decoupling capacitor in the core
     fixture: no change in time.
  8. test_exit as one transient with six entries into tester mode (was six transients, each
     from power-up): five power-ups fewer a corner; taken.
  With 4, 5 and 8: `.ci/run` on a clean clone of 71a95c8 took 47 min 29 s (about 313
  CPU-minutes: trim_steps 170 in 63 runs of 161 s, burst 42, burst_close 39, test_exit 42,
  drift 15; the spec check 43 minutes, the planted fault 3, the crossings 2). signoff starts
  the runs in the order of the rows, so the project's whole-circuit rows (burst_close,
  test_exit: six runs of 12 to 14 minutes) start last and ran on 7 of the 8 cores for the last
  15 minutes. Even packed perfectly, 313 CPU-minutes are 39 minutes on 8 cores: the locked rows
  need 63 trim_steps runs and 10 whole-circuit runs at these costs. Open (pending row ci-time).

- **CI time with the drawn core and gear integration (issue 6).** The clean-clone `.ci/run` of
  c281436 took 96 min 36 s on 8 cores. Per run, from the run folders' times: trim_steps about 4 min
  (63 runs, about 250 CPU-minutes: the extracted core carries each DAC, bias and dummy unit as
  its own device, and each code now starts from its operating point), burst about 20 min
  (trim from power-up: about 1.4 min a trim transient against 40 s from an operating point;
  gear at reltol 1e-4 in place of trap at 1e-3), test_exit about 45 min (two transients, the
  second with six entries each 32.5 periods and more apart), drift 24 CPU-minutes in 18 runs;
  in all about 580 CPU-minutes, over 70 minutes on 8 cores even packed perfectly. The
  whole-circuit runs need `minutes` of 60 to 90 in signoff/hawburstclock.toml. Open (ci-time).

- **CI time, second round (issue 6).** Aim: under 30 minutes; the run of c281436 took 96 min 36
  s. What the time is: a whole-circuit transient costs about 1.3 s of CPU for each nanosecond
  that the ring runs (about 300 accepted steps a period at gear, reltol 1e-4; 30% of the steps
  rejected; about 5 ms a Newton iteration for the whole circuit's PSP devices) and about 15 ms
  a step where it idles (a power-up to 2.5 us: 2,800 steps, 37 s). Measured on the CI run's own
  decks at typical, one run alone on the machine. Attempts (commit 705cc3c):
  1. KLU in place of Sparse 1.3 (`klu` in the configurations' options): trim_steps 187 s
     against 223 s with the same ratios to the last digit; one trim transient 87 s against 99 s.
     Taken. (Earlier, on the schematic, it changed nothing: attempt 7 above.)
  2. trim_steps over 2 periods in place of 4 (each code still from its operating point): 141 s
     against 187 s, ratios within 0.0074 of the 4-period ones (0.003 rms; typical, extracted).
     Taken. The earlier 0.06 rms of attempt 4 came from the one-transient deck, where a code
     step had not settled.
  3. Burst bench with two strobes in place of three (each 32-cycle burst costs about 10,000
     steps, a third of the run): 15.8 minutes against about 21 at typical (beside three other
     runs); the supply current is now averaged over the first strobe period (66.72 uA against
     66.73 over the second). Taken.
  4. test_exit in two halves of three exits each (`at = {half = [1, 2]}`, two runs that go at
     once), the first transient leaving tester mode 100 ns after entering it so that the ring
     stops at the hold state instead of running on to 350 ns: 20.4 minutes a half at
     slow_cold against 39 for the whole; pulses 32, 32, 64 and 32, 32, 64 a phase (the same six
     results as before). Taken; about 10% more CPU in all (the first transient runs twice), but
     the longest run is half as long.
  5. Gear at reltol 1e-3 (largest step 10 ns): 'timestep too small' on vdd in the power-up of
     one trim transient at typical. Not taken.
  6. Largest step 10 ns in place of 1 ns where the circuit idles (reltol 1e-4): a power-up 22 s
     against 37 s; not taken: the steps grown to about 1 ns were where the ss_cold crossing
     stopped (above), and no crossing run has tried it.
  7. burst_close in one transient (a9d79d8): it pauses just before B's strobe (ngspice's stop
     and resume), reads A's last ph2 rise and moves the fourth strobe's corners there, in place
     of a separate single-strobe transient from power-up to find it. At slow_cold, on the circuit
     before the ring change of attempt 7 (latency), the figures
     are those of the two-transient bench (latency 1.488 to 1.490 ns, the drain strobe's 1.516
     against 1.51, widths 0.988 to 1.028). Taken.
  8. .ci/run starts the three configurations at once (core and crossings take a few minutes, the
     large one's last runs leave cores idle). Taken.
  Left: the locked rows alone are about 245 CPU-minutes (63 trim_steps runs of about 2.4
  minutes, four burst runs of about 16, drift 22, trim 9), the project's whole-circuit rows about
  180 more (burst_close three runs of about 20 minutes, test_exit six of about 20): over 50
  minutes on 8 cores even packed perfectly. The clean-clone `.ci/run` of 4152bbb (with 1 to 8,
  and the ring change of the latency's attempt 7) took 101 min 45 s, EXIT 0, but `make
  crossings` and `make mismatch` ran on the same 8 cores for most of it (they were meant to
  yield at nice 19; signoff's worker threads kept nice 0, so most of their runs did not): a
  trim_steps run took 202 s against 141 alone. What the run shows besides: signoff starts the
  runs in the order of the rows, the locked rows' 90 runs first, so the project's whole-circuit
  rows started at 38.6 minutes; with test_exit in halves there were 10 long runs for 8
  workers, and the last two test_exit halves waited for a slot (a second wave of about 20
  minutes). Attempt 4 therefore lengthened CI where it meant to shorten it; with 8 workers the
  long runs of the last wave must number 8 or fewer. Open (ci-time).

- **KLU stopped the jitter bench's noise analyses.** Cause: ngspice runs no .noise under KLU
  ('Noise simulation is not (yet) supported with option KLU'), and the deck went on and printed
  zeros; signoff read the stretch row period_jitter as not measured (CI run of 4152bbb). Fix:
  benches/jitter.sp sets `option sparse` for itself and stops when a noise analysis leaves no
  spectrum; 14.79 ps at typical, core extracted (`signoff sim signoff/hawburstclock.toml jitter
  --corner typical` after the fix).

- **Rest timer short at ff, 1.32 V, -40 C (open).** Figure: rest_timer_margin 1.25 against 1.5
  (timer 2.62 ns, overlap 2.10 ns; make crossings at a9d79d8, core extracted). Cause: the timer
  is a 0.15u/3u PMOS charging a 1u/1u MOS gate, fastest at ff, high supply and cold, while the
  overlap of a and b at code 0 hardly moves; signoff/crossings.toml holds only the two passive
  crossings, so CI did not see it. One probe, not applied: the PMOS 0.15u/4.2u (the sweep's
  deck with its netlist edited) gave 1.77 there, the timer 6.11 ns at ss_cold and 8.85 ns at
  ss_hot_low; the test latch's other benches (test_exit) not yet run with it. Pending
  rest_timer-ff_cold_high.

- **CI time, third round (issue 12).** The clean-clone CI of c8b138f took 73 min 16 s on 8 cores
  and about 455 CPU-minutes (each ngspice run's CPU sampled, design review R19). Changes, each
  measured on one bench (core extracted):
  1. trim_steps: one period of a from the enable's edge (its first fall to its second) in place of
     two periods from the second rise, a 35 ps largest step in place of 50 ps, each transient
     ending at its window (`option autostop`), the code-0 pre-run gone; every code still from
     its own operating point. 183 to 52 CPU-s at typical. The step ratios moved by up to 0.015
     (typical), 0.018 (slow_cold), 0.032 (fast_hot) and 0.008 (three samples at slow_cold)
     against the former deck, which was itself 0.018 to 0.027 off a run at a 25 ps step
     (reltol 1e-3, two periods); the new deck is within 0.010 / 0.008 / 0.015 of it. At a 12.5
     ps step the first period agrees with the later ones within 0.005, so the window is not
     short of settling. Tried: a 100 ps step with gear (0.05 off), trap at 100 ps (0.08) and
     50 ps (0.011), looser vntol and abstol. The operating point is now about a fifth of a run.
  2. trim and drift: the enable at 0.2 ns, transients ending at their window, reltol 1e-3 (as
     drift's search already had): trim 159 to 64 CPU-s (codes unchanged at the three corners and
     two crossings, frequencies within 0.1%, margins within 0.16 points), drift 72 to 56 (the
     same figure to the last digit), jitter 35 to 24.
  3. burst and burst_close find the code on the core (`benches/trim_core.sp`, the circuit and
     search of the trim bench, from operating points) and run the whole circuit at it
     (`benches/whole_circuit.py`, a command bench), in place of a tester-mode search on the whole
     circuit from power-up. The same code at typical (11), slow_cold (21), fast_hot (6),
     ss_res_bcs (9), ff_res_wcs (17) and ff_cold_high (12) as the former search.
  4. reltol 3e-4 for the whole-circuit transient from power-up (the core search at the trim
     bench's own settings): the burst deck cut to one strobe at typical took 185 CPU-s against
     300 at 1e-4, width ratios within 0.007, duty within 0.06 points, gap within 6 ps, latency
     within 1 ps. reltol 1e-3 (147 s) moved the width ratios by 0.024, chgtol 1e-13 (173 s) by
     0.014: not taken. burst, burst_close and test_exit ran through at slow_cold, ss_res_bcs and
     ff_cold_high with it.
  5. test_exit: its first transient is folded into the main one, which starts with its late exit
     and pauses just after the 32nd rise of a to read the period and d32 (predicted within 4 ps
     at typical).
  6. CI starts the project's whole-circuit rows first, in their own configuration
     (signoff/whole_circuit.toml), beside the locked rows' configuration.
  Per run at typical, before and after (CPU-minutes): burst 16.2 to 8.3, burst_close 20.0 to
  11.2, test_exit halves 20.1 and 20.0 to 11.3 and 11.0; at slow_cold 7.9, 11.4, 11.2 and 12.3,
  at ff_cold_high burst_close 11.9 and test_exit half 1 13.2. Figures at typical, before to
  after: every edge count, pulse count and code the same; widths within 0.01, duty within 0.1
  points, latency and its parts within 1 ps, gap within 15 ps, iavg 66.82 to 66.63 uA.
  Failures met on the way:
  - test_exit stopped ('timestep too small' on vdd) just before an entry's rise: ngspice takes no
    breakpoint at a PWL corner set by `alter` during a pause, so 1 ns idle steps jumped over the
    100 ps edge. Fix: a `stop when time > t` at each new corner.
  - `option reltol` given at a pause has no effect: options are read when `tran` starts.
  - ngspice's snsave and snload crash with the kit's OSDI models (a ring of five kit inverters),
    so a run cannot start from a saved state near the counter's hold cycle.
  - A signoff command bench takes no `post`: the measurement is chained inside the command.
  - The core search's code read back through a `.param` as 6 + 1e-15 and failed an exact
    compare at fast_hot: the deck rounds it.
  Left: a test_exit start near the hold cycle from initial conditions written by one run (not
  tried; snsave crashes), which would take test_exit from about 70 to about 30 CPU-minutes.

- **CI time, fourth round (issues 12 and 13).** The clean-clone `.ci/run` of 3061be5, with the
  model, the tester logic, its flow and both new faults, took 283.3 CPU-minutes and 43 min 20 s
  on 8 cores (whole_circuit 95.9, hawburstclock 166.6, core 6.1, crossings 14.3), though
  test_exit alone had come down by a third: the 18 runs that started at once on 8 cores cost
  more CPU each than beside few others (burst 8.5 to 11.5 CPU-minutes a run against 6.4 to 9.1
  at b11fe17, burst_close 14.2 to 15.3 against 11.7 to 12.4, trim_steps about 1.0 to 1.5 against
  1.0 alone). Changes, each measured on its own bench (core extracted):
  1. test_exit from one shared state (`benches/test_exit.py`): the deck `benches/test_exit.sp`
     powers up, enters tester mode and writes every node's voltage (binary raw file) about 3.5
     periods before the 32nd rise of a, then measures the period and d32; each of the six exits
     starts from that state (`benches/test_exit_restart.sp`, the state as .ic lines, the
     operating point holding the nodes and solving the devices' inner nodes) and its record is
     the shared part up to the state and its own part after it. Against the run that went on
     without the restart (typical, build/lead/ic), a's rises after the restart came 2.5 to 11 ps
     from the continuing run's over 11 periods (5.73 ns each). The six exits gave the former
     bench's pulses at the three corners (32 at -0.5, -0.3, -0.1 and +0.1 periods, 64 at +0.3
     and +0.5), widths 0.989 to 1.005 (former 0.989 to 1.004), after-stop the same to two
     digits. CPU a corner: 15.0 (typical), 16.9 (slow_cold) and 16.6 (fast_hot) CPU-minutes
     with two runs at once, against 22.3 and 23.5 for the former two halves alone; the shared
     part 4.2 to 4.6, an exit that stops at the hold cycle about 0.6, one that runs on to the
     next about 4.1 to 5.0. Taken; one run a corner, no halves.
  2. The trim search (`benches/trim_search.inc`) measures codes 0 and 31, then the code that
     interpolation between them gives and its upper neighbour, and moves the pair a code at a
     time until it brackets 160 MHz: on a ring whose frequency rises with the code this is the
     binary search's code, in 4 transients where that took 6, and the trim bench needs codes 0
     and 31 anyway. trim at the three corners and two crossings, drift at typical and fast_hot
     and the model bench at the three corners: every code and figure the same to the last digit
     printed; drift 47 s a run, the model bench's core search 36 to 46 s against 44 to 53.
     Taken, with a test of a curved span (tests/test_trim_search.py).
  3. rest_timer at reltol 1e-3 with a 50 ps largest step (the configuration's 1e-4 and 10 ps):
     the margin moved by at most 0.005 at the three corners and four crossings, in about a third
     of the time (32 s a run). Taken.
  4. .ci/run gives whole_circuit three eighths of the cores (its six runs, test_exit's first),
     hawburstclock the rest, core and crossings one each: about one run a core. Taken.
  5. The trim window from the first rise after the enable in place of 12.2 ns (trim, drift and
     the core search): 25% shorter transients, but frequencies moved by up to 0.09% (trim error
     0.60% against 0.52% at slow_cold). Not taken.
  6. trim_steps at a 70 ps step: the periods themselves move (against a 12 ps step, +8 ps at
     35 ps and +26 ps at 70 ps, varying by about 1 ps from code to code), and a cubic crossing
     in place of the linear one changed them by under 1 ps: the error is the integration's,
     not the crossing's. Not taken.
  Failures met on the way:
  - The state deck's first run stopped with 'no 32nd rise of a after the state was written':
    an ngspice `stop when` stays set after its pause, so the first (time > 2.6 us) paused the
    run again at every step after each resume. Fix: `delete all` after each pause, as the former
    deck had.
  - `make burst` wrote no plot: with `--at temp=27` signoff names the run folder
    typical_temp_27.0_vdd_1.2, not the name the Makefile gave. Fix: the plot reads whichever
    typical folder the run made, and fails unless there is exactly one.
- **CPU by bench (issues 12 and 13, open: ci-time).** The clean-clone `.ci/run` of 66dc40e (the
  changes above) took 235.7 CPU-minutes and 36 min 55 s on 8 cores, EXIT 0, every configuration
  SIGNOFF PASS: whole_circuit 88.3 CPU-minutes in 30.8 minutes, hawburstclock 140.2 in 36.6,
  core 2.8, crossings 4.0; the longest ngspice run 12.3 CPU-minutes. The command benches' CPU is
  from their own logs in that run (each deck's CPU, as printed); the plain decks print none, and
  their figures are from runs of one bench (`signoff sim`, a few runs at once, named).

  | bench | runs in CI | CPU-min a run | CPU-min in all | source |
  |---|---|---|---|---|
  | test_exit | 3 | 16.4 (16.1 to 16.7) | 49.2 | CI of 66dc40e; 86 at b11fe17 in six halves |
  | burst_close | 3 | 13.0 (12.5 to 13.2) | 38.9 | CI of 66dc40e |
  | burst (three corners, 0.9 V) | 4 | 9.1 (8.0 to 9.7) | 36.6 | CI of 66dc40e |
  | trim_steps | 63 | about 1.0 | about 60 | `signoff sim` at typical (21 runs), and one deck alone |
  | drift | 18 | 0.8 | about 14 | `signoff sim` at typical and fast_hot, six runs at once |
  | model, and its fault | 3 + 3 | 1.0 (0.9 to 1.1) | 6 | CI of 66dc40e |
  | flow | 1 | 2.1 | 2.1 | `signoff sim`, the flow alone |
  | tester, reset, the logic fault | 1 + 1 + 1 | under 0.1 | 0.1 | `signoff sim` |
  | rest_timer (main, crossings) | 3 + 4 | 0.5 | 3.7 | `signoff sim`, three and four at once |
  | trim (main, core, crossings), bias_resistor_half | 3 + 3 + 2 + 3 | about 0.7 | about 8 | CI of 66dc40e, sampled runs matched to run folders by their times |
  | startup, jitter | 6, 1 | 0.1 to 0.4 | about 1.5 | CI of b11fe17 |
  | all ngspice runs (sampled every 10 s) | 153 | | 219 | CI of 66dc40e |

  What is left over the budget (220 CPU-minutes, 30 minutes): the 0.9 V burst (the stretch row
  low_supply_burst) starts 25 minutes in, when signoff reaches its row near the end of the
  locked rows, and runs alone for its last 8 minutes, with the planted faults after it; and a
  whole-circuit burst still costs about 3 CPU-minutes, of which burst, burst_close and test_exit
  hold about 40. Open levers: the burst and burst_close share their power-up and first burst
  (the state technique of test_exit), and fewer runs than cores early on, which trades wall time
  for CPU.

- **CI time, fifth round (issues 12 and 13).** Aim: 220 CPU-minutes (200 before the model and
  logic benches) and 30 minutes on 8 cores; the clean-clone run of 66dc40e took 235.7 and
  36 min 55 s. Changes, each measured on its own bench (core extracted):
  1. The counter's flops share their clock inverse, clear inverse and the one qb that is used
     (hbc_counter's drivers; hbc_dff 20 devices in place of 28, the IP 701 MOS devices in place
     of 823). The whole-circuit figures stayed within the measurement's accuracy at the three
     corners (burst: latency the same to 0.01 ps, widths within 0.002, duty within 0.06 points,
     gap within 3 ps; test_exit at typical and burst_close at slow_cold met, burst_close's gap 829.6 against 822.3 ps), and the supply
     current fell by 3 uA (71.3 against 74.3 uA at typical). CPU, the former and the new
     circuit side by side: a one-strobe burst at slow_cold 308.5 against 272.2 s, at 0.9 V
     300.2 against 247.3 s, the two-strobe deck 584.6 against 504.0 s (about 3% more time
     points, 17,572 against 17,083). burst_close at slow_cold took 823 s alone against 693 s in
     the CI of 66dc40e, so that bench gained nothing measurable. Taken.
  2. test_exit: the exit at +0.5 periods runs from the shared state only to a check time two
     periods and six stage delays after the hold cycle's rise of a (between ph2's fall and
     ph1's rise), and goes on as the exit at +0.3 periods when every one of the state's 512
     nodes lies within 50 mV of that run's and the phases' rises up to then within 25 ps;
     otherwise it runs on from its own state. Full runs of both exits from the CI's state at
     typical and slow_cold put their nodes within 2 to 19 mV there (the trigger's floating stack
     nodes carry the 19 mV), their rises 2.2 and 6.1 ps apart, while integration alone moves the
     two rings up to 21 ps apart over the second cycle, and a latch that has not passed test's
     fall differs by 186 mV. Figures: pulses the same (32 and 64), widths within 0.0022, the
     exits before +0.3 the same to the last digit; CPU a corner 966 to 762 s (typical) and 984
     to 780 s (slow_cold), the exit at +0.5 309 to 50 s. Taken. In the CI run of b6169ae the
     two exits joined at all three corners: largest difference 7.2 mV (typical), 6.9 mV
     (slow_cold) and 23.2 mV (fast_hot, on a ring node), rises 1.4, 7.0 and 3.9 ps apart.
  3. The trim search (`benches/trim_search.inc`, `set trim_guess`): where codes 0 and 31 only
     place the pair (drift, trim_core), they are measured over their first period, and every
     transient ends at its last crossing; the pair is measured over the full window as before.
     The lower code of the pair is measured first and walks down while it lies above 160 MHz.
     The same code at typical, slow_cold, fast_hot, ss_res_bcs and ff_cold_high; frequencies
     within 0.007%; drift's worst 13.7392 to 13.7367%, its largest move 0.011 points. CPU:
     trim_core over those five corners 288 to 146 s, drift at typical and slow_cold (12 runs)
     899 to 507 s; the trim bench 4 transients in place of 5, its figures the same. Taken.
  4. The operating point of each code (trim_steps, about 0.15 s of a 2.2 s code): direct Newton,
     a larger iteration limit, source stepping, other gmin settings and nodesets on the bias
     nodes took as many iterations or more (spice3 gmin stepping with 9 steps: 6% fewer, 0.4% of
     a run). Not taken; trim_steps is unchanged.
  5. .ci/run with hawburstclock on every core and whole_circuit's six runs at once at nice 19
     (to fill the cores that hawburstclock leaves idle): the clean-clone run of f19fc40 (1 to 3)
     took 248.4 CPU-minutes and 34 min 57 s, EXIT 0, four SIGNOFF PASS. The niced runs waited
     about 19 minutes for cores and then ran past the rest, and with up to 16 runs on 8 cores
     every run cost more: test_exit's shared part 300 to 340 s against 255 to 272, burst_close
     800 to 838 s, the 0.9 V burst 550 s against 428, trim_steps 1.38 minutes a run against
     1.14 (wall). Not taken: .ci/run keeps no more runs than cores (hawburstclock five eighths,
     whole_circuit three eighths, core and crossings after whole_circuit on its cores).
  Failures met on the way (benches):
  - A chain of `stop when` on the measured node stopped at time 0 where the test's stand-in
    started at half supply. Fix: the stand-in starts high, and the search stops with an error
    when the node starts below half supply.
  - `delete all` also drops the deck's .save lists, so ngspice saved every node. Fix: the
    search saves its node again before each transient.
  - ngspice writes a vector's value into a tran line with six digits, so the +0.5 exit's run
    ended 0.1 ps before the check time and the state's time check failed. Fix: the run is given
    1 ns more and stopped at the check time by a ramp source's step.
- **CPU with the fine-step burst (issue 20, open: ci-time).** The clean-clone `.ci/run` of
  11c4cdb took 193.0 CPU-minutes and 30 min 6 s on 8 cores, EXIT 0, every configuration SIGNOFF
  PASS: hawburstclock 118.2 CPU-minutes in 29.6 minutes, whole_circuit 61.0 in 21.3, core 2.6,
  crossings 10.9 in 8.5 (two workers, once whole_circuit ends); the longest ngspice run 10.6
  CPU-minutes. The new bench, burst_fine, is one run of 6.5 CPU-minutes: the core's trim 22 s,
  the power-up to the state 32 s and the burst at a 10 ps step 338 s (643 s at 5 ps, run once
  outside CI). The same benches took less CPU a run than in the run of b6169ae (burst 7.2 to 7.6
  CPU-minutes against 7.7 to 9.1, burst_close 10.1 to 11.2 against 12.0 to 13.1, test_exit 9.4
  to 9.9 against 11.0 to 12.1), and make burst took 4 min 41 s and 3 min 54 s alone on the
  machine (5 min 37 s and 6 min 4 s at b6169ae), so this session's machine ran faster; the
  circuit gained one MOS device in the ring and an inverter in hbc_ctrl. Command benches from
  their own logs (each deck's CPU as printed):

  | bench | runs in CI | CPU-min a run | CPU-min in all | b6169ae, in all |
  |---|---|---|---|---|
  | burst_fine (new, crossings) | 1 | 6.5 | 6.5 | |
  | burst (three corners, 0.9 V) | 4 | 7.1 (6.1 to 7.6) | 28.3 | 34.9 |
  | burst_close | 3 | 10.7 (10.1 to 11.2) | 32.0 | 37.5 |
  | test_exit | 3 | 9.6 (9.4 to 9.9) | 28.9 | 35.2 |
- **CPU by bench (fifth round, open: ci-time).** The clean-clone `.ci/run` of b6169ae (1 to 4,
  with no more runs than cores: hawburstclock 5 workers, whole_circuit 3, then core and
  crossings on whole_circuit's cores) took 220.6 CPU-minutes and 36 min 6 s on 8 cores, EXIT 0,
  every configuration SIGNOFF PASS: hawburstclock 139.8 CPU-minutes in 35.6 minutes (its rows
  32.0 minutes, its faults 3.6), whole_circuit 72.9 in 25.3, core 3.0, crossings 4.4; the
  longest ngspice run 12.6 CPU-minutes, all ngspice runs (sampled every 10 s) 201.2. Command
  benches from their own logs (each deck's CPU as printed); plain decks from their run folders'
  times (one run a core, so wall time is close to CPU time).

  | bench | runs in CI | CPU-min a run | CPU-min in all | 66dc40e, in all | figures against 66dc40e |
  |---|---|---|---|---|---|
  | test_exit | 3 | 11.7 (11.0 to 12.1) | 35.2 | 49.2 | pulses the same; widths 0.988 to 1.007 (0.989 to 1.006) |
  | burst_close | 3 | 12.5 (12.0 to 13.1) | 37.5 | 38.9 | latency the same to 0.1 ps; widths up to 1.0507 (1.0503) |
  | burst (three corners, 0.9 V) | 4 | 8.7 (7.7 to 9.1) | 34.9 | 36.6 | latency within 0.01 ps; widths up to 1.0509 (1.0495); gap 837.0 ps (834.9); iavg 71.3 uA (74.3) |
  | trim_steps | 63 | 1.20 (run folders) | 75.8 | about 60 to 72 | the same ratios to the last digit printed |
  | drift | 18 | 0.68 (run folders) | 12.3 | about 14 to 18 | worst 13.737% (13.739) |
  | model | 3 | 0.66 | 2.0 | 3.1 | the same to the last digit printed |
  | trim, startup, flow, rest_timer, jitter | 3, 6, 1, 3, 1 | | 10.4 | about 10 | the same |
  | faults (hawburstclock) | 3 | | about 4.3 (3.6 minutes of wall time, each fault's runs one after another) | about 5 | all caught |
  | core.toml, crossings.toml | | | 7.4 | 6.8 | the same |

  What is left over the budget (220 CPU-minutes with the model and logic benches, 200 before
  them, and 30 minutes): the locked rows' queue in hawburstclock. Its runs before the 0.9 V
  burst (three bursts, trim, drift, 63 trim_steps runs, start-up, model, flow) are about 123
  CPU-minutes and end 24.6 minutes in on five workers; the 0.9 V burst (the stretch row
  low_supply_burst, near the end of the locked rows) then runs 7.8 minutes, and the faults,
  which signoff starts only after the rows, 3.6 more. whole_circuit ends 11 minutes earlier. A
  30-minute run needs that queue about 30 CPU-minutes shorter, most of it from trim_steps
  (1.2 CPU-minutes a run, 97% device evaluation at its 35 ps step); giving hawburstclock more
  workers takes them from whole_circuit, whose six runs of 11 to 13 minutes need three.

- **CPU by bench (issue 12, open: ci-time).** "Before" is the clean-clone CI of c8b138f (each
  ngspice run's CPU sampled, design review R19); "after" the clean-clone `.ci/run` of b11fe17,
  each ngspice run's CPU sampled every 10 s (a run's CPU is its largest sample, so up to 10 s
  low), with 21 workers of four configurations sharing 8 cores: the whole-circuit runs took
  about 15% more CPU there than alone (test_exit halves 14.1 to 14.5 against 11.0 to 12.3).

  | bench | runs | CPU-min a run, before | after | CPU-min in all, before | after | figures against before |
  |---|---|---|---|---|---|---|
  | trim_steps | 63 | 2.3 (up to 3.0) | 0.97 (0.63 to 1.38) | about 147 | 61.2 | ratios within 0.032 (item 1) |
  | test_exit | 6 | 19.4 | 14.3 (14.1 to 14.5) | 116 | 85.8 | pulses the same, widths within 0.01 |
  | burst (three corners, 0.9 V) | 4 | 14.9 | 8.3 (6.4 to 9.1) | 59 | 33.3 | codes the same, widths within 0.01, latency within 1 ps |
  | burst_close | 3 | 19.0 | 12.1 (11.7 to 12.4) | 57 | 36.1 | as burst |
  | drift | 18 | about 1.2 | 1.02 | about 22 | 18.3 | the same to the last digit |
  | trim (main, core, crossings) | 8 | about 3 | 1.17 | about 24 | 9.3 | codes the same, frequencies within 0.1% |
  | bias_resistor_half (fault) | 3 | about 3.5 | | about 10 | 2.6 | caught |
  | rest_timer (main, crossings) | 3 + 2, now 3 + 4 | 1.4 | 1.48 and 2.06 | about 7 | 12.6 | new timer (R17) |
  | startup, jitter | 6, 1 | 0.1, 0.4 | 0.19, 0.37 | about 1 | 1.5 | the same |
  | antenna (core.toml, KLayout) | 1 | | a few seconds (3 s at the review) | | | new (R16) |
  | bad_strobe (outside CI, make crossings) | 9 | | about 4.8 (signoff sim at 4e25145) | | about 43 | new (R21) |
  | all ngspice runs | | | | about 440 | 261.0 | |

  Whole `.ci/run`: 270.0 CPU-minutes (about 455 before), 39 min 58 s on 8 cores (73 min 16 s),
  the longest ngspice run 14.4 CPU-minutes; by configuration whole_circuit 123.1 CPU-minutes in
  32.3 minutes, hawburstclock 131.2 in 39.6, core 4.3, crossings 11.0. The run's last 8 minutes
  were the 0.9 V burst alone: signoff starts it with its stretch row, near the end of the locked
  rows. Still over the 200 CPU-minute budget and the 30-minute aim: test_exit (86) and
  burst_close (36) are the largest parts, each whole burst in them still about 3 CPU-minutes.
