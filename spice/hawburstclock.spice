.include hbc_core.spice
.include hbc_counter.spice

.subckt hawburstclock strobe init test code4 code3 code2 code1 code0 ph1 ph2 rclk VDD VSS
* strobe fall -> start_n low; run clears start; init clears armed and start
xtrig  strobe init run start_n start VDD VSS hbc_trigger
* run = q0 | q15, idle = !run; en = NAND3(start_n, run_n, test_n); test passes its latch only
* at rest (a and b both high for about 4 ns: a timer in hbc_ctrl) or in the ph2 window (a = 1, b = 0)
xctrl  q0 q15 start_n test a b run idle en VDD VSS hbc_ctrl
* bias, trim DAC and gated ring: a = N0, b = N4; start and idle both high unstarve the first edge
xcore  en start idle code4 code3 code2 code1 code0 a b VDD VSS hbc_core
* ph1 = !a & b, ph2 = a & !b, tapered drivers; cclk buffered off a ahead of the drivers
xphase a b ph1 ph2 cclk VDD VSS hbc_phase
* 16-cell Johnson counter clocked on a's rise; init clears it to the hold state
xcnt   cclk init q0 q15 VDD VSS hbc_counter
* tester clock: q0 gated by test
xrclk  q0 test rclk VDD VSS hbc_rclk
* Wire loads of the nets between blocks (kit cparasitic), for a floorplan with the trigger,
* control and phase blocks in a row over the top of the core's port spines and the counter as
* two rows of eight flops, back to back about the cclk spine, above them: 0.3 fF a um of track
* (the drawn core's ring nodes, extracted) and 0.5 fF a terminal. a and b reach the phase and
* control blocks (25 um); en, start, idle, start_n and run join neighbouring blocks (15 um); q0
* and q15 come from the counter's first and last flops, side by side at one end (40 um); cclk
* runs 20 um to the counter and its 112 um spine with 16 stubs. Each port's wiring inside the
* cells is in the cells.
xw_cclk  cclk    VSS cparasitic c=55f
xw_ph1   ph1     VSS cparasitic c=10f
xw_ph2   ph2     VSS cparasitic c=10f
xw_a     a       VSS cparasitic c=10f
xw_b     b       VSS cparasitic c=10f
xw_en    en      VSS cparasitic c=5f
xw_run   run     VSS cparasitic c=5f
xw_idle  idle    VSS cparasitic c=5f
xw_start start_n VSS cparasitic c=5f
xw_st    start   VSS cparasitic c=5f
xw_q0    q0      VSS cparasitic c=14f
xw_q15   q15     VSS cparasitic c=13f
.ends hawburstclock
