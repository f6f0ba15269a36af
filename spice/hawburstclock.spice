* hawburstclock: triggered burst clock generator, top level (hand-written SPICE).
* On each falling edge of strobe it emits 32 cycles of two non-overlapping phases at the
* trimmed ring frequency (160 MHz), then stops. The leaf cells are xschem schematics; the
* levels hbc_counter and hbc_core are hand-written SPICE and included beside this file.
*
* Ports: strobe init test code4..code0 ph1 ph2 rclk VDD VSS
*   init   required after power-up (clears the counter and the trigger)
*   test   free-runs the ring for the tester; rclk = q0 & test (ring / 32)
*   code   5-bit trim of the ring current (binary)
.include hbc_core.spice
.include hbc_counter.spice

.subckt hawburstclock strobe init test code4 code3 code2 code1 code0 ph1 ph2 rclk VDD VSS
* strobe fall -> start_n low; run clears start; init clears armed and start
xtrig  strobe init run start_n start VDD VSS hbc_trigger
* run = q0 | q15; en = NAND3(start_n, run_n, test_n); test passes its latch only at rest
* (a and b both high for about 4 ns: a timer in hbc_ctrl) or in the ph2 window (a = 1, b = 0)
xctrl  q0 q15 start_n test a b run en VDD VSS hbc_ctrl
* bias, trim DAC and gated ring: a = N0, b = N4
xcore  en start code4 code3 code2 code1 code0 a b VDD VSS hbc_core
* ph1 = !a & b, ph2 = a & !b, tapered drivers; cclk buffered off a ahead of the drivers
xphase a b ph1 ph2 cclk VDD VSS hbc_phase
* 16-cell Johnson counter clocked on a's rise; init clears it to the hold state
xcnt   cclk init q0 q15 VDD VSS hbc_counter
* tester clock: q0 gated by test
xrclk  q0 test rclk VDD VSS hbc_rclk
* Estimated wire loads of the nets between blocks (kit cap_cpara): cclk runs along the
* 16 flops; the phase outputs leave the block; the others are short.
xw_cclk  cclk    VSS cparasitic c=10f
xw_ph1   ph1     VSS cparasitic c=10f
xw_ph2   ph2     VSS cparasitic c=10f
xw_a     a       VSS cparasitic c=2f
xw_b     b       VSS cparasitic c=2f
xw_en    en      VSS cparasitic c=2f
xw_run   run     VSS cparasitic c=3f
xw_start start_n VSS cparasitic c=2f
xw_st    start   VSS cparasitic c=3f
xw_q0    q0      VSS cparasitic c=3f
xw_q15   q15     VSS cparasitic c=3f
.ends hawburstclock
