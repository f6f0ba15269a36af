v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {hbc_dff: static master-slave flip-flop, rising edge, asynchronous active-high clear (q = 0).
Master: d -> TG1 (open while clk = 0) -> x -> inverter -> y; keeper NOR(y, clr) -> TG2 (clk = 1) -> x.
Slave: y -> TG3 (open while clk = 1) -> z -> inverter -> q; keeper NAND(q, clrn) -> TG4 (clk = 0) -> z.
TG2, TG3 and TG4 take clk itself and its local inverse cb: TG3 opens on clk's own edge, so clk->q
is one pass gate and one inverter. TG1 takes cb and cp = inv(cb): on clk's fall it opens only after
TG3 has shut (no race-through); on clk's rise it shuts by cp, one inverter after cb, which the d of
a flop on the same clock beats by a whole clk->q (hold).
Clear: with clk = 1 the master keeper forces x = 0, so y = z = 1 and q = 0; with clk = 0 the slave
keeper forces z = 1. Either way the flop leaves clear holding q = 0.
Wire loads (kit cparasitic) follow the drawn core's extraction (Magic, typical, layout/hbc_core.tcl): 0.5 fF on a node
that two devices share by diffusion or a Metal1 link (the ring's stack and starve nodes, 0.3 to 0.6 fF), 2 fF on a net
to the next column (tap nodes, 1.4 to 3.1 fF), 4 fF on one that reaches two or more columns (ring nodes, 3.4 to 4.8 fF
on 8 to 18 um of Metal3) and 6 fF on one that spans the cell (N0 and N6, 6 fF). A port's wiring inside the cell is
counted here, the run between blocks in hawburstclock.spice.
cb gates five devices across the flop: 4 fF.} -100 -620 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=d}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=clk}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=clr}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=q}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=cb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {clock inverse, skewed: cb falls fast on clk rise (TG3 p, q fall); slow cb rise is safe, TG1 opens on it} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=cb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {strong n: cb fall is on the q-fall path} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=cb}
C {lab_pin.sym} 20 -370 0 0 {name=l11 lab=cp}
C {lab_pin.sym} 20 -400 0 0 {name=l12 lab=VDD}
T {cp: drives TG1 p only} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MN2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l13 lab=cp}
C {lab_pin.sym} 280 -400 0 0 {name=l14 lab=cb}
C {lab_pin.sym} 320 -370 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -400 0 0 {name=l16 lab=VSS}
T {pair to MP2} 340 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP3 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=d}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=cp}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=x}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=VDD}
T {TG1 p: gated by cp, opens after TG3 has shut (no race-through on clk fall)} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=d}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=cb}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=x}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=VSS}
T {TG1 n: small load on the previous q} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=x}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=y}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=VDD}
T {master inverter: charges z through TG3 (clk->q path)} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=y}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=x}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VSS}
T {pair to MP4} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -190 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 880 -160 0 0 {name=l34 lab=clr}
C {lab_pin.sym} 920 -130 0 0 {name=l35 lab=n1}
C {lab_pin.sym} 920 -160 0 0 {name=l36 lab=VDD}
T {master keeper NOR: weak, holds x only} 940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l37 lab=n1}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=y}
C {lab_pin.sym} 920 30 0 0 {name=l39 lab=f1}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=VDD}
T {keeper, series with MP5} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l41 lab=f1}
C {lab_pin.sym} 880 200 0 0 {name=l42 lab=y}
C {lab_pin.sym} 920 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l44 lab=VSS}
T {keeper pull-down} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MN6 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l45 lab=f1}
C {lab_pin.sym} 880 360 0 0 {name=l46 lab=clr}
C {lab_pin.sym} 920 390 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 360 0 0 {name=l48 lab=VSS}
T {clear: forces x = 0 through TG2} 940 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l49 lab=f1}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=cb}
C {lab_pin.sym} 1220 30 0 0 {name=l51 lab=x}
C {lab_pin.sym} 1220 0 0 0 {name=l52 lab=VDD}
T {TG2 p: keeper path, small (clock load)} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=f1}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=x}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=VSS}
T {TG2 n} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l57 lab=y}
C {lab_pin.sym} 1480 0 0 0 {name=l58 lab=cb}
C {lab_pin.sym} 1520 30 0 0 {name=l59 lab=z}
C {lab_pin.sym} 1520 0 0 0 {name=l60 lab=VDD}
T {TG3 p: passes z's rise (q's fall)} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l61 lab=y}
C {lab_pin.sym} 1480 200 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 1520 230 0 0 {name=l63 lab=z}
C {lab_pin.sym} 1520 200 0 0 {name=l64 lab=VSS}
T {TG3 n: gated by clk itself, first on the clk->q path} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l66 lab=z}
C {lab_pin.sym} 1820 30 0 0 {name=l67 lab=q}
C {lab_pin.sym} 1820 0 0 0 {name=l68 lab=VDD}
T {output inverter: about 6 fF of q load (next d, decode, keeper, qb)} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN9 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l69 lab=q}
C {lab_pin.sym} 1780 200 0 0 {name=l70 lab=z}
C {lab_pin.sym} 1820 230 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l72 lab=VSS}
T {strong n: trips early on the n-passed rise of z (q fall, the stop edge)} 1840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -160 0 0 {name=MP10 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -190 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2080 -160 0 0 {name=l74 lab=q}
C {lab_pin.sym} 2120 -130 0 0 {name=l75 lab=f2}
C {lab_pin.sym} 2120 -160 0 0 {name=l76 lab=VDD}
T {slave keeper NAND: weak, small load on q} 2140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP11 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l78 lab=clrn}
C {lab_pin.sym} 2120 30 0 0 {name=l79 lab=f2}
C {lab_pin.sym} 2120 0 0 0 {name=l80 lab=VDD}
T {clear: f2 = 1, so z = 1 through TG4} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MN10 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l81 lab=f2}
C {lab_pin.sym} 2080 200 0 0 {name=l82 lab=q}
C {lab_pin.sym} 2120 230 0 0 {name=l83 lab=n2}
C {lab_pin.sym} 2120 200 0 0 {name=l84 lab=VSS}
T {keeper pull-down, two in series} 2140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 360 0 0 {name=MN11 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l85 lab=n2}
C {lab_pin.sym} 2080 360 0 0 {name=l86 lab=clrn}
C {lab_pin.sym} 2120 390 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2120 360 0 0 {name=l88 lab=VSS}
T {series with MN10} 2140 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l89 lab=f2}
C {lab_pin.sym} 2380 0 0 0 {name=l90 lab=clk}
C {lab_pin.sym} 2420 30 0 0 {name=l91 lab=z}
C {lab_pin.sym} 2420 0 0 0 {name=l92 lab=VDD}
T {TG4 p: keeper path, small (clock load)} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l93 lab=f2}
C {lab_pin.sym} 2380 200 0 0 {name=l94 lab=cb}
C {lab_pin.sym} 2420 230 0 0 {name=l95 lab=z}
C {lab_pin.sym} 2420 200 0 0 {name=l96 lab=VSS}
T {TG4 n} 2440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MP13 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2680 0 0 0 {name=l98 lab=clr}
C {lab_pin.sym} 2720 30 0 0 {name=l99 lab=clrn}
C {lab_pin.sym} 2720 0 0 0 {name=l100 lab=VDD}
T {clear inverse: static, not timed} 2740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=MN13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l101 lab=clrn}
C {lab_pin.sym} 2680 200 0 0 {name=l102 lab=clr}
C {lab_pin.sym} 2720 230 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2720 200 0 0 {name=l104 lab=VSS}
T {pair to MP13} 2740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MP14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l106 lab=q}
C {lab_pin.sym} 3020 30 0 0 {name=l107 lab=qb}
C {lab_pin.sym} 3020 0 0 0 {name=l108 lab=VDD}
T {qb output: one TG input and the 4 fF twist wire (d0)} 3040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MN14 l=0.13u w=0.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l109 lab=qb}
C {lab_pin.sym} 2980 200 0 0 {name=l110 lab=q}
C {lab_pin.sym} 3020 230 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 3020 200 0 0 {name=l112 lab=VSS}
T {pair to MP14} 3040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l113 lab=cb}
C {lab_pin.sym} 0 630 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l115 lab=clrn}
C {lab_pin.sym} 200 630 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l117 lab=x}
C {lab_pin.sym} 400 630 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l119 lab=y}
C {lab_pin.sym} 600 630 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l121 lab=f1}
C {lab_pin.sym} 800 630 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l123 lab=z}
C {lab_pin.sym} 1000 630 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l125 lab=f2}
C {lab_pin.sym} 1200 630 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l127 lab=cp}
C {lab_pin.sym} 1400 630 0 0 {name=l128 lab=VSS}
T {wire loads, 0.5 fF: short nets inside one cell} 0 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l129 lab=q}
C {lab_pin.sym} 1600 630 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=C10 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l131 lab=n1}
C {lab_pin.sym} 1800 630 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=C11 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l133 lab=n2}
C {lab_pin.sym} 2000 630 0 0 {name=l134 lab=VSS}
