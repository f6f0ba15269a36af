# Real-number model

`model/hawburstclock.sv` is a SystemVerilog simulation model of hawburstclock. It has the IP's
ports, with the trim code as one bus, and gives the burst's timing in ring stage delays with
real-valued delays. It is not synthesisable and compiles in Icarus Verilog (`iverilog -g2012`).

| port | direction | function |
|---|---|---|
| strobe | input | a falling edge starts a burst when the IP is armed |
| init | input | clears the counter and the trigger, stops the ring at once |
| test | input | tester mode: the ring runs free |
| code[4:0] | input | trim code, static during a burst |
| ph1, ph2 | output | the two phases |
| rclk | output | the ring over 32 (counter bit q0) while test is high, else low |

## Frequency

The ring's stage delay is set by one stage's starve current I and the charge QSTAGE that a stage
moves per transition, with a small fixed share TFIXED that the current does not set:

    I      = (IBASE_UA + code * ILSB_UA + IVDD_UA * VDD_V / VDD_FIT_V) * (1 + CURRENT_TC_PPM * 1e-6 * (TEMP_C - TEMP_FIT_C))
    QSTAGE = QSTAGE_FC * (VDD_V / VDD_FIT_V) ** CHARGE_VDD_EXP * (1 + CHARGE_TC_PPM * 1e-6 * (TEMP_C - TEMP_FIT_C))
    td     = QSTAGE / I + TFIXED_NS
    f      = 1 / (14 * td)

At the fit point and with TFIXED_NS = 0 this is f = (IBASE_UA + code * ILSB_UA + IVDD_UA) /
(14 * QSTAGE_FC). The defaults are the typical corner's fit in that form (code 11 at 158.9 MHz).

| parameter | unit | meaning | source |
|---|---|---|---|
| IBASE_UA | uA | code-independent ring current, less the supply share | core, code 0 |
| ILSB_UA | uA | ring current of one code step | core, codes 0 and 31 |
| IVDD_UA | uA | supply share of the current, VDD dI/dVDD | core, code 0 at the supply less and more 5% |
| QSTAGE_FC | fC | charge per stage transition | core, frequency at codes 0 and 31 |
| TFIXED_NS | ns | fixed share of a stage delay (default 0) | core, frequency at codes 0 and 31 |
| LATENCY_NS | ns | strobe fall to the first ph1 rise | burst bench, whole circuit |
| VDD_V, TEMP_C | V, C | supply and temperature of the run | given |
| VDD_FIT_V, TEMP_FIT_C | V, C | where the terms above were fitted | the corner |
| CURRENT_TC_PPM | ppm/K | temperature term of the current | core, trim code at three temperatures |
| CHARGE_VDD_EXP | | supply exponent of the charge | core, trim code at three supplies |
| CHARGE_TC_PPM | ppm/K | temperature term of the charge | core, trim code at three temperatures |

The current I is measured as the drain current of a copy of a ring stage's starve device
(3.1 um / 0.5 um) biased from the core's own vbp, with 0.6 V across it, at the operating point
with the ring at rest. Because I is measured, QSTAGE_FC and TFIXED_NS follow from the two fit
codes' frequencies exactly. TFIXED_NS came out at 0.06 ns (typical), 0.12 ns (slow_cold) and
-0.002 ns (fast_hot).

## Burst

Timing is counted in stage delays from ph1's rise. ph1 is high for 4 td, ph2 rises at 7 td and
falls at 11 td, and the period is 14 td. The Johnson counter (16 bits, q0 and q15 decoded to run)
clocks on ph2's rise, which is the rise of ring node a. Every accepted strobe gives exactly 32
rising edges on each phase.

The trigger is armed while strobe is high, init is low, run is low and no start is pending. A
falling strobe edge when armed sets start, and the first ph1 rise follows LATENCY_NS later. A
strobe during a burst is ignored. A strobe that is still high when run falls arms the trigger,
and if it falls while the ring drains, the burst starts at the later of LATENCY_NS after the
strobe and 7 td after the last ph2 rise. Strobes at least 260 ns apart therefore each start a
burst.

The counter and the trigger are unknown at power-up, so ph1 and ph2 are unknown until init is
asserted. Init clears the counter and the trigger, forces both phases low and stops the ring at
once. A burst cut by init is not counted.

In tester mode (test high) the ring runs free and rclk is counter bit q0 gated by test, one
rclk cycle for every 32 ring cycles. The test input is latched at rest and at each ph2 rise.
When test falls, the ring runs on until the counter reaches its hold state and then stops, so
the next strobe gives a full burst. Entering tester mode from rest raises ph1 LATENCY_NS after
test rises, which is later than the circuit, whose test path does not pass the trigger.

## Model bench

The command bench `model` (`benches/model.py`, row `model_frequency` at most 3% and row
`model_burst` exactly 32, at each corner) runs in three steps:

1. `benches/trim_core.sp` finds the trim code on the extracted core at 1.2 V and 27 C, exactly
   as the whole-circuit benches do.
2. `benches/model.sp` simulates the extracted core, loaded by the phase block and 250 fF per
   phase, at the corner's supply and temperature. Codes 0 and 31 are fitted, and codes 8, 16 and
   the trim code are compared. Each code gets one transient from the operating point, and the
   frequency is the ring's first period after the enable edge.
3. `benches/model_fit.py` fits the parameters, and `model/model_tb.sv` runs the model in Icarus
   with them: one burst at each code, strobes 260 ns apart with one inside a burst, a strobe in
   the drain, init during a burst, and tester mode followed by a burst.

The figures are `model.error_pct`, the worst |model f / core f - 1| over the compared codes, and
`model.edges`, the edge count farthest from 32 over both phases of every burst except the one
cut by init. The fitted parameters and the trim code are printed beside them and written to
`model_parameters.json` in the run folder.

| corner | trim code | error_pct | edges | IBASE_UA | ILSB_UA | IVDD_UA | QSTAGE_FC | TFIXED_NS | CPU |
|---|---|---|---|---|---|---|---|---|---|
| typical | 11 | 0.29 | 32 | 1.763 | 0.2220 | 5.834 | 3.878 | 0.0618 | 35 s |
| slow_cold | 20 | 0.19 | 32 | 0.517 | 0.1742 | 5.348 | 3.755 | 0.1181 | 36 s |
| fast_hot | 6 | 1.06 | 32 | 3.200 | 0.2806 | 6.483 | 5.099 | -0.0022 | 37 s |

The table is from the CI run of 11c4cdb (core extracted, hbc_phase schematic); CPU is the sum of
the ngspice decks that the bench printed there, of which the trim search took 23 to 25 s and the
model points 12 s. Against the CI run of b6169ae, QSTAGE_FC fell by 0.4 to 0.7% with ring stage
0's start pull-down pair (issue 20), TFIXED_NS moved by 0.0002 ns at most, and the other
parameters are the same to the last digit. The core's frequency is taken from the ring's first
period, which read 0.4 to 0.6% above the trim bench's later window at codes 0 and 31 at
fast_hot, so the model's frequencies carry that offset.

The fault `dac_top_bits_swapped` (`tests/faults/dac_top_bits_swapped.patch`) exchanges the DAC's
bits 3 and 4 in the schematic and the layout script alike. LVS still matches, codes 0 and 31
are unchanged, and codes 8 and 16 swap their frequencies, so `model_frequency` fails.

## Records

`make model-records` runs the model bench at each corner with `MODEL_DRIFT=1`, which adds the
trim code at the other eight points of the grid 1.08, 1.2 and 1.32 V by -40, 27 and 85 C and
fits the drift terms from the points on the corner's own supply and temperature. It then runs
the model with those parameters and writes, in `build/model-records/`:

| file | columns | content |
|---|---|---|
| model_codes.csv | corner,code,freq_mhz | every code at the corner's own supply and temperature |
| model_drift.csv | corner,vdd,temp,freq_mhz | the trim code over the grid |
| model_check.csv | corner,code,vdd,temp,model_mhz,core_mhz,error_pct | the grid against the core's own transients |

Each file's first line names the model, the runs its parameters came from and the commit.

The drift terms are fitted on the four points that share the corner's supply or temperature, so
the five other points of each grid check the form. In `make model-records` at 39a5bbc (the
circuit of 11c4cdb; the tree held document edits only; core extracted), whose figures are below, the model met the core within 2% on those four points at
every corner, but not at the grid's far corners, where the
core's supply sensitivity depends on temperature and the model's separate supply and
temperature terms cannot follow it.

| corner | CURRENT_TC_PPM | CHARGE_VDD_EXP | CHARGE_TC_PPM | worst error on the fit points | worst error elsewhere on the grid |
|---|---|---|---|---|---|
| typical | 209 | -0.052 | -219 | 1.61% (1.32 V, 27 C) | 3.80% (1.08 V, -40 C) |
| slow_cold | 349 | -0.892 | -476 | 0.63% (1.2 V, -40 C) | 6.05% (1.32 V, 85 C) |
| fast_hot | 195 | 0.637 | 185 | 1.95% (1.2 V, 85 C) | 8.15% (1.08 V, -40 C) |

The run at 66dc40e took 245 CPU-seconds (three bench runs, each with 8 more transients, and 30 model
runs); the one at 39a5bbc was not timed.
