v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {hbc_trigger: strobe input stage and the armed / start set-reset latches.
sb = !strobe (input inverter ratioed to trip at VDD/2, no hysteresis); sx = !sb; k = NOR(run, init) (idle).
armed: set by setn_a = NAND3(sx, k, start_n) (strobe high, idle, not started); held by the NAND pair
armed = NAND(setn_a, arm_n), arm_n = NAND3(armed, start_n, k); cleared by start, run or init.
start_n = AOI22(sb, armed; start, k): strobe's fall sets it in two gates (input inverter, AOI22 pull-down);
start = !start_n holds it through the start.k branch until run rises or init; start_n = 1 at rest.
start clears armed, and no new set while start_n = 0 or run = 1: a strobe held low or bouncing starts one burst.
Wire loads (kit cparasitic) follow the drawn core's extraction (Magic, typical, layout/hbc_core.tcl): 0.5 fF on a node
that two devices share by diffusion or a Metal1 link (the ring's stack and starve nodes, 0.3 to 0.6 fF), 2 fF on a net
to the next column (tap nodes, 1.4 to 3.1 fF), 4 fF on one that reaches two or more columns (ring nodes, 3.4 to 4.8 fF
on 8 to 18 um of Metal3) and 6 fF on one that spans the cell (N0 and N6, 6 fF). A port's wiring inside the cell is
counted here, the run between blocks in hawburstclock.spice.
k gates six devices across the cell: 6 fF.} -100 -720 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=strobe}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=init}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=run}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=start_n}
C {iopin.sym} -420 -180 0 0 {name=p7 lab=start}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=strobe}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=sb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {input p: sb's rise is the start edge; 3.33:1 to MN1 puts the trip at 0.51 (ss, cold) to 0.54 (ff, hot) of VDD; wide, as at 1.08 V and -40 C both devices are weak near VDD/2 (5.2u/1.6u: 35 ps more latency at slow_cold). A higher trip (10u/1.6u, 0.525 to 0.587) gained 28 ps more, but on a strobe falling over 14 ns at fast_hot ngspice stopped with 'timestep too small' on vdd as sb began to rise} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=sb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=strobe}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {input n: trip ratio with MP1} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=sb}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=sx}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VDD}
T {sx = strobe high, for the arming only: small, light load on sb} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=sx}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=sb}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=VSS}
T {pair to MP2} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -160 0 0 {name=l18 lab=init}
C {lab_pin.sym} 620 -130 0 0 {name=l19 lab=nk1}
C {lab_pin.sym} 620 -160 0 0 {name=l20 lab=VDD}
T {k = NOR(run, init): two series p, static level} 640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l21 lab=nk1}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=run}
C {lab_pin.sym} 620 30 0 0 {name=l23 lab=k}
C {lab_pin.sym} 620 0 0 0 {name=l24 lab=VDD}
T {series with MP3} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=k}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=run}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=VSS}
T {run clears start: one gate} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l29 lab=k}
C {lab_pin.sym} 580 360 0 0 {name=l30 lab=init}
C {lab_pin.sym} 620 390 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 360 0 0 {name=l32 lab=VSS}
T {init clears both latches} 640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -190 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 880 -160 0 0 {name=l34 lab=sx}
C {lab_pin.sym} 920 -130 0 0 {name=l35 lab=setn_a}
C {lab_pin.sym} 920 -160 0 0 {name=l36 lab=VDD}
T {setn_a = NAND3(sx, k, start_n): arming is not timed, small} 940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=k}
C {lab_pin.sym} 920 30 0 0 {name=l39 lab=setn_a}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=VDD}
T {parallel p} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -320 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -350 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 880 -320 0 0 {name=l42 lab=start_n}
C {lab_pin.sym} 920 -290 0 0 {name=l43 lab=setn_a}
C {lab_pin.sym} 920 -320 0 0 {name=l44 lab=VDD}
T {parallel p: no re-arm while started} 940 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l45 lab=setn_a}
C {lab_pin.sym} 880 200 0 0 {name=l46 lab=sx}
C {lab_pin.sym} 920 230 0 0 {name=l47 lab=ns1}
C {lab_pin.sym} 920 200 0 0 {name=l48 lab=VSS}
T {three series n} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MN6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l49 lab=ns1}
C {lab_pin.sym} 880 360 0 0 {name=l50 lab=k}
C {lab_pin.sym} 920 390 0 0 {name=l51 lab=ns2}
C {lab_pin.sym} 920 360 0 0 {name=l52 lab=VSS}
T {series} 940 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MN7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l53 lab=ns2}
C {lab_pin.sym} 880 520 0 0 {name=l54 lab=start_n}
C {lab_pin.sym} 920 550 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 920 520 0 0 {name=l56 lab=VSS}
T {series} 940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 0 0 {name=MP8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 -160 0 0 {name=l58 lab=setn_a}
C {lab_pin.sym} 1220 -130 0 0 {name=l59 lab=armed}
C {lab_pin.sym} 1220 -160 0 0 {name=l60 lab=VDD}
T {armed = NAND(setn_a, arm_n): drives the AOI22's n input} 1240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=arm_n}
C {lab_pin.sym} 1220 30 0 0 {name=l63 lab=armed}
C {lab_pin.sym} 1220 0 0 0 {name=l64 lab=VDD}
T {parallel p} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l65 lab=armed}
C {lab_pin.sym} 1180 200 0 0 {name=l66 lab=setn_a}
C {lab_pin.sym} 1220 230 0 0 {name=l67 lab=na1}
C {lab_pin.sym} 1220 200 0 0 {name=l68 lab=VSS}
T {two series n: clearing takes two gates, the hold branch one} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MN9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l69 lab=na1}
C {lab_pin.sym} 1180 360 0 0 {name=l70 lab=arm_n}
C {lab_pin.sym} 1220 390 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 360 0 0 {name=l72 lab=VSS}
T {series} 1240 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -320 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -350 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1480 -320 0 0 {name=l74 lab=armed}
C {lab_pin.sym} 1520 -290 0 0 {name=l75 lab=arm_n}
C {lab_pin.sym} 1520 -320 0 0 {name=l76 lab=VDD}
T {arm_n = NAND3(armed, start_n, k): start, run or init clears armed} 1540 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -160 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -190 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1480 -160 0 0 {name=l78 lab=start_n}
C {lab_pin.sym} 1520 -130 0 0 {name=l79 lab=arm_n}
C {lab_pin.sym} 1520 -160 0 0 {name=l80 lab=VDD}
T {parallel p: start clears armed} 1540 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l82 lab=k}
C {lab_pin.sym} 1520 30 0 0 {name=l83 lab=arm_n}
C {lab_pin.sym} 1520 0 0 0 {name=l84 lab=VDD}
T {parallel p: run or init clears armed} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l85 lab=arm_n}
C {lab_pin.sym} 1480 200 0 0 {name=l86 lab=armed}
C {lab_pin.sym} 1520 230 0 0 {name=l87 lab=nb1}
C {lab_pin.sym} 1520 200 0 0 {name=l88 lab=VSS}
T {three series n, holds armed} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=MN11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l89 lab=nb1}
C {lab_pin.sym} 1480 360 0 0 {name=l90 lab=start_n}
C {lab_pin.sym} 1520 390 0 0 {name=l91 lab=nb2}
C {lab_pin.sym} 1520 360 0 0 {name=l92 lab=VSS}
T {series} 1540 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MN12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 0 {name=l93 lab=nb2}
C {lab_pin.sym} 1480 520 0 0 {name=l94 lab=k}
C {lab_pin.sym} 1520 550 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 520 0 0 {name=l96 lab=VSS}
T {series} 1540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -160 0 0 {name=MP13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -190 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1780 -160 0 0 {name=l98 lab=sb}
C {lab_pin.sym} 1820 -130 0 0 {name=l99 lab=pc}
C {lab_pin.sym} 1820 -160 0 0 {name=l100 lab=VDD}
T {AOI22 pull-up: start_n's rise (after run) is not timed} 1840 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -160 0 0 {name=MP14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -190 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 2080 -160 0 0 {name=l102 lab=armed}
C {lab_pin.sym} 2120 -130 0 0 {name=l103 lab=pc}
C {lab_pin.sym} 2120 -160 0 0 {name=l104 lab=VDD}
T {parallel with MP13} 2140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l105 lab=pc}
C {lab_pin.sym} 1780 0 0 0 {name=l106 lab=start}
C {lab_pin.sym} 1820 30 0 0 {name=l107 lab=start_n}
C {lab_pin.sym} 1820 0 0 0 {name=l108 lab=VDD}
T {series branch, start} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l109 lab=pc}
C {lab_pin.sym} 2080 0 0 0 {name=l110 lab=k}
C {lab_pin.sym} 2120 30 0 0 {name=l111 lab=start_n}
C {lab_pin.sym} 2120 0 0 0 {name=l112 lab=VDD}
T {parallel with MP15} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN13 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l113 lab=start_n}
C {lab_pin.sym} 1780 200 0 0 {name=l114 lab=sb}
C {lab_pin.sym} 1820 230 0 0 {name=l115 lab=nc1}
C {lab_pin.sym} 1820 200 0 0 {name=l116 lab=VSS}
T {start edge: sb, the late input, next to the output; 3.6u, as start_n carries about 9 fF of wire to the control block and the latches} 1840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=MN14 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l117 lab=nc1}
C {lab_pin.sym} 1780 360 0 0 {name=l118 lab=armed}
C {lab_pin.sym} 1820 390 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 360 0 0 {name=l120 lab=VSS}
T {armed, static at the edge: nc1 already low; as wide as MN13} 1840 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MN15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l121 lab=start_n}
C {lab_pin.sym} 2080 200 0 0 {name=l122 lab=start}
C {lab_pin.sym} 2120 230 0 0 {name=l123 lab=nc2}
C {lab_pin.sym} 2120 200 0 0 {name=l124 lab=VSS}
T {hold branch: keeps start_n low against sb coupling when the strobe bounces} 2140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 360 0 0 {name=MN16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l125 lab=nc2}
C {lab_pin.sym} 2080 360 0 0 {name=l126 lab=k}
C {lab_pin.sym} 2120 390 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 360 0 0 {name=l128 lab=VSS}
T {series: released by run or init} 2140 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP17 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l130 lab=start_n}
C {lab_pin.sym} 2420 30 0 0 {name=l131 lab=start}
C {lab_pin.sym} 2420 0 0 0 {name=l132 lab=VDD}
T {start = !start_n: one gate to the hold, faster than armed's two-gate clear; 5u, as start drives the ring's start pull-down (XMNF0, 2u) and about 15 fF of wire, and must rise with en (0.3u: start rose 100 ps after en at slow_cold and stage 0's first fall waited on it, 96 ps of latency)} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MN17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l133 lab=start}
C {lab_pin.sym} 2380 200 0 0 {name=l134 lab=start_n}
C {lab_pin.sym} 2420 230 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 2420 200 0 0 {name=l136 lab=VSS}
T {pair to MP17: 0.5u; start's fall is not timed, since idle (hbc_ctrl) turns the ring's start pull-down off first} 2440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l137 lab=sb}
C {lab_pin.sym} 0 730 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 700 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l139 lab=sx}
C {lab_pin.sym} 200 730 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l141 lab=k}
C {lab_pin.sym} 400 730 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 700 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l143 lab=setn_a}
C {lab_pin.sym} 600 730 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 700 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l145 lab=armed}
C {lab_pin.sym} 800 730 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l147 lab=arm_n}
C {lab_pin.sym} 1000 730 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 700 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l149 lab=start}
C {lab_pin.sym} 1200 730 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 700 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l151 lab=pc}
C {lab_pin.sym} 1400 730 0 0 {name=l152 lab=VSS}
T {wire loads} 0 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 700 0 0 {name=C9 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 670 0 0 {name=l153 lab=start_n}
C {lab_pin.sym} 1600 730 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 700 0 0 {name=C10 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=l155 lab=nk1}
C {lab_pin.sym} 1800 730 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 700 0 0 {name=C11 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2000 670 0 0 {name=l157 lab=ns1}
C {lab_pin.sym} 2000 730 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 700 0 0 {name=C12 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2200 670 0 0 {name=l159 lab=ns2}
C {lab_pin.sym} 2200 730 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 700 0 0 {name=C13 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2400 670 0 0 {name=l161 lab=na1}
C {lab_pin.sym} 2400 730 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 700 0 0 {name=C14 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2600 670 0 0 {name=l163 lab=nb1}
C {lab_pin.sym} 2600 730 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 700 0 0 {name=C15 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2800 670 0 0 {name=l165 lab=nb2}
C {lab_pin.sym} 2800 730 0 0 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 700 0 0 {name=C16 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3000 670 0 0 {name=l167 lab=nc1}
C {lab_pin.sym} 3000 730 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C17 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l169 lab=nc2}
C {lab_pin.sym} 0 930 0 0 {name=l170 lab=VSS}
