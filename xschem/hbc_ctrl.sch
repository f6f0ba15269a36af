v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {hbc_ctrl: stop decode, ring enable and the test latch.
run_n = NOR(q0, q15), run = !run_n: the Johnson counter reads q0 = q15 = 0 only in its hold state.
en = NAND3(start_n, run_n, test_n), one gate: high runs the ring.
test_n = !test through a latch open while g = a.(!b + rest) = 1: in the ph2 window (a = 1, b = 0) or at
rest. Leaving test mode thus moves en in the ph2 window, at least 2 ring stage delays before N6 rises
(R4). g_n = NAND(a, NAND(b, rtn)); input clocked inverter open on g, keeper on g_n.
rest = a and b both high for longer than a timer (tm charged from VDD through rhigh into a MIM
capacitor, reset at once when a or b falls), rtn = !rest. Running, a and b are both high for 3 stage delays
only (at most 2.5 ns at the slowest ring, benches/rest_timer.sp), so the timer never fires. It replaces the plan's "en = 0" term:
with en in the latch's gate, test_n = 0 held with a = b = 1 and en = 1 is a second static state that
init cannot clear (no init pin), and the whole circuit's operating point failed to converge on it.
Stop edge: q15 falls -> run_n rises -> en falls; q15 and run_n sit next to the outputs of their stacks.
Wire loads (kit cparasitic) follow the drawn core's extraction (Magic, typical, layout/hbc_core.tcl): 0.5 fF on a node
that two devices share by diffusion or a Metal1 link (the ring's stack and starve nodes, 0.3 to 0.6 fF), 2 fF on a net
to the next column (tap nodes, 1.4 to 3.1 fF), 4 fF on one that reaches two or more columns (ring nodes, 3.4 to 4.8 fF
on 8 to 18 um of Metal3) and 6 fF on one that spans the cell (N0 and N6, 6 fF). A port's wiring inside the cell is
counted here, the run between blocks in hawburstclock.spice.} -100 -720 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=q0}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=q15}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=start_n}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=test}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=a}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=b}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=run}
C {iopin.sym} -400 -160 0 0 {name=p11 lab=idle}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=en}
C {iopin.sym} -300 -80 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -40 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -160 0 0 {name=l2 lab=q0}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=nr1}
C {lab_pin.sym} 20 -160 0 0 {name=l4 lab=VDD}
T {run_n = NOR(q0, q15): q0 is low long before the stop, nr1 precharged} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=nr1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=q15}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=run_n}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VDD}
T {stop edge: q15's fall raises run_n; wide series p} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=run_n}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=q0}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
T {run rises on q0 (hand-off, not timed)} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=MN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l13 lab=run_n}
C {lab_pin.sym} -20 360 0 0 {name=l14 lab=q15}
C {lab_pin.sym} 20 390 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 360 0 0 {name=l16 lab=VSS}
T {parallel n} 40 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=run_n}
C {lab_pin.sym} 320 30 0 0 {name=l19 lab=run}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=VDD}
T {run: drives the trigger's clear across the block} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=run}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=run_n}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=VSS}
T {pair to MP3} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -320 0 0 {name=MP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -350 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -320 0 0 {name=l26 lab=start_n}
C {lab_pin.sym} 620 -290 0 0 {name=l27 lab=en}
C {lab_pin.sym} 620 -320 0 0 {name=l28 lab=VDD}
T {en = NAND3: start edge, start_n falls -> en rises; 4u drives en's 13 fF of wire and ring stage 0's NAND input (1.0u gave 90 ps at slow_cold before the wire loads were re-estimated, 2u 69 ps)} 640 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -160 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -190 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 580 -160 0 0 {name=l30 lab=run_n}
C {lab_pin.sym} 620 -130 0 0 {name=l31 lab=en}
C {lab_pin.sym} 620 -160 0 0 {name=l32 lab=VDD}
T {run_n holds en through the burst} 640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=test_n}
C {lab_pin.sym} 620 30 0 0 {name=l35 lab=en}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=VDD}
T {test mode} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l37 lab=en}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=run_n}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=ne1}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=VSS}
T {stop edge: run_n, the late input, next to the output; three series n} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MN5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l41 lab=ne1}
C {lab_pin.sym} 580 360 0 0 {name=l42 lab=start_n}
C {lab_pin.sym} 620 390 0 0 {name=l43 lab=ne2}
C {lab_pin.sym} 620 360 0 0 {name=l44 lab=VSS}
T {series} 640 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MN6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l45 lab=ne2}
C {lab_pin.sym} 580 520 0 0 {name=l46 lab=test_n}
C {lab_pin.sym} 620 550 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 520 0 0 {name=l48 lab=VSS}
T {series} 640 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=MP7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -190 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 880 -160 0 0 {name=l50 lab=b}
C {lab_pin.sym} 920 -130 0 0 {name=l51 lab=nb}
C {lab_pin.sym} 920 -160 0 0 {name=l52 lab=VDD}
T {nb = NAND(b, rtn): small, light load on the ring tap b} 940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l54 lab=rtn}
C {lab_pin.sym} 920 30 0 0 {name=l55 lab=nb}
C {lab_pin.sym} 920 0 0 0 {name=l56 lab=VDD}
T {parallel p} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l57 lab=nb}
C {lab_pin.sym} 880 200 0 0 {name=l58 lab=b}
C {lab_pin.sym} 920 230 0 0 {name=l59 lab=nn1}
C {lab_pin.sym} 920 200 0 0 {name=l60 lab=VSS}
T {two series n} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l61 lab=nn1}
C {lab_pin.sym} 880 360 0 0 {name=l62 lab=rtn}
C {lab_pin.sym} 920 390 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 920 360 0 0 {name=l64 lab=VSS}
T {series} 940 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 -160 0 0 {name=l66 lab=a}
C {lab_pin.sym} 1220 -130 0 0 {name=l67 lab=g_n}
C {lab_pin.sym} 1220 -160 0 0 {name=l68 lab=VDD}
T {g_n = NAND(a, nb): small, light load on the ring tap a} 1240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l70 lab=nb}
C {lab_pin.sym} 1220 30 0 0 {name=l71 lab=g_n}
C {lab_pin.sym} 1220 0 0 0 {name=l72 lab=VDD}
T {parallel p} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l73 lab=g_n}
C {lab_pin.sym} 1180 200 0 0 {name=l74 lab=a}
C {lab_pin.sym} 1220 230 0 0 {name=l75 lab=ng1}
C {lab_pin.sym} 1220 200 0 0 {name=l76 lab=VSS}
T {two series n: opens on a's rise} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l77 lab=ng1}
C {lab_pin.sym} 1180 360 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 1220 390 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 360 0 0 {name=l80 lab=VSS}
T {series} 1240 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l82 lab=g_n}
C {lab_pin.sym} 1520 30 0 0 {name=l83 lab=g}
C {lab_pin.sym} 1520 0 0 0 {name=l84 lab=VDD}
T {g = !g_n: latch open} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN11 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l85 lab=g}
C {lab_pin.sym} 1480 200 0 0 {name=l86 lab=g_n}
C {lab_pin.sym} 1520 230 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l88 lab=VSS}
T {pair to MP11} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -160 0 0 {name=MP12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -190 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1780 -160 0 0 {name=l90 lab=test}
C {lab_pin.sym} 1820 -130 0 0 {name=l91 lab=tl1}
C {lab_pin.sym} 1820 -160 0 0 {name=l92 lab=VDD}
T {latch input: clocked inverter, beats the keeper well inside the open window} 1840 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l93 lab=tl1}
C {lab_pin.sym} 1780 0 0 0 {name=l94 lab=g_n}
C {lab_pin.sym} 1820 30 0 0 {name=l95 lab=test_n}
C {lab_pin.sym} 1820 0 0 0 {name=l96 lab=VDD}
T {open while g_n = 0} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l97 lab=test_n}
C {lab_pin.sym} 1780 200 0 0 {name=l98 lab=g}
C {lab_pin.sym} 1820 230 0 0 {name=l99 lab=tl2}
C {lab_pin.sym} 1820 200 0 0 {name=l100 lab=VSS}
T {open while g = 1} 1840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=MN13 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l101 lab=tl2}
C {lab_pin.sym} 1780 360 0 0 {name=l102 lab=test}
C {lab_pin.sym} 1820 390 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1820 360 0 0 {name=l104 lab=VSS}
T {series} 1840 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l106 lab=test_n}
C {lab_pin.sym} 2120 30 0 0 {name=l107 lab=tk}
C {lab_pin.sym} 2120 0 0 0 {name=l108 lab=VDD}
T {keeper inverter, small} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MN14 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l109 lab=tk}
C {lab_pin.sym} 2080 200 0 0 {name=l110 lab=test_n}
C {lab_pin.sym} 2120 230 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l112 lab=VSS}
T {pair to MP14} 2140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -160 0 0 {name=MP15 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -190 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 2380 -160 0 0 {name=l114 lab=tk}
C {lab_pin.sym} 2420 -130 0 0 {name=l115 lab=tk1}
C {lab_pin.sym} 2420 -160 0 0 {name=l116 lab=VDD}
T {keeper clocked inverter: weak} 2440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP16 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l117 lab=tk1}
C {lab_pin.sym} 2380 0 0 0 {name=l118 lab=g}
C {lab_pin.sym} 2420 30 0 0 {name=l119 lab=test_n}
C {lab_pin.sym} 2420 0 0 0 {name=l120 lab=VDD}
T {holds while g = 0} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MN15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l121 lab=test_n}
C {lab_pin.sym} 2380 200 0 0 {name=l122 lab=g_n}
C {lab_pin.sym} 2420 230 0 0 {name=l123 lab=tk2}
C {lab_pin.sym} 2420 200 0 0 {name=l124 lab=VSS}
T {holds while g_n = 1} 2440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 360 0 0 {name=MN16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l125 lab=tk2}
C {lab_pin.sym} 2380 360 0 0 {name=l126 lab=tk}
C {lab_pin.sym} 2420 390 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2420 360 0 0 {name=l128 lab=VSS}
T {series} 2440 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l129 lab=run_n}
C {lab_pin.sym} 0 730 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 700 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l131 lab=nb}
C {lab_pin.sym} 200 730 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l133 lab=g_n}
C {lab_pin.sym} 400 730 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 700 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l135 lab=g}
C {lab_pin.sym} 600 730 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 700 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 670 0 0 {name=l137 lab=test_n}
C {lab_pin.sym} 800 730 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 700 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 670 0 0 {name=l139 lab=tk}
C {lab_pin.sym} 1000 730 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -160 0 0 {name=MP17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -190 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 2680 -160 0 0 {name=l142 lab=a}
C {lab_pin.sym} 2720 -130 0 0 {name=l143 lab=abn}
C {lab_pin.sym} 2720 -160 0 0 {name=l144 lab=VDD}
T {abn = NAND(a, b): starts the rest timer, small tap load} 2740 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MP18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 2680 0 0 0 {name=l146 lab=b}
C {lab_pin.sym} 2720 30 0 0 {name=l147 lab=abn}
C {lab_pin.sym} 2720 0 0 0 {name=l148 lab=VDD}
T {parallel p} 2740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=MN17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l149 lab=abn}
C {lab_pin.sym} 2680 200 0 0 {name=l150 lab=a}
C {lab_pin.sym} 2720 230 0 0 {name=l151 lab=na1}
C {lab_pin.sym} 2720 200 0 0 {name=l152 lab=VSS}
T {two series n} 2740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 360 0 0 {name=MN18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 330 0 0 {name=l153 lab=na1}
C {lab_pin.sym} 2680 360 0 0 {name=l154 lab=b}
C {lab_pin.sym} 2720 390 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 2720 360 0 0 {name=l156 lab=VSS}
T {series} 2740 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -160 0 0 {name=MP19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -190 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 2980 -160 0 0 {name=l158 lab=abn}
C {lab_pin.sym} 3020 -130 0 0 {name=l159 lab=t1}
C {lab_pin.sym} 3020 -160 0 0 {name=l160 lab=VDD}
T {timer switch: charges tm while a = b = 1} 3040 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3020 0 0 0 {name=RT w=0.5e-6 l=70e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3020 -30 0 0 {name=l161 lab=t1}
C {lab_pin.sym} 3020 30 0 0 {name=l163 lab=tm}
T {timer resistor: 150 sq of rhigh, about 200 kohm. With CT the timer is an RC of the kit's passives that fires at a fixed fraction of VDD, so its delay does not follow the devices' speed as the ring's overlap does; rhigh (-2300 ppm/K) lengthens it when cold. rest_timer (signoff/crossings.toml, schematic): 5.0 ns at ss, 1.2 V, 27 C with bcs passives to 9.6 ns at ff, 1.32 V, -40 C with wcs, 2.8 to 4.0 times the overlap; 3.8 ns at fast_hot (1.98 times), 12.2 ns at slow_cold, the longest. A long timer only holds the latch shut after the ring stops: tester mode entered within that time starts that much later} 3040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MN19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l165 lab=tm}
C {lab_pin.sym} 2980 200 0 0 {name=l166 lab=abn}
C {lab_pin.sym} 3020 230 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 3020 200 0 0 {name=l168 lab=VSS}
T {timer reset: empties tm within one stage delay of a or b falling} 3040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2980 430 0 0 {name=CT model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2980 400 0 0 {name=l170 lab=tm}
C {lab_pin.sym} 2980 460 0 0 {name=l169 lab=VSS}
T {timer capacitor: MIM, about 30 fF} 3040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MP21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 3280 0 0 0 {name=l174 lab=tm}
C {lab_pin.sym} 3320 30 0 0 {name=l175 lab=rtn}
C {lab_pin.sym} 3320 0 0 0 {name=l176 lab=VDD}
T {rtn = !rest} 3340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 200 0 0 {name=MN20 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 0 {name=l177 lab=rtn}
C {lab_pin.sym} 3280 200 0 0 {name=l178 lab=tm}
C {lab_pin.sym} 3320 230 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 3320 200 0 0 {name=l180 lab=VSS}
T {pair to MP21} 3340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 700 0 0 {name=C7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l181 lab=abn}
C {lab_pin.sym} 1200 730 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 700 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 670 0 0 {name=l183 lab=tm}
C {lab_pin.sym} 1400 730 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 700 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 670 0 0 {name=l185 lab=rtn}
C {lab_pin.sym} 1600 730 0 0 {name=l186 lab=VSS}
T {wire loads} 0 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 700 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=l187 lab=en}
C {lab_pin.sym} 1800 730 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 700 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 670 0 0 {name=l189 lab=run}
C {lab_pin.sym} 2000 730 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 700 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 670 0 0 {name=l191 lab=a}
C {lab_pin.sym} 2200 730 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 700 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 670 0 0 {name=l193 lab=b}
C {lab_pin.sym} 2400 730 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 700 0 0 {name=C14 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2600 670 0 0 {name=l195 lab=nr1}
C {lab_pin.sym} 2600 730 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2800 700 0 0 {name=C15 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2800 670 0 0 {name=l197 lab=ne1}
C {lab_pin.sym} 2800 730 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 700 0 0 {name=C16 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 3000 670 0 0 {name=l199 lab=ne2}
C {lab_pin.sym} 3000 730 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=C17 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l201 lab=nn1}
C {lab_pin.sym} 0 930 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 900 0 0 {name=C18 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l203 lab=ng1}
C {lab_pin.sym} 200 930 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=C19 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l205 lab=tl1}
C {lab_pin.sym} 400 930 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=C20 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l207 lab=tl2}
C {lab_pin.sym} 600 930 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=C21 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l209 lab=tk1}
C {lab_pin.sym} 800 930 0 0 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=C22 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l211 lab=tk2}
C {lab_pin.sym} 1000 930 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=C23 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l213 lab=na1}
C {lab_pin.sym} 1200 930 0 0 {name=l214 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 900 0 0 {name=C24 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l215 lab=t1}
C {lab_pin.sym} 1400 930 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MP22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l222 lab=run}
C {lab_pin.sym} 3620 0 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 3620 30 0 0 {name=l224 lab=idle}
T {idle = !run, for the ring's start pull-down: a copy of run_n that keeps run_n's stop edge light; its rise at the burst's end is not timed} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MN21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l225 lab=idle}
C {lab_pin.sym} 3580 200 0 0 {name=l226 lab=run}
C {lab_pin.sym} 3620 230 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 3620 200 0 0 {name=l228 lab=VSS}
T {idle falls as run rises and cuts the start pull-down off before ring stage 0 falls again (1.0 to 1.9 ns ahead at the corners): 1u into about 17 fF of wiring to the core and MNG0's gate} 3640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 900 0 0 {name=C25 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l229 lab=idle}
C {lab_pin.sym} 1600 930 0 0 {name=l230 lab=VSS}
