* hbc_counter: 16-cell Johnson counter (twisted ring) of hbc_dff, 32 states.
* d0 = qb15, d(i) = q(i-1); every flop clocked by clk (cclk, rising with the ring's node a)
* and cleared by clr (init). From all zeros the states fill with ones from q0, then empty;
* q0 = q15 = 0 only in the all-zeros hold state, and one flop changes per clock, so the
* two-input stop decode run = q0 | q15 (in hbc_ctrl) cannot glitch.
* Wire loads (kit cparasitic), as in spice/hawburstclock.spice (0.3 fF a um of track, 0.5 fF a
* terminal): two rows of eight flops back to back, each flop about 14 um wide; a flop-to-flop
* net 3.5 fF, q7 -> d8 6 fF where the chain turns to the second row, the twist qb15 -> d0
* 8 fF (flop 15 sits beside flop 0 across the rows). The cclk spine is on cclk at the top level.
* Load on clk: 16 clock pins of 3.4 to 3.7 fF (hbc_dff), about 57 fF.
.subckt hbc_counter clk clr q0 q15 VDD VSS
X0  qb15 clk clr q0  qb0  VDD VSS hbc_dff
X1  q0   clk clr q1  qb1  VDD VSS hbc_dff
X2  q1   clk clr q2  qb2  VDD VSS hbc_dff
X3  q2   clk clr q3  qb3  VDD VSS hbc_dff
X4  q3   clk clr q4  qb4  VDD VSS hbc_dff
X5  q4   clk clr q5  qb5  VDD VSS hbc_dff
X6  q5   clk clr q6  qb6  VDD VSS hbc_dff
X7  q6   clk clr q7  qb7  VDD VSS hbc_dff
X8  q7   clk clr q8  qb8  VDD VSS hbc_dff
X9  q8   clk clr q9  qb9  VDD VSS hbc_dff
X10 q9   clk clr q10 qb10 VDD VSS hbc_dff
X11 q10  clk clr q11 qb11 VDD VSS hbc_dff
X12 q11  clk clr q12 qb12 VDD VSS hbc_dff
X13 q12  clk clr q13 qb13 VDD VSS hbc_dff
X14 q13  clk clr q14 qb14 VDD VSS hbc_dff
X15 q14  clk clr q15 qb15 VDD VSS hbc_dff
* flop-to-flop nets (q0 and q15 leave the cell: their wire is the user's)
XW1  q1  VSS cparasitic C=3.5f
XW2  q2  VSS cparasitic C=3.5f
XW3  q3  VSS cparasitic C=3.5f
XW4  q4  VSS cparasitic C=3.5f
XW5  q5  VSS cparasitic C=3.5f
XW6  q6  VSS cparasitic C=3.5f
XW7  q7  VSS cparasitic C=6f
XW8  q8  VSS cparasitic C=3.5f
XW9  q9  VSS cparasitic C=3.5f
XW10 q10 VSS cparasitic C=3.5f
XW11 q11 VSS cparasitic C=3.5f
XW12 q12 VSS cparasitic C=3.5f
XW13 q13 VSS cparasitic C=3.5f
XW14 q14 VSS cparasitic C=3.5f
XWT  qb15 VSS cparasitic C=8f
.ends hbc_counter
