# hawburstclock datasheet

hawburstclock is a triggered burst clock generator for the column-parallel bit-serial
processors of an image-sensor readout chip, in IHP SG13G2 with sg13_lv devices. Each falling
edge of the row strobe starts exactly 32 cycles of two non-overlapping phases at a trimmed
160 MHz, after which the clock stops until the next strobe. The source is a seven-stage
current-starved ring oscillator that a 16-cell Johnson counter stops on its 32nd cycle, so
there is no PLL or DLL, and only the bias and the trim DAC draw current between bursts. A 5-bit
code trims the ring current at 1.2 V and 27 C, and a test pin lets the ring run free so that a
tester can measure it through a divided clock and choose the code.

| Parameter | Value |
|---|---|
| Supply (VDD) | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Burst | 32 cycles a strobe, 160 MHz after trim |
| Outputs | ph1 and ph2, two non-overlapping phases, 250 fF each |
| Trim | 5-bit binary code, static |
| Devices | sg13_lv MOS, kit rsil, rppd and rhigh resistors, MIM capacitors |

## Pins

| Pin | Direction | Description |
|---|---|---|
| strobe | input | Row strobe. A falling edge starts a burst when the IP is armed. |
| init | input, active high | Clears the counter and both trigger latches. Required after power-up and after any supply dip. |
| test | input, active high | Tester mode: the ring runs free and rclk carries the ring over 32. |
| code4 to code0 | input | Trim code, code4 the most significant bit. Static during a burst. |
| ph1 | output | Phase 1, high for 4 of the 14 stage delays of a period. |
| ph2 | output | Phase 2, the same width half a period later. |
| rclk | output | Ring over 32 (50% duty) while test is high, low otherwise. Drives the tester logic. |
| VDD, VSS | supply | 1.08 to 1.32 V. |

The SPICE view is `spice/hawburstclock.spice` (subcircuit `hawburstclock`, pins in the order of
the table above: strobe init test code4 code3 code2 code1 code0 ph1 ph2 rclk VDD VSS), with the
leaf netlists that `make netlists` writes in `build/xschem/`. The xschem symbol
`xschem/hawburstclock.sym` places the IP in a chip schematic, and its netlist includes those
files. The real-number model `model/hawburstclock.sv` has the same pins with code as a 5-bit
bus.

## Operation

While strobe is high and no burst runs, the trigger arms. The strobe's fall then sets the start
latch, which enables the ring through one NAND3 (en). The first ring stage falls without its
current starving, so the first phase-1 pulse rises one stage delay and a driver after en. Phase
1 is decoded as `!a & b` from two ring taps four stages apart and phase 2 as `a & !b`, so each
phase is high for 4 of the 14 stage delays of a period (28.6%) and the gaps between them are 3
stage delays, whatever the code. The counter clocks on the ring's tap a. After its first clock
the run signal holds the ring, turns the first stage's unstarved pull-down off (through idle,
one gate later) and clears the start latch, and the 32nd clock returns the counter to its hold
state, which stops the ring before another pulse can begin. The last phase-2 pulse completes,
and the ring drains to rest within 7 stage delays.

A strobe that falls during a burst is ignored. One that falls while the ring drains starts a
full burst up to 7 stage delays late, and a strobe held low or bouncing starts one burst only.
Strobes at least 260 ns apart each start a burst at full latency.

![a burst at typical and its first cycles](burst_typical.png)

![latency and its parts](latency_parts.png)

## Limits of use

| Condition | Limit |
|---|---|
| init after power-up | Asserted until the supply is within range and the bias has settled (5 us after the supply ramp). Asserted during a burst, it stops the ring at once and may cut a pulse. |
| Strobe interval | At least 260 ns from one falling edge to the next. Closer strobes are ignored or start late, and a burst is never cut. |
| Strobe edge | The latency figures hold for the strobe that the benches use: a kit sg13g2_buf_1 driving 2 kohm of rppd into 200 fF of MIM, a fall of 1.4 to 2.3 ns from 90 to 10% at the pin. |
| Trim code | Static during a burst. Set once for each part, from the tester flow below. |
| Tester mode | test high for at least one ring period. No init is needed before or after it. On leaving tester mode the ring runs on to the counter's hold state, at most 31 cycles more. |
| Loads | 250 fF on each phase, the tester logic's input on rclk. |

## Trim and the tester flow

The ring current is `I(code) = Ibase + code * Ilsb + Ivdd`, where Ibase comes from a
weak-inversion beta-multiplier on kit rsil, Ilsb is about 3% of the code-0 current and Ivdd is
a share of about 15% proportional to the supply. Each process corner must be trimmed once at
1.2 V and 27 C:

1. Set test high. The ring runs free and rclk toggles at the ring frequency over 32.
2. For each candidate code, count rclk rising edges in a window of N reference cycles with the
   tester logic `rtl/hbc_tester.sv`, and shift the count out. The ring frequency is
   `32 * count * f_ref / N`.
3. Keep the code whose frequency is nearest 160 MHz, and set test low.

Because the frequency rises monotonically with the code, four windows usually do: codes 0 and
31, then the code that interpolation between them gives and its upper neighbour, moving a code
at a time until the pair brackets 160 MHz.

The tester logic is synthesisable SystemVerilog (`rtl/hbc_tester.sv`, module `hbc_tester`,
WIDTH = 16) and runs on the tester's reference clock. rclk enters it through a two-flop
synchroniser and an edge detector, so only that one bit crosses between the clocks and no
multi-bit count is ever sampled while it changes.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | Reference clock, 40 to 100 MHz. |
| rst_n | input | 1 | Reset, active low. Asserts at once and is released in step with clk through a two-flop synchroniser. |
| rclk | input | 1 | The IP's rclk. Unrelated to clk. |
| start | input | 1 | Synchronous to clk. A rising edge starts a measurement and clears the count. |
| window | input | 16 | N, the window length in clk cycles. Held steady while measuring. |
| shift | input | 1 | Synchronous to clk. Each clk cycle with shift high moves the next bit onto sdo. |
| busy | output | 1 | High while the window is open. |
| done | output | 1 | High from the end of the window until the next start. |
| sdo | output | 1 | The count, most significant bit first, valid while done is high. 16 bits. |

The window covers exactly N clk cycles after the cycle that samples start, and done rises N + 1
cycles after it. N = 0 reads 0. The count is within one of `N * T_clk * f_ring / 32`. rclk must
be at most a quarter of clk: the ring's highest rate over the corners and codes, about 300 MHz,
gives rclk about 9.4 MHz, so clk must be at least 40 MHz. After reset, busy, done and sdo are
low. The logic goes through the kit's stock OpenROAD flow on sg13g2_stdcell at a 10 ns clock
(`flow/`), timed at the slow and fast corners with a 5% derate.

## Characteristics

Every figure below is from one run, `.ci/run` on a clean clone of commit 11c4cdb with an empty
HOME, and each row names its source: "whole circuit" is the IP on transistors with the core
(bias, DAC and ring) extracted from its layout and the other cells from their schematics with
estimated wire loads, "core" the extracted core loaded by the phase block, "model" the
real-number model, and "logic" the tester logic in Icarus or through the OpenROAD flow. A cell
gives the least to the greatest value at that corner. The corners are typical (tt, 1.2 V,
27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs
passives), and the trim rows run at 1.2 V and 27 C with each corner's process and passives.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| Rising edges a phase a strobe (burst_edges) | exactly 32 | 32 | 32 | 32 | whole circuit |
| First and last pulse over the median width (burst_full_width) | 0.9 to 1.1 | 0.984 to 1.040 | 0.991 to 1.044 | 0.971 to 1.001 | whole circuit |
| Highest excursion after the stop, of the supply (burst_after_stop) | at most 0.1 | 1.7e-6 | 3.3e-6 | 9.7e-6 | whole circuit |
| Strobe fall to the first ph1 rise (burst_latency) | at most 1.5 ns | 0.719 ns | 1.398 ns | 0.448 ns | whole circuit |
| ph1 duty (phase1_duty) | 20 to 34% | 29.2 to 30.4% | 30.8 to 31.9% | 27.9 to 28.1% | whole circuit |
| Gap between the phases' half-supply crossings (phase_gap) | at least 50 ps | 1057 ps | 906 ps | 1225 to 1228 ps | whole circuit |
| Supply current at a 1 MHz strobe rate (supply_current) | at most 150 uA | 71.5 uA | | | whole circuit |
| Strobes 260 ns apart, one inside a burst, one in the drain: edges, latency, widths | 32; 1.5 ns; 0.9 to 1.1 | 32; 0.717 to 0.719 ns; 0.984 to 1.041 | 32; 1.395 to 1.398 ns; 0.987 to 1.045 | 32; 0.447 to 0.448 ns; 0.972 to 1.000 | whole circuit |
| Leaving tester mode at six points around the hold cycle: pulses modulo 32, widths | 0; 0.9 to 1.1 | 0; 0.991 to 1.005 | 0; 0.990 to 1.003 | 0; 0.991 to 1.006 | whole circuit |
| Trim error at the best code (trim_window) | at most 2% | 0.56% (code 11) | 0.43% (code 20) | 0.01% (code 6) | core |
| Code 0 below and code 31 above 160 MHz (trim_margin_low, trim_margin_high) | at least 5% each | 22.3%, 35.0% | 31.3%, 14.7% | 14.9%, 56.6% | core |
| Deviation from 1.2 V and 27 C over 1.08 to 1.32 V and -40 to 85 C (drift) | at most 20% | 11.18% | 13.80% | 6.37% | core |
| Code step over the nominal step (trim_step) | 0.4 to 2 | 0.89 to 1.12 | 0.89 to 1.12 | 0.93 to 1.05 | core |
| The same over 20 mismatch samples (trim_step_mismatch) | 0.4 to 2 | 0.77 to 1.25 | 0.69 to 1.31 | 0.82 to 1.19 | core |
| Bias settling after a 0.1 us supply ramp (bias_startup) | at most 5 us | 1.23 us | 1.32 us | 1.13 us | core |
| Started bias current (bias_started) | at least 1 uA | 3.44 uA | 2.75 uA | 4.30 uA | core |
| Rest timer over the longest a-and-b overlap (rest_timer_margin) | at least 1.5 | 3.28 | 4.90 | 1.99 | core, control block |
| Model frequency against the core at codes 8, 16 and the trim code (model_frequency) | at most 3% | 0.29% | 0.19% | 1.06% | model |
| Edges a phase a strobe in the model (model_burst) | exactly 32 | 32 | 32 | 32 | model |
| Tester bench: failed checks, checks (tester_bench, tester_checks) | 0; at least 10 | 0; 15 | | | logic |
| Unknown outputs after reset (reset_unknowns) | 0 | 0 | | | logic |
| Flow: routing and antenna violations, worst setup and hold slack of slow and fast, 5% derate | 0; 0; at least 0 ns; at least 0 ns | 0; 0; 5.474 ns; 0.075 ns | | | logic |
| Bursts at 0.9 V and 27 C (low_supply_burst, stretch) | 32 | 32 (latency 1.67 ns) | | | whole circuit |
| Period jitter, estimate from .noise (period_jitter, stretch) | at most 10 ps | 14.6 ps (missed) | | | core |

The drawn core alone (signoff/core.toml) has no DRC error in the kit's KLayout deck, matches its
schematic in LVS, has no antenna violation in the kit's antenna deck, and trims within 0.56 /
0.42 / 0.01% at the three corners. At the process crossings (signoff/crossings.toml) the trim
is within 0.54% (ss with bcs passives) and 0.64% (ff with wcs passives) with margins of 16.2%
or more, the rest timer's margin is 2.83 or more, down to ff at 1.32 V and -40 C, and the
phase-1 duty at ss with wcs passives, 1.08 V and 85 C, the burst at a 10 ps step from its
settled state, is 31.9 to 32.9% (the first pulse the widest).

![frequency against code](freq_code.png)

![drift over supply and temperature](drift.png)

## Model

`model/hawburstclock.sv` is a real-number SystemVerilog model with the IP's pins, for the
simulation of the chip's logic around the IP. It is not synthesisable. Its stage delay is
`td = QSTAGE / I + TFIXED` with the ring current `I = IBASE + code * ILSB + IVDD`, so the
frequency is `1 / (14 * td)`. ph1 is high for 4 td, ph2 rises 7 td after ph1, every accepted
strobe gives exactly 32 cycles, and the trigger, init and tester mode behave as described above.
The parameters of each corner are fitted by the model bench (`benches/model.py`) from the
extracted core at codes 0 and 31, with the current read from a copy of a starve device, and the
model is then compared with the core at codes 8, 16 and the trim code. `doc/model.md` describes
the parameters, the fit and the records. IVDD in the fit is the supply's share of the current
as `VDD * dI/dVDD`, which also holds the devices' own supply dependence, so it is larger than
the share that the DAC draws from the supply alone.

The fitted parameters of the CI run of 11c4cdb (model bench, each corner at its own supply and
temperature; LATENCY_NS is the burst bench's latency, set in the bench, not fitted):

| Parameter | typical | slow_cold | fast_hot |
|---|---|---|---|
| IBASE_UA (uA) | 1.763 | 0.517 | 3.200 |
| ILSB_UA (uA) | 0.2220 | 0.1742 | 0.2806 |
| IVDD_UA (uA) | 5.834 | 5.348 | 6.483 |
| QSTAGE_FC (fC) | 3.878 | 3.755 | 5.099 |
| TFIXED_NS (ns) | 0.062 | 0.118 | -0.002 |
| LATENCY_NS (ns) | 0.72 | 1.40 | 0.45 |
| Trim code | 11 | 20 | 6 |

Records too long for CI come from the model (`make model-records`): the frequency at all 32
codes at each corner (plotted above) and over the supply and temperature grid. Over that grid
the model is within 2% of the core where the point shares the corner's supply or temperature,
and up to 8.1% off elsewhere (fast_hot at 1.08 V and -40 C), since its separate supply and
temperature terms cannot follow the core's supply sensitivity as it changes with temperature.
Use the drift rows of the table, which are transistor figures, for the drift.

## The drawn core

The bias, trim DAC and ring (hbc_core) are drawn by `layout/hbc_core.tcl`, with the DAC units in
one common-centroid array with dummies, the bias pair interdigitated and the seven ring stages
in equal slots. The rest of the IP is schematic.

![hbc_core layout](hbc_core_layout.png)
