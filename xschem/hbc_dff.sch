v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {hbc_dff: static master-slave flip-flop, rising edge, asynchronous active-high clear (q = 0).
Master: d -> TG1 (open while clk = 0) -> x -> inverter -> y, keeper NOR(y, clr) -> TG2 (clk = 1) -> x.
Slave: y -> TG3 (open while clk = 1) -> z -> inverter -> q, keeper NAND(q, clrn) -> TG4 (clk = 0) -> z.
clkb and clrn come from shared drivers in hbc_counter, so every flop of the counter sees the same clock pair.
TG3's n takes clk itself, so clk->q is one pass gate and one inverter; q's fall waits on clkb's fall.
TG1's p also takes clk, so on clk's fall TG1 opens while TG3's p stays on until clkb rises. Through that p
a new d can only pull y low, and TG3's p passes a weak 0 to z against TG4, so the flop does not race through.
Clear: with clk = 1 the master keeper forces x = 0, so y = z = 1 and q = 0; with clk = 0 the slave
keeper forces z = 1. Either way the flop leaves clear holding q = 0.
Wire loads (kit cparasitic) follow the drawn core's extraction (Magic, typical, layout/hbc_core.tcl): 0.5 fF on a node
that two devices share by diffusion or a Metal1 link, 2 fF on a net to the next column, 4 fF on one that reaches two or
more columns. clk, clkb and clrn are spines along the row, with their stubs into each flop counted where the spine is
(clk at the top level as cclk, clkb and clrn in hbc_counter); clrn's two keeper gates share a link (0.5 fF).} -100 -620 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=d}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=clk}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=clkb}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=clr}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=clrn}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=q}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=0.22u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=d}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=VDD}
T {TG1 p: on clk itself, see the race note above} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=d}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} 320 230 0 0 {name=l7 lab=x}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=VSS}
T {TG1 n: small load on the previous q} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=x}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=y}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
T {master inverter: charges z through TG3 (clk->q path)} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l13 lab=y}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=x}
C {lab_pin.sym} 620 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l16 lab=VSS}
T {pair to MP2} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -190 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 880 -160 0 0 {name=l18 lab=clr}
C {lab_pin.sym} 920 -130 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 920 -160 0 0 {name=l20 lab=VDD}
T {master keeper NOR: weak, holds x only} 940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=y}
C {lab_pin.sym} 920 30 0 0 {name=l23 lab=f1}
C {lab_pin.sym} 920 0 0 0 {name=l24 lab=VDD}
T {keeper, series with MP3} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l25 lab=f1}
C {lab_pin.sym} 880 200 0 0 {name=l26 lab=y}
C {lab_pin.sym} 920 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l28 lab=VSS}
T {keeper pull-down} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MN4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l29 lab=f1}
C {lab_pin.sym} 880 360 0 0 {name=l30 lab=clr}
C {lab_pin.sym} 920 390 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 360 0 0 {name=l32 lab=VSS}
T {clear: forces x = 0 through TG2} 940 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=f1}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 1220 30 0 0 {name=l35 lab=x}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=VDD}
T {TG2 p: keeper path, small (clock load)} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=f1}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=x}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=VSS}
T {TG2 n} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l41 lab=y}
C {lab_pin.sym} 1480 0 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 1520 30 0 0 {name=l43 lab=z}
C {lab_pin.sym} 1520 0 0 0 {name=l44 lab=VDD}
T {TG3 p: passes z's rise (q's fall)} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l45 lab=y}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=z}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=VSS}
T {TG3 n: on clk, first on the clk->q path} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l50 lab=z}
C {lab_pin.sym} 1820 30 0 0 {name=l51 lab=q}
C {lab_pin.sym} 1820 0 0 0 {name=l52 lab=VDD}
T {output inverter: next d, keeper, decode or qb15} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN7 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l53 lab=q}
C {lab_pin.sym} 1780 200 0 0 {name=l54 lab=z}
C {lab_pin.sym} 1820 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l56 lab=VSS}
T {strong n: trips early on the n-passed rise of z (q fall, the stop edge)} 1840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -160 0 0 {name=MP8 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -190 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 2080 -160 0 0 {name=l58 lab=q}
C {lab_pin.sym} 2120 -130 0 0 {name=l59 lab=f2}
C {lab_pin.sym} 2120 -160 0 0 {name=l60 lab=VDD}
T {slave keeper NAND: weak, small load on q} 2140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP9 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l62 lab=clrn}
C {lab_pin.sym} 2120 30 0 0 {name=l63 lab=f2}
C {lab_pin.sym} 2120 0 0 0 {name=l64 lab=VDD}
T {clear: f2 = 1, so z = 1 through TG4} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MN8 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l65 lab=f2}
C {lab_pin.sym} 2080 200 0 0 {name=l66 lab=q}
C {lab_pin.sym} 2120 230 0 0 {name=l67 lab=n2}
C {lab_pin.sym} 2120 200 0 0 {name=l68 lab=VSS}
T {keeper pull-down, two in series} 2140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 360 0 0 {name=MN9 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l69 lab=n2}
C {lab_pin.sym} 2080 360 0 0 {name=l70 lab=clrn}
C {lab_pin.sym} 2120 390 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 360 0 0 {name=l72 lab=VSS}
T {series with MN8} 2140 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l73 lab=f2}
C {lab_pin.sym} 2380 0 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 2420 30 0 0 {name=l75 lab=z}
C {lab_pin.sym} 2420 0 0 0 {name=l76 lab=VDD}
T {TG4 p: keeper path, small (clock load)} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l77 lab=f2}
C {lab_pin.sym} 2380 200 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} 2420 230 0 0 {name=l79 lab=z}
C {lab_pin.sym} 2420 200 0 0 {name=l80 lab=VSS}
T {TG4 n} 2440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l81 lab=clrn}
C {lab_pin.sym} 0 630 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l83 lab=x}
C {lab_pin.sym} 200 630 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l85 lab=y}
C {lab_pin.sym} 400 630 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l87 lab=f1}
C {lab_pin.sym} 600 630 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l89 lab=z}
C {lab_pin.sym} 800 630 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l91 lab=f2}
C {lab_pin.sym} 1000 630 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l93 lab=q}
C {lab_pin.sym} 1200 630 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l95 lab=n1}
C {lab_pin.sym} 1400 630 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=C9 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l97 lab=n2}
C {lab_pin.sym} 1600 630 0 0 {name=l98 lab=VSS}
