v {xschem version=3.4.8RC file_version=1.3
* hawburstclock: hbc_rclk, the tester clock gate.
* rclk = q0 & test: a NAND2 and an inverter, for the tester logic's clock input (about 20 fF).
* With test = 0 the NAND output is held high and rclk low: no toggling. rclk is at most 10 MHz.
}
G {}
K {}
V {}
S {}
E {}
T {hbc_rclk: rclk = q0 & test (NAND2 + inverter); test = 0 holds rclk low.
Wire loads (kit cparasitic) follow the drawn core's extraction (Magic, typical, layout/hbc_core.tcl): 0.5 fF on a node
that two devices share by diffusion or a Metal1 link (the ring's stack and starve nodes, 0.3 to 0.6 fF), 2 fF on a net
to the next column (tap nodes, 1.4 to 3.1 fF), 4 fF on one that reaches two or more columns (ring nodes, 3.4 to 4.8 fF
on 8 to 18 um of Metal3) and 6 fF on one that spans the cell (N0 and N6, 6 fF). A port's wiring inside the cell is
counted here, the run between blocks in hawburstclock.spice.} -200 -300 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=q0}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=test}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=rclk}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=q0}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=nd}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {NAND2 pull-up, q0 side: small, q0 also loads the counter; 10 MHz needs no speed} -20 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -200 0 0 {name=l5 lab=test}
C {lab_pin.sym} 140 -230 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 140 -170 0 0 {name=l7 lab=nd}
C {lab_pin.sym} 140 -200 0 0 {name=l8 lab=VDD}
T {NAND2 pull-up, test side: holds nd high when test = 0} 100 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l9 lab=q0}
C {lab_pin.sym} 20 -110 0 0 {name=l10 lab=nd}
C {lab_pin.sym} 20 -50 0 0 {name=l11 lab=xs}
C {lab_pin.sym} 20 -80 0 0 {name=l12 lab=VSS}
T {NAND2 stack, top: q0 input, same small size as its pull-up} -20 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l13 lab=test}
C {lab_pin.sym} 20 -10 0 0 {name=l14 lab=xs}
C {lab_pin.sym} 20 50 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 20 0 0 {name=l16 lab=VSS}
T {NAND2 stack, bottom: test, static in use} -20 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l17 lab=nd}
C {lab_pin.sym} 320 -230 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 320 -170 0 0 {name=l19 lab=rclk}
C {lab_pin.sym} 320 -200 0 0 {name=l20 lab=VDD}
T {output pull-up: 20 fF tester input in about 100 ps; 2x the NMOS for equal edges} 280 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -80 0 0 {name=l21 lab=nd}
C {lab_pin.sym} 320 -110 0 0 {name=l22 lab=rclk}
C {lab_pin.sym} 320 -50 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -80 0 0 {name=l24 lab=VSS}
T {output pull-down: 20 fF tester input at 10 MHz} 280 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 -200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l25 lab=nd}
C {lab_pin.sym} 500 -170 0 0 {name=l26 lab=VSS}
T {wire: nd, short local net} 520 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 -80 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 500 -110 0 0 {name=l27 lab=xs}
C {lab_pin.sym} 500 -50 0 0 {name=l28 lab=VSS}
T {wire: xs, stack node} 520 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 40 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 10 0 0 {name=l29 lab=rclk}
C {lab_pin.sym} 500 70 0 0 {name=l30 lab=VSS}
T {wire: rclk, routed to the tester logic} 520 40 0 0 0.2 0.2 {}
