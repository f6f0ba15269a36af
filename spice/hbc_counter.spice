* hbc_counter: 16-cell Johnson counter (twisted ring) of hbc_dff, 32 states.
* d0 = qb15, d(i) = q(i-1); every flop clocked on clk's rise (cclk, rising with the ring's node a)
* and cleared by clr (init). From all zeros the states fill with ones from q0, then empty;
* q0 = q15 = 0 only in the all-zeros hold state, and one flop changes per clock, so the
* two-input stop decode run = q0 | q15 (in hbc_ctrl) cannot glitch.
* The flops share one clock inverter (clkb), one clear inverter (clrn) and one qb inverter on
* q15. Each flop puts 1.3u of gate on clk and 1.4u on clkb.
.subckt hbc_counter clk clr q0 q15 VDD VSS

* clock inverse, skewed for its fall, which opens TG3's p on q's fall (the stop edge); it drives
* the 45 fF spine and 22u of gate, and its p is kept small because every um of it loads cclk
xclkbp clkb clk VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xclkbn clkb clk VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1

* clear inverse: static, not timed
xclrnp clrn clr VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xclrnn clrn clr VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* twist: placed by flop 15, beside flop 0 across the rows
xqbp qb15 q15 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
xqbn qb15 q15 VSS VSS sg13_lv_nmos w=0.26u l=0.13u ng=1 m=1

X0  qb15 clk clkb clr clrn q0  VDD VSS hbc_dff
X1  q0   clk clkb clr clrn q1  VDD VSS hbc_dff
X2  q1   clk clkb clr clrn q2  VDD VSS hbc_dff
X3  q2   clk clkb clr clrn q3  VDD VSS hbc_dff
X4  q3   clk clkb clr clrn q4  VDD VSS hbc_dff
X5  q4   clk clkb clr clrn q5  VDD VSS hbc_dff
X6  q5   clk clkb clr clrn q6  VDD VSS hbc_dff
X7  q6   clk clkb clr clrn q7  VDD VSS hbc_dff
X8  q7   clk clkb clr clrn q8  VDD VSS hbc_dff
X9  q8   clk clkb clr clrn q9  VDD VSS hbc_dff
X10 q9   clk clkb clr clrn q10 VDD VSS hbc_dff
X11 q10  clk clkb clr clrn q11 VDD VSS hbc_dff
X12 q11  clk clkb clr clrn q12 VDD VSS hbc_dff
X13 q12  clk clkb clr clrn q13 VDD VSS hbc_dff
X14 q13  clk clkb clr clrn q14 VDD VSS hbc_dff
X15 q14  clk clkb clr clrn q15 VDD VSS hbc_dff

* wire loads: two rows of eight flops back to back, each flop about 14 um wide, 0.3 fF a um of
* track and 0.5 fF a terminal; the clk spine is on cclk at the top level, and clkb, clr and clrn
* run beside it (112 um, 16 stubs and terminals each, the drivers at its start)
xwclkb clkb VSS cparasitic C=45f
xwclr  clr  VSS cparasitic C=42f
xwclrn clrn VSS cparasitic C=42f

* flop to flop: 3.5 fF, 6 fF where the chain turns to the second row (q7), 8 fF on the twist;
* q0 and q15 leave the cell, so their wire is the user's
xw1  q1   VSS cparasitic C=3.5f
xw2  q2   VSS cparasitic C=3.5f
xw3  q3   VSS cparasitic C=3.5f
xw4  q4   VSS cparasitic C=3.5f
xw5  q5   VSS cparasitic C=3.5f
xw6  q6   VSS cparasitic C=3.5f
xw7  q7   VSS cparasitic C=6f
xw8  q8   VSS cparasitic C=3.5f
xw9  q9   VSS cparasitic C=3.5f
xw10 q10  VSS cparasitic C=3.5f
xw11 q11  VSS cparasitic C=3.5f
xw12 q12  VSS cparasitic C=3.5f
xw13 q13  VSS cparasitic C=3.5f
xw14 q14  VSS cparasitic C=3.5f
xwt  qb15 VSS cparasitic C=8f
.ends hbc_counter
