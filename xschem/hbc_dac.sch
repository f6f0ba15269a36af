v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hbc_dac: 5-bit binary current trim. Itot = Ibase + code Iu + Ivdd flows in the PMOS diode MVP (vbp);
MVM copies half of it into the NMOS diode MVN (vbn). Units mirror nbias (hbc_bias' strong-inversion
diode, 28 units wide): Iu = about 0.08 uA at typical, Ibase = 24 Iu; Ivdd = vbp / RV, about 0.6 uA at 1.2 V.
Ilsb = Iu is about 3% of the code-0 current (Ibase + Ivdd): f31/f0 = 1.69 to 1.98 at 1.2 V, 27 C over
typical, slow, fast and the two crossings (trim bench). Each unit's current is steered to vbp or to
a dump diode, so a code step leaves nbias undisturbed. DAC current at rest 7 uA at code 11.
Ivdd is the VDD-proportional share (about 15% at mid code): at a fixed current the ring slows with VDD
at ff and speeds up at ss, so the share balances the two. Drift at the trimmed code, worst of
VDD 1.08/1.32 and -40/27/85 C (drift bench): typical 9.0%, slow_cold 14.1%, fast_hot 7.2%.
Each unit is its own instance (own mismatch draw): sigma(Iu)/Iu about 1.7% (Avt 3.9 mV um, 10 um2),
so sigma(step) at the 15->16 carry is about sqrt(31) x 1.7% = 0.1 of a step.} -520 -1000 0 0 0.25 0.25 {}
C {iopin.sym} -500 -700 0 0 {name=p1 lab=nbias}
C {iopin.sym} -500 -670 0 0 {name=p2 lab=code4}
C {iopin.sym} -500 -640 0 0 {name=p3 lab=code3}
C {iopin.sym} -500 -610 0 0 {name=p4 lab=code2}
C {iopin.sym} -500 -580 0 0 {name=p5 lab=code1}
C {iopin.sym} -500 -550 0 0 {name=p6 lab=code0}
C {iopin.sym} -500 -520 0 0 {name=p7 lab=vbn}
C {iopin.sym} -500 -490 0 0 {name=p8 lab=vbp}
C {iopin.sym} -500 -460 0 0 {name=p9 lab=VDD}
C {iopin.sym} -500 -430 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MVP l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -600 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -570 0 0 {name=l4 lab=vbp}
T {MVP: vbp diode, 2.7..5 uA; the ring's PMOS starve devices are 1.55x (1.55u/0.5u); L = 0.5u keeps
the vbp node small, so it settles in ns after a code step} 40 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MVM l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 220 -600 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -570 0 0 {name=l8 lab=vbn}
T {MVM: half of MVP, saves DAC current} 240 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -440 0 0 {name=MVN l=0.5u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -470 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 180 -440 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 220 -440 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 -410 0 0 {name=l12 lab=VSS}
T {MVN: vbn diode at Itot/2; ring NMOS starve 0.77u/0.5u = 3.1x} 240 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -440 0 0 {name=MBASE l=20u w=12u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} -20 -440 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 20 -440 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -410 0 0 {name=l16 lab=VSS}
T {MBASE: base current, 24 unit fingers (0.5u/20u each)} -200 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -440 0 0 {name=RV w=0.5e-6 l=2000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -470 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 400 -410 0 0 {name=l18 lab=VSS}
T {RV: 4000 sq rppd, about 1 Mohm: Ivdd = vbp / RV = 0.6 uA at 1.2 V (rppd +170 ppm/K)} 420 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -440 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 -470 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 700 -410 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 -440 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 780 -470 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 780 -410 0 0 {name=l22 lab=VSS}
T {wire loads: vbp runs over the 32 switch drains (3 fF), vbn 1 fF, each unit drain 0.5 fF} 700 -520 0 0 0.2 0.2 {}
T {Units: NMOS 0.5u/20u (Vov about 0.1 V, 10 um2 for matching), one instance each. Each unit's
current is steered: MS (0.3u/0.13u, gate code) to vbp, or MD (0.3u/0.13u, gate code inverted)
to the dump diode MVD; Vds about 10 mV when on.} 0 -230 0 0 0.2 0.2 {}
T {bit 0: 1 unit} -200 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MS0_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MU0_1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 80 0 0 0 {name=CD0_1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=la0_1 lab=vbp}
C {lab_pin.sym} -20 -60 0 0 {name=lb0_1 lab=code0}
C {lab_pin.sym} 20 -60 0 0 {name=lc0_1 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=ld0_1 lab=d0_1}
C {lab_pin.sym} -20 0 0 0 {name=le0_1 lab=nbias}
C {lab_pin.sym} 20 0 0 0 {name=lf0_1 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=lg0_1 lab=VSS}
C {lab_pin.sym} 80 -30 0 0 {name=lh0_1 lab=d0_1}
C {lab_pin.sym} 80 30 0 0 {name=li0_1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -60 0 0 {name=MD0_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -90 0 0 {name=lj0_1 lab=dump}
C {lab_pin.sym} 40 -60 0 0 {name=lk0_1 lab=codeb0}
C {lab_pin.sym} 80 -60 0 0 {name=ll0_1 lab=VSS}
T {bit 1: 2 units} -200 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MS1_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MU1_1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 80 200 0 0 {name=CD1_1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=la1_1 lab=vbp}
C {lab_pin.sym} -20 140 0 0 {name=lb1_1 lab=code1}
C {lab_pin.sym} 20 140 0 0 {name=lc1_1 lab=VSS}
C {lab_pin.sym} 20 170 0 0 {name=ld1_1 lab=d1_1}
C {lab_pin.sym} -20 200 0 0 {name=le1_1 lab=nbias}
C {lab_pin.sym} 20 200 0 0 {name=lf1_1 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=lg1_1 lab=VSS}
C {lab_pin.sym} 80 170 0 0 {name=lh1_1 lab=d1_1}
C {lab_pin.sym} 80 230 0 0 {name=li1_1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 140 0 0 {name=MD1_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 110 0 0 {name=lj1_1 lab=dump}
C {lab_pin.sym} 40 140 0 0 {name=lk1_1 lab=codeb1}
C {lab_pin.sym} 80 140 0 0 {name=ll1_1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 140 0 0 {name=MS1_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 200 0 0 {name=MU1_2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=CD1_2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 140 110 0 0 {name=la1_2 lab=vbp}
C {lab_pin.sym} 100 140 0 0 {name=lb1_2 lab=code1}
C {lab_pin.sym} 140 140 0 0 {name=lc1_2 lab=VSS}
C {lab_pin.sym} 140 170 0 0 {name=ld1_2 lab=d1_2}
C {lab_pin.sym} 100 200 0 0 {name=le1_2 lab=nbias}
C {lab_pin.sym} 140 200 0 0 {name=lf1_2 lab=VSS}
C {lab_pin.sym} 140 230 0 0 {name=lg1_2 lab=VSS}
C {lab_pin.sym} 200 170 0 0 {name=lh1_2 lab=d1_2}
C {lab_pin.sym} 200 230 0 0 {name=li1_2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 140 0 0 {name=MD1_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 110 0 0 {name=lj1_2 lab=dump}
C {lab_pin.sym} 160 140 0 0 {name=lk1_2 lab=codeb1}
C {lab_pin.sym} 200 140 0 0 {name=ll1_2 lab=VSS}
T {bit 2: 4 units} -200 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MS2_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MU2_1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 80 400 0 0 {name=CD2_1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=la2_1 lab=vbp}
C {lab_pin.sym} -20 340 0 0 {name=lb2_1 lab=code2}
C {lab_pin.sym} 20 340 0 0 {name=lc2_1 lab=VSS}
C {lab_pin.sym} 20 370 0 0 {name=ld2_1 lab=d2_1}
C {lab_pin.sym} -20 400 0 0 {name=le2_1 lab=nbias}
C {lab_pin.sym} 20 400 0 0 {name=lf2_1 lab=VSS}
C {lab_pin.sym} 20 430 0 0 {name=lg2_1 lab=VSS}
C {lab_pin.sym} 80 370 0 0 {name=lh2_1 lab=d2_1}
C {lab_pin.sym} 80 430 0 0 {name=li2_1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 340 0 0 {name=MD2_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 310 0 0 {name=lj2_1 lab=dump}
C {lab_pin.sym} 40 340 0 0 {name=lk2_1 lab=codeb2}
C {lab_pin.sym} 80 340 0 0 {name=ll2_1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 340 0 0 {name=MS2_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 400 0 0 {name=MU2_2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=CD2_2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 140 310 0 0 {name=la2_2 lab=vbp}
C {lab_pin.sym} 100 340 0 0 {name=lb2_2 lab=code2}
C {lab_pin.sym} 140 340 0 0 {name=lc2_2 lab=VSS}
C {lab_pin.sym} 140 370 0 0 {name=ld2_2 lab=d2_2}
C {lab_pin.sym} 100 400 0 0 {name=le2_2 lab=nbias}
C {lab_pin.sym} 140 400 0 0 {name=lf2_2 lab=VSS}
C {lab_pin.sym} 140 430 0 0 {name=lg2_2 lab=VSS}
C {lab_pin.sym} 200 370 0 0 {name=lh2_2 lab=d2_2}
C {lab_pin.sym} 200 430 0 0 {name=li2_2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 340 0 0 {name=MD2_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 310 0 0 {name=lj2_2 lab=dump}
C {lab_pin.sym} 160 340 0 0 {name=lk2_2 lab=codeb2}
C {lab_pin.sym} 200 340 0 0 {name=ll2_2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 340 0 0 {name=MS2_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=MU2_3 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 400 0 0 {name=CD2_3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 260 310 0 0 {name=la2_3 lab=vbp}
C {lab_pin.sym} 220 340 0 0 {name=lb2_3 lab=code2}
C {lab_pin.sym} 260 340 0 0 {name=lc2_3 lab=VSS}
C {lab_pin.sym} 260 370 0 0 {name=ld2_3 lab=d2_3}
C {lab_pin.sym} 220 400 0 0 {name=le2_3 lab=nbias}
C {lab_pin.sym} 260 400 0 0 {name=lf2_3 lab=VSS}
C {lab_pin.sym} 260 430 0 0 {name=lg2_3 lab=VSS}
C {lab_pin.sym} 320 370 0 0 {name=lh2_3 lab=d2_3}
C {lab_pin.sym} 320 430 0 0 {name=li2_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=MD2_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 310 0 0 {name=lj2_3 lab=dump}
C {lab_pin.sym} 280 340 0 0 {name=lk2_3 lab=codeb2}
C {lab_pin.sym} 320 340 0 0 {name=ll2_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 340 0 0 {name=MS2_4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 400 0 0 {name=MU2_4 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 400 0 0 {name=CD2_4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 380 310 0 0 {name=la2_4 lab=vbp}
C {lab_pin.sym} 340 340 0 0 {name=lb2_4 lab=code2}
C {lab_pin.sym} 380 340 0 0 {name=lc2_4 lab=VSS}
C {lab_pin.sym} 380 370 0 0 {name=ld2_4 lab=d2_4}
C {lab_pin.sym} 340 400 0 0 {name=le2_4 lab=nbias}
C {lab_pin.sym} 380 400 0 0 {name=lf2_4 lab=VSS}
C {lab_pin.sym} 380 430 0 0 {name=lg2_4 lab=VSS}
C {lab_pin.sym} 440 370 0 0 {name=lh2_4 lab=d2_4}
C {lab_pin.sym} 440 430 0 0 {name=li2_4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 340 0 0 {name=MD2_4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 310 0 0 {name=lj2_4 lab=dump}
C {lab_pin.sym} 400 340 0 0 {name=lk2_4 lab=codeb2}
C {lab_pin.sym} 440 340 0 0 {name=ll2_4 lab=VSS}
T {bit 3: 8 units} -200 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MS3_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MU3_1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 80 600 0 0 {name=CD3_1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=la3_1 lab=vbp}
C {lab_pin.sym} -20 540 0 0 {name=lb3_1 lab=code3}
C {lab_pin.sym} 20 540 0 0 {name=lc3_1 lab=VSS}
C {lab_pin.sym} 20 570 0 0 {name=ld3_1 lab=d3_1}
C {lab_pin.sym} -20 600 0 0 {name=le3_1 lab=nbias}
C {lab_pin.sym} 20 600 0 0 {name=lf3_1 lab=VSS}
C {lab_pin.sym} 20 630 0 0 {name=lg3_1 lab=VSS}
C {lab_pin.sym} 80 570 0 0 {name=lh3_1 lab=d3_1}
C {lab_pin.sym} 80 630 0 0 {name=li3_1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 540 0 0 {name=MD3_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 510 0 0 {name=lj3_1 lab=dump}
C {lab_pin.sym} 40 540 0 0 {name=lk3_1 lab=codeb3}
C {lab_pin.sym} 80 540 0 0 {name=ll3_1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 540 0 0 {name=MS3_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 600 0 0 {name=MU3_2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=CD3_2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 140 510 0 0 {name=la3_2 lab=vbp}
C {lab_pin.sym} 100 540 0 0 {name=lb3_2 lab=code3}
C {lab_pin.sym} 140 540 0 0 {name=lc3_2 lab=VSS}
C {lab_pin.sym} 140 570 0 0 {name=ld3_2 lab=d3_2}
C {lab_pin.sym} 100 600 0 0 {name=le3_2 lab=nbias}
C {lab_pin.sym} 140 600 0 0 {name=lf3_2 lab=VSS}
C {lab_pin.sym} 140 630 0 0 {name=lg3_2 lab=VSS}
C {lab_pin.sym} 200 570 0 0 {name=lh3_2 lab=d3_2}
C {lab_pin.sym} 200 630 0 0 {name=li3_2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 540 0 0 {name=MD3_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 510 0 0 {name=lj3_2 lab=dump}
C {lab_pin.sym} 160 540 0 0 {name=lk3_2 lab=codeb3}
C {lab_pin.sym} 200 540 0 0 {name=ll3_2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 540 0 0 {name=MS3_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=MU3_3 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 600 0 0 {name=CD3_3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 260 510 0 0 {name=la3_3 lab=vbp}
C {lab_pin.sym} 220 540 0 0 {name=lb3_3 lab=code3}
C {lab_pin.sym} 260 540 0 0 {name=lc3_3 lab=VSS}
C {lab_pin.sym} 260 570 0 0 {name=ld3_3 lab=d3_3}
C {lab_pin.sym} 220 600 0 0 {name=le3_3 lab=nbias}
C {lab_pin.sym} 260 600 0 0 {name=lf3_3 lab=VSS}
C {lab_pin.sym} 260 630 0 0 {name=lg3_3 lab=VSS}
C {lab_pin.sym} 320 570 0 0 {name=lh3_3 lab=d3_3}
C {lab_pin.sym} 320 630 0 0 {name=li3_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=MD3_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 0 {name=lj3_3 lab=dump}
C {lab_pin.sym} 280 540 0 0 {name=lk3_3 lab=codeb3}
C {lab_pin.sym} 320 540 0 0 {name=ll3_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 540 0 0 {name=MS3_4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=MU3_4 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 600 0 0 {name=CD3_4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 380 510 0 0 {name=la3_4 lab=vbp}
C {lab_pin.sym} 340 540 0 0 {name=lb3_4 lab=code3}
C {lab_pin.sym} 380 540 0 0 {name=lc3_4 lab=VSS}
C {lab_pin.sym} 380 570 0 0 {name=ld3_4 lab=d3_4}
C {lab_pin.sym} 340 600 0 0 {name=le3_4 lab=nbias}
C {lab_pin.sym} 380 600 0 0 {name=lf3_4 lab=VSS}
C {lab_pin.sym} 380 630 0 0 {name=lg3_4 lab=VSS}
C {lab_pin.sym} 440 570 0 0 {name=lh3_4 lab=d3_4}
C {lab_pin.sym} 440 630 0 0 {name=li3_4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 540 0 0 {name=MD3_4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 510 0 0 {name=lj3_4 lab=dump}
C {lab_pin.sym} 400 540 0 0 {name=lk3_4 lab=codeb3}
C {lab_pin.sym} 440 540 0 0 {name=ll3_4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 540 0 0 {name=MS3_5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=MU3_5 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 600 0 0 {name=CD3_5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 500 510 0 0 {name=la3_5 lab=vbp}
C {lab_pin.sym} 460 540 0 0 {name=lb3_5 lab=code3}
C {lab_pin.sym} 500 540 0 0 {name=lc3_5 lab=VSS}
C {lab_pin.sym} 500 570 0 0 {name=ld3_5 lab=d3_5}
C {lab_pin.sym} 460 600 0 0 {name=le3_5 lab=nbias}
C {lab_pin.sym} 500 600 0 0 {name=lf3_5 lab=VSS}
C {lab_pin.sym} 500 630 0 0 {name=lg3_5 lab=VSS}
C {lab_pin.sym} 560 570 0 0 {name=lh3_5 lab=d3_5}
C {lab_pin.sym} 560 630 0 0 {name=li3_5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 540 0 0 {name=MD3_5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 510 0 0 {name=lj3_5 lab=dump}
C {lab_pin.sym} 520 540 0 0 {name=lk3_5 lab=codeb3}
C {lab_pin.sym} 560 540 0 0 {name=ll3_5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=MS3_6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MU3_6 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 680 600 0 0 {name=CD3_6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=la3_6 lab=vbp}
C {lab_pin.sym} 580 540 0 0 {name=lb3_6 lab=code3}
C {lab_pin.sym} 620 540 0 0 {name=lc3_6 lab=VSS}
C {lab_pin.sym} 620 570 0 0 {name=ld3_6 lab=d3_6}
C {lab_pin.sym} 580 600 0 0 {name=le3_6 lab=nbias}
C {lab_pin.sym} 620 600 0 0 {name=lf3_6 lab=VSS}
C {lab_pin.sym} 620 630 0 0 {name=lg3_6 lab=VSS}
C {lab_pin.sym} 680 570 0 0 {name=lh3_6 lab=d3_6}
C {lab_pin.sym} 680 630 0 0 {name=li3_6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 540 0 0 {name=MD3_6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 510 0 0 {name=lj3_6 lab=dump}
C {lab_pin.sym} 640 540 0 0 {name=lk3_6 lab=codeb3}
C {lab_pin.sym} 680 540 0 0 {name=ll3_6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 540 0 0 {name=MS3_7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MU3_7 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=CD3_7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 740 510 0 0 {name=la3_7 lab=vbp}
C {lab_pin.sym} 700 540 0 0 {name=lb3_7 lab=code3}
C {lab_pin.sym} 740 540 0 0 {name=lc3_7 lab=VSS}
C {lab_pin.sym} 740 570 0 0 {name=ld3_7 lab=d3_7}
C {lab_pin.sym} 700 600 0 0 {name=le3_7 lab=nbias}
C {lab_pin.sym} 740 600 0 0 {name=lf3_7 lab=VSS}
C {lab_pin.sym} 740 630 0 0 {name=lg3_7 lab=VSS}
C {lab_pin.sym} 800 570 0 0 {name=lh3_7 lab=d3_7}
C {lab_pin.sym} 800 630 0 0 {name=li3_7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 540 0 0 {name=MD3_7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 510 0 0 {name=lj3_7 lab=dump}
C {lab_pin.sym} 760 540 0 0 {name=lk3_7 lab=codeb3}
C {lab_pin.sym} 800 540 0 0 {name=ll3_7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 540 0 0 {name=MS3_8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MU3_8 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 920 600 0 0 {name=CD3_8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 860 510 0 0 {name=la3_8 lab=vbp}
C {lab_pin.sym} 820 540 0 0 {name=lb3_8 lab=code3}
C {lab_pin.sym} 860 540 0 0 {name=lc3_8 lab=VSS}
C {lab_pin.sym} 860 570 0 0 {name=ld3_8 lab=d3_8}
C {lab_pin.sym} 820 600 0 0 {name=le3_8 lab=nbias}
C {lab_pin.sym} 860 600 0 0 {name=lf3_8 lab=VSS}
C {lab_pin.sym} 860 630 0 0 {name=lg3_8 lab=VSS}
C {lab_pin.sym} 920 570 0 0 {name=lh3_8 lab=d3_8}
C {lab_pin.sym} 920 630 0 0 {name=li3_8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 540 0 0 {name=MD3_8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 0 {name=lj3_8 lab=dump}
C {lab_pin.sym} 880 540 0 0 {name=lk3_8 lab=codeb3}
C {lab_pin.sym} 920 540 0 0 {name=ll3_8 lab=VSS}
T {bit 4: 16 units} -200 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MS4_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MU4_1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 80 800 0 0 {name=CD4_1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=la4_1 lab=vbp}
C {lab_pin.sym} -20 740 0 0 {name=lb4_1 lab=code4}
C {lab_pin.sym} 20 740 0 0 {name=lc4_1 lab=VSS}
C {lab_pin.sym} 20 770 0 0 {name=ld4_1 lab=d4_1}
C {lab_pin.sym} -20 800 0 0 {name=le4_1 lab=nbias}
C {lab_pin.sym} 20 800 0 0 {name=lf4_1 lab=VSS}
C {lab_pin.sym} 20 830 0 0 {name=lg4_1 lab=VSS}
C {lab_pin.sym} 80 770 0 0 {name=lh4_1 lab=d4_1}
C {lab_pin.sym} 80 830 0 0 {name=li4_1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 740 0 0 {name=MD4_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 710 0 0 {name=lj4_1 lab=dump}
C {lab_pin.sym} 40 740 0 0 {name=lk4_1 lab=codeb4}
C {lab_pin.sym} 80 740 0 0 {name=ll4_1 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 740 0 0 {name=MS4_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 800 0 0 {name=MU4_2 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=CD4_2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 140 710 0 0 {name=la4_2 lab=vbp}
C {lab_pin.sym} 100 740 0 0 {name=lb4_2 lab=code4}
C {lab_pin.sym} 140 740 0 0 {name=lc4_2 lab=VSS}
C {lab_pin.sym} 140 770 0 0 {name=ld4_2 lab=d4_2}
C {lab_pin.sym} 100 800 0 0 {name=le4_2 lab=nbias}
C {lab_pin.sym} 140 800 0 0 {name=lf4_2 lab=VSS}
C {lab_pin.sym} 140 830 0 0 {name=lg4_2 lab=VSS}
C {lab_pin.sym} 200 770 0 0 {name=lh4_2 lab=d4_2}
C {lab_pin.sym} 200 830 0 0 {name=li4_2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 740 0 0 {name=MD4_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 710 0 0 {name=lj4_2 lab=dump}
C {lab_pin.sym} 160 740 0 0 {name=lk4_2 lab=codeb4}
C {lab_pin.sym} 200 740 0 0 {name=ll4_2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 740 0 0 {name=MS4_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 800 0 0 {name=MU4_3 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 800 0 0 {name=CD4_3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 260 710 0 0 {name=la4_3 lab=vbp}
C {lab_pin.sym} 220 740 0 0 {name=lb4_3 lab=code4}
C {lab_pin.sym} 260 740 0 0 {name=lc4_3 lab=VSS}
C {lab_pin.sym} 260 770 0 0 {name=ld4_3 lab=d4_3}
C {lab_pin.sym} 220 800 0 0 {name=le4_3 lab=nbias}
C {lab_pin.sym} 260 800 0 0 {name=lf4_3 lab=VSS}
C {lab_pin.sym} 260 830 0 0 {name=lg4_3 lab=VSS}
C {lab_pin.sym} 320 770 0 0 {name=lh4_3 lab=d4_3}
C {lab_pin.sym} 320 830 0 0 {name=li4_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 740 0 0 {name=MD4_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 710 0 0 {name=lj4_3 lab=dump}
C {lab_pin.sym} 280 740 0 0 {name=lk4_3 lab=codeb4}
C {lab_pin.sym} 320 740 0 0 {name=ll4_3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 740 0 0 {name=MS4_4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=MU4_4 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 440 800 0 0 {name=CD4_4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 380 710 0 0 {name=la4_4 lab=vbp}
C {lab_pin.sym} 340 740 0 0 {name=lb4_4 lab=code4}
C {lab_pin.sym} 380 740 0 0 {name=lc4_4 lab=VSS}
C {lab_pin.sym} 380 770 0 0 {name=ld4_4 lab=d4_4}
C {lab_pin.sym} 340 800 0 0 {name=le4_4 lab=nbias}
C {lab_pin.sym} 380 800 0 0 {name=lf4_4 lab=VSS}
C {lab_pin.sym} 380 830 0 0 {name=lg4_4 lab=VSS}
C {lab_pin.sym} 440 770 0 0 {name=lh4_4 lab=d4_4}
C {lab_pin.sym} 440 830 0 0 {name=li4_4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 740 0 0 {name=MD4_4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 710 0 0 {name=lj4_4 lab=dump}
C {lab_pin.sym} 400 740 0 0 {name=lk4_4 lab=codeb4}
C {lab_pin.sym} 440 740 0 0 {name=ll4_4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 740 0 0 {name=MS4_5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=MU4_5 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 800 0 0 {name=CD4_5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 500 710 0 0 {name=la4_5 lab=vbp}
C {lab_pin.sym} 460 740 0 0 {name=lb4_5 lab=code4}
C {lab_pin.sym} 500 740 0 0 {name=lc4_5 lab=VSS}
C {lab_pin.sym} 500 770 0 0 {name=ld4_5 lab=d4_5}
C {lab_pin.sym} 460 800 0 0 {name=le4_5 lab=nbias}
C {lab_pin.sym} 500 800 0 0 {name=lf4_5 lab=VSS}
C {lab_pin.sym} 500 830 0 0 {name=lg4_5 lab=VSS}
C {lab_pin.sym} 560 770 0 0 {name=lh4_5 lab=d4_5}
C {lab_pin.sym} 560 830 0 0 {name=li4_5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 740 0 0 {name=MD4_5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 710 0 0 {name=lj4_5 lab=dump}
C {lab_pin.sym} 520 740 0 0 {name=lk4_5 lab=codeb4}
C {lab_pin.sym} 560 740 0 0 {name=ll4_5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 740 0 0 {name=MS4_6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MU4_6 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 680 800 0 0 {name=CD4_6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 620 710 0 0 {name=la4_6 lab=vbp}
C {lab_pin.sym} 580 740 0 0 {name=lb4_6 lab=code4}
C {lab_pin.sym} 620 740 0 0 {name=lc4_6 lab=VSS}
C {lab_pin.sym} 620 770 0 0 {name=ld4_6 lab=d4_6}
C {lab_pin.sym} 580 800 0 0 {name=le4_6 lab=nbias}
C {lab_pin.sym} 620 800 0 0 {name=lf4_6 lab=VSS}
C {lab_pin.sym} 620 830 0 0 {name=lg4_6 lab=VSS}
C {lab_pin.sym} 680 770 0 0 {name=lh4_6 lab=d4_6}
C {lab_pin.sym} 680 830 0 0 {name=li4_6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 740 0 0 {name=MD4_6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 710 0 0 {name=lj4_6 lab=dump}
C {lab_pin.sym} 640 740 0 0 {name=lk4_6 lab=codeb4}
C {lab_pin.sym} 680 740 0 0 {name=ll4_6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 740 0 0 {name=MS4_7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MU4_7 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 800 0 0 {name=CD4_7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 740 710 0 0 {name=la4_7 lab=vbp}
C {lab_pin.sym} 700 740 0 0 {name=lb4_7 lab=code4}
C {lab_pin.sym} 740 740 0 0 {name=lc4_7 lab=VSS}
C {lab_pin.sym} 740 770 0 0 {name=ld4_7 lab=d4_7}
C {lab_pin.sym} 700 800 0 0 {name=le4_7 lab=nbias}
C {lab_pin.sym} 740 800 0 0 {name=lf4_7 lab=VSS}
C {lab_pin.sym} 740 830 0 0 {name=lg4_7 lab=VSS}
C {lab_pin.sym} 800 770 0 0 {name=lh4_7 lab=d4_7}
C {lab_pin.sym} 800 830 0 0 {name=li4_7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 740 0 0 {name=MD4_7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 710 0 0 {name=lj4_7 lab=dump}
C {lab_pin.sym} 760 740 0 0 {name=lk4_7 lab=codeb4}
C {lab_pin.sym} 800 740 0 0 {name=ll4_7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 740 0 0 {name=MS4_8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MU4_8 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 920 800 0 0 {name=CD4_8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 860 710 0 0 {name=la4_8 lab=vbp}
C {lab_pin.sym} 820 740 0 0 {name=lb4_8 lab=code4}
C {lab_pin.sym} 860 740 0 0 {name=lc4_8 lab=VSS}
C {lab_pin.sym} 860 770 0 0 {name=ld4_8 lab=d4_8}
C {lab_pin.sym} 820 800 0 0 {name=le4_8 lab=nbias}
C {lab_pin.sym} 860 800 0 0 {name=lf4_8 lab=VSS}
C {lab_pin.sym} 860 830 0 0 {name=lg4_8 lab=VSS}
C {lab_pin.sym} 920 770 0 0 {name=lh4_8 lab=d4_8}
C {lab_pin.sym} 920 830 0 0 {name=li4_8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 740 0 0 {name=MD4_8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 710 0 0 {name=lj4_8 lab=dump}
C {lab_pin.sym} 880 740 0 0 {name=lk4_8 lab=codeb4}
C {lab_pin.sym} 920 740 0 0 {name=ll4_8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 740 0 0 {name=MS4_9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MU4_9 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1040 800 0 0 {name=CD4_9 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 980 710 0 0 {name=la4_9 lab=vbp}
C {lab_pin.sym} 940 740 0 0 {name=lb4_9 lab=code4}
C {lab_pin.sym} 980 740 0 0 {name=lc4_9 lab=VSS}
C {lab_pin.sym} 980 770 0 0 {name=ld4_9 lab=d4_9}
C {lab_pin.sym} 940 800 0 0 {name=le4_9 lab=nbias}
C {lab_pin.sym} 980 800 0 0 {name=lf4_9 lab=VSS}
C {lab_pin.sym} 980 830 0 0 {name=lg4_9 lab=VSS}
C {lab_pin.sym} 1040 770 0 0 {name=lh4_9 lab=d4_9}
C {lab_pin.sym} 1040 830 0 0 {name=li4_9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 740 0 0 {name=MD4_9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 710 0 0 {name=lj4_9 lab=dump}
C {lab_pin.sym} 1000 740 0 0 {name=lk4_9 lab=codeb4}
C {lab_pin.sym} 1040 740 0 0 {name=ll4_9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 740 0 0 {name=MS4_10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=MU4_10 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1160 800 0 0 {name=CD4_10 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1100 710 0 0 {name=la4_10 lab=vbp}
C {lab_pin.sym} 1060 740 0 0 {name=lb4_10 lab=code4}
C {lab_pin.sym} 1100 740 0 0 {name=lc4_10 lab=VSS}
C {lab_pin.sym} 1100 770 0 0 {name=ld4_10 lab=d4_10}
C {lab_pin.sym} 1060 800 0 0 {name=le4_10 lab=nbias}
C {lab_pin.sym} 1100 800 0 0 {name=lf4_10 lab=VSS}
C {lab_pin.sym} 1100 830 0 0 {name=lg4_10 lab=VSS}
C {lab_pin.sym} 1160 770 0 0 {name=lh4_10 lab=d4_10}
C {lab_pin.sym} 1160 830 0 0 {name=li4_10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 740 0 0 {name=MD4_10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 710 0 0 {name=lj4_10 lab=dump}
C {lab_pin.sym} 1120 740 0 0 {name=lk4_10 lab=codeb4}
C {lab_pin.sym} 1160 740 0 0 {name=ll4_10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 740 0 0 {name=MS4_11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MU4_11 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1280 800 0 0 {name=CD4_11 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1220 710 0 0 {name=la4_11 lab=vbp}
C {lab_pin.sym} 1180 740 0 0 {name=lb4_11 lab=code4}
C {lab_pin.sym} 1220 740 0 0 {name=lc4_11 lab=VSS}
C {lab_pin.sym} 1220 770 0 0 {name=ld4_11 lab=d4_11}
C {lab_pin.sym} 1180 800 0 0 {name=le4_11 lab=nbias}
C {lab_pin.sym} 1220 800 0 0 {name=lf4_11 lab=VSS}
C {lab_pin.sym} 1220 830 0 0 {name=lg4_11 lab=VSS}
C {lab_pin.sym} 1280 770 0 0 {name=lh4_11 lab=d4_11}
C {lab_pin.sym} 1280 830 0 0 {name=li4_11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 740 0 0 {name=MD4_11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 710 0 0 {name=lj4_11 lab=dump}
C {lab_pin.sym} 1240 740 0 0 {name=lk4_11 lab=codeb4}
C {lab_pin.sym} 1280 740 0 0 {name=ll4_11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 740 0 0 {name=MS4_12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 800 0 0 {name=MU4_12 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1400 800 0 0 {name=CD4_12 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1340 710 0 0 {name=la4_12 lab=vbp}
C {lab_pin.sym} 1300 740 0 0 {name=lb4_12 lab=code4}
C {lab_pin.sym} 1340 740 0 0 {name=lc4_12 lab=VSS}
C {lab_pin.sym} 1340 770 0 0 {name=ld4_12 lab=d4_12}
C {lab_pin.sym} 1300 800 0 0 {name=le4_12 lab=nbias}
C {lab_pin.sym} 1340 800 0 0 {name=lf4_12 lab=VSS}
C {lab_pin.sym} 1340 830 0 0 {name=lg4_12 lab=VSS}
C {lab_pin.sym} 1400 770 0 0 {name=lh4_12 lab=d4_12}
C {lab_pin.sym} 1400 830 0 0 {name=li4_12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 740 0 0 {name=MD4_12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 710 0 0 {name=lj4_12 lab=dump}
C {lab_pin.sym} 1360 740 0 0 {name=lk4_12 lab=codeb4}
C {lab_pin.sym} 1400 740 0 0 {name=ll4_12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 740 0 0 {name=MS4_13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=MU4_13 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1520 800 0 0 {name=CD4_13 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1460 710 0 0 {name=la4_13 lab=vbp}
C {lab_pin.sym} 1420 740 0 0 {name=lb4_13 lab=code4}
C {lab_pin.sym} 1460 740 0 0 {name=lc4_13 lab=VSS}
C {lab_pin.sym} 1460 770 0 0 {name=ld4_13 lab=d4_13}
C {lab_pin.sym} 1420 800 0 0 {name=le4_13 lab=nbias}
C {lab_pin.sym} 1460 800 0 0 {name=lf4_13 lab=VSS}
C {lab_pin.sym} 1460 830 0 0 {name=lg4_13 lab=VSS}
C {lab_pin.sym} 1520 770 0 0 {name=lh4_13 lab=d4_13}
C {lab_pin.sym} 1520 830 0 0 {name=li4_13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 740 0 0 {name=MD4_13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 710 0 0 {name=lj4_13 lab=dump}
C {lab_pin.sym} 1480 740 0 0 {name=lk4_13 lab=codeb4}
C {lab_pin.sym} 1520 740 0 0 {name=ll4_13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 740 0 0 {name=MS4_14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MU4_14 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1640 800 0 0 {name=CD4_14 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1580 710 0 0 {name=la4_14 lab=vbp}
C {lab_pin.sym} 1540 740 0 0 {name=lb4_14 lab=code4}
C {lab_pin.sym} 1580 740 0 0 {name=lc4_14 lab=VSS}
C {lab_pin.sym} 1580 770 0 0 {name=ld4_14 lab=d4_14}
C {lab_pin.sym} 1540 800 0 0 {name=le4_14 lab=nbias}
C {lab_pin.sym} 1580 800 0 0 {name=lf4_14 lab=VSS}
C {lab_pin.sym} 1580 830 0 0 {name=lg4_14 lab=VSS}
C {lab_pin.sym} 1640 770 0 0 {name=lh4_14 lab=d4_14}
C {lab_pin.sym} 1640 830 0 0 {name=li4_14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 740 0 0 {name=MD4_14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 710 0 0 {name=lj4_14 lab=dump}
C {lab_pin.sym} 1600 740 0 0 {name=lk4_14 lab=codeb4}
C {lab_pin.sym} 1640 740 0 0 {name=ll4_14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 740 0 0 {name=MS4_15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=MU4_15 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1760 800 0 0 {name=CD4_15 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1700 710 0 0 {name=la4_15 lab=vbp}
C {lab_pin.sym} 1660 740 0 0 {name=lb4_15 lab=code4}
C {lab_pin.sym} 1700 740 0 0 {name=lc4_15 lab=VSS}
C {lab_pin.sym} 1700 770 0 0 {name=ld4_15 lab=d4_15}
C {lab_pin.sym} 1660 800 0 0 {name=le4_15 lab=nbias}
C {lab_pin.sym} 1700 800 0 0 {name=lf4_15 lab=VSS}
C {lab_pin.sym} 1700 830 0 0 {name=lg4_15 lab=VSS}
C {lab_pin.sym} 1760 770 0 0 {name=lh4_15 lab=d4_15}
C {lab_pin.sym} 1760 830 0 0 {name=li4_15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 740 0 0 {name=MD4_15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 710 0 0 {name=lj4_15 lab=dump}
C {lab_pin.sym} 1720 740 0 0 {name=lk4_15 lab=codeb4}
C {lab_pin.sym} 1760 740 0 0 {name=ll4_15 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 740 0 0 {name=MS4_16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MU4_16 l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1880 800 0 0 {name=CD4_16 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1820 710 0 0 {name=la4_16 lab=vbp}
C {lab_pin.sym} 1780 740 0 0 {name=lb4_16 lab=code4}
C {lab_pin.sym} 1820 740 0 0 {name=lc4_16 lab=VSS}
C {lab_pin.sym} 1820 770 0 0 {name=ld4_16 lab=d4_16}
C {lab_pin.sym} 1780 800 0 0 {name=le4_16 lab=nbias}
C {lab_pin.sym} 1820 800 0 0 {name=lf4_16 lab=VSS}
C {lab_pin.sym} 1820 830 0 0 {name=lg4_16 lab=VSS}
C {lab_pin.sym} 1880 770 0 0 {name=lh4_16 lab=d4_16}
C {lab_pin.sym} 1880 830 0 0 {name=li4_16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 740 0 0 {name=MD4_16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 710 0 0 {name=lj4_16 lab=dump}
C {lab_pin.sym} 1840 740 0 0 {name=lk4_16 lab=codeb4}
C {lab_pin.sym} 1880 740 0 0 {name=ll4_16 lab=VSS}
T {MVD: dump diode, a copy of MVP: the units switched off keep their drains near vbp, so their gate
charge stays put and a code step does not kick nbias (drain switches alone kicked it 13%)} 940 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MVD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 0 {name=lv1 lab=VDD}
C {lab_pin.sym} 980 -600 0 0 {name=lv2 lab=dump}
C {lab_pin.sym} 1020 -600 0 0 {name=lv3 lab=VDD}
C {lab_pin.sym} 1020 -570 0 0 {name=lv4 lab=dump}
C {sg13g2_pr/cap_cpara.sym} 1100 -540 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 -570 0 0 {name=lv5 lab=dump}
C {lab_pin.sym} 1100 -510 0 0 {name=lv6 lab=VSS}
T {code inverters: minimum size, each drives the dump switches of its bit (up to 16 x 0.3u gates)} 1000 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -320 0 0 {name=MIP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -350 0 0 {name=lip0a lab=VDD}
C {lab_pin.sym} 980 -320 0 0 {name=lip0b lab=code0}
C {lab_pin.sym} 1020 -320 0 0 {name=lip0c lab=VDD}
C {lab_pin.sym} 1020 -290 0 0 {name=lip0d lab=codeb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -230 0 0 {name=MIN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -260 0 0 {name=lin0a lab=codeb0}
C {lab_pin.sym} 980 -230 0 0 {name=lin0b lab=code0}
C {lab_pin.sym} 1020 -230 0 0 {name=lin0c lab=VSS}
C {lab_pin.sym} 1020 -200 0 0 {name=lin0d lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1060 -230 0 0 {name=CB0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1060 -260 0 0 {name=lcb0a lab=codeb0}
C {lab_pin.sym} 1060 -200 0 0 {name=lcb0b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -320 0 0 {name=MIP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -350 0 0 {name=lip1a lab=VDD}
C {lab_pin.sym} 1140 -320 0 0 {name=lip1b lab=code1}
C {lab_pin.sym} 1180 -320 0 0 {name=lip1c lab=VDD}
C {lab_pin.sym} 1180 -290 0 0 {name=lip1d lab=codeb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -230 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -260 0 0 {name=lin1a lab=codeb1}
C {lab_pin.sym} 1140 -230 0 0 {name=lin1b lab=code1}
C {lab_pin.sym} 1180 -230 0 0 {name=lin1c lab=VSS}
C {lab_pin.sym} 1180 -200 0 0 {name=lin1d lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1220 -230 0 0 {name=CB1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1220 -260 0 0 {name=lcb1a lab=codeb1}
C {lab_pin.sym} 1220 -200 0 0 {name=lcb1b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -320 0 0 {name=MIP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -350 0 0 {name=lip2a lab=VDD}
C {lab_pin.sym} 1300 -320 0 0 {name=lip2b lab=code2}
C {lab_pin.sym} 1340 -320 0 0 {name=lip2c lab=VDD}
C {lab_pin.sym} 1340 -290 0 0 {name=lip2d lab=codeb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -230 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -260 0 0 {name=lin2a lab=codeb2}
C {lab_pin.sym} 1300 -230 0 0 {name=lin2b lab=code2}
C {lab_pin.sym} 1340 -230 0 0 {name=lin2c lab=VSS}
C {lab_pin.sym} 1340 -200 0 0 {name=lin2d lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1380 -230 0 0 {name=CB2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1380 -260 0 0 {name=lcb2a lab=codeb2}
C {lab_pin.sym} 1380 -200 0 0 {name=lcb2b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -320 0 0 {name=MIP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -350 0 0 {name=lip3a lab=VDD}
C {lab_pin.sym} 1460 -320 0 0 {name=lip3b lab=code3}
C {lab_pin.sym} 1500 -320 0 0 {name=lip3c lab=VDD}
C {lab_pin.sym} 1500 -290 0 0 {name=lip3d lab=codeb3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -230 0 0 {name=MIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -260 0 0 {name=lin3a lab=codeb3}
C {lab_pin.sym} 1460 -230 0 0 {name=lin3b lab=code3}
C {lab_pin.sym} 1500 -230 0 0 {name=lin3c lab=VSS}
C {lab_pin.sym} 1500 -200 0 0 {name=lin3d lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 -230 0 0 {name=CB3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1540 -260 0 0 {name=lcb3a lab=codeb3}
C {lab_pin.sym} 1540 -200 0 0 {name=lcb3b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -320 0 0 {name=MIP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -350 0 0 {name=lip4a lab=VDD}
C {lab_pin.sym} 1620 -320 0 0 {name=lip4b lab=code4}
C {lab_pin.sym} 1660 -320 0 0 {name=lip4c lab=VDD}
C {lab_pin.sym} 1660 -290 0 0 {name=lip4d lab=codeb4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -230 0 0 {name=MIN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -260 0 0 {name=lin4a lab=codeb4}
C {lab_pin.sym} 1620 -230 0 0 {name=lin4b lab=code4}
C {lab_pin.sym} 1660 -230 0 0 {name=lin4c lab=VSS}
C {lab_pin.sym} 1660 -200 0 0 {name=lin4d lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1700 -230 0 0 {name=CB4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1700 -260 0 0 {name=lcb4a lab=codeb4}
C {lab_pin.sym} 1700 -200 0 0 {name=lcb4b lab=VSS}
T {Antenna diodes: the code lines reach only gates, so each code track of the drawn DAC carries
the kit's dpantenna (to its own NWell on VDD) where it enters its row (row 0: the code inverters; rows 1 to 4: the unit array).} -520 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/dpantenna.sym} -400 1150 0 0 {name=DA0_0 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -400 1180 0 0 {name=lda0_0c lab=code0}
C {lab_pin.sym} -400 1120 0 0 {name=lda0_0a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -300 1150 0 0 {name=DA1_0 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -300 1180 0 0 {name=lda1_0c lab=code1}
C {lab_pin.sym} -300 1120 0 0 {name=lda1_0a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -200 1150 0 0 {name=DA2_0 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -200 1180 0 0 {name=lda2_0c lab=code2}
C {lab_pin.sym} -200 1120 0 0 {name=lda2_0a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -100 1150 0 0 {name=DA3_0 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -100 1180 0 0 {name=lda3_0c lab=code3}
C {lab_pin.sym} -100 1120 0 0 {name=lda3_0a lab=VDD}
C {sg13g2_pr/dpantenna.sym} 0 1150 0 0 {name=DA4_0 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} 0 1180 0 0 {name=lda4_0c lab=code4}
C {lab_pin.sym} 0 1120 0 0 {name=lda4_0a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -400 1300 0 0 {name=DA2_1 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -400 1330 0 0 {name=lda2_1c lab=code2}
C {lab_pin.sym} -400 1270 0 0 {name=lda2_1a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -300 1300 0 0 {name=DA3_1 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -300 1330 0 0 {name=lda3_1c lab=code3}
C {lab_pin.sym} -300 1270 0 0 {name=lda3_1a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -200 1300 0 0 {name=DA4_1 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -200 1330 0 0 {name=lda4_1c lab=code4}
C {lab_pin.sym} -200 1270 0 0 {name=lda4_1a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -400 1450 0 0 {name=DA0_2 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -400 1480 0 0 {name=lda0_2c lab=code0}
C {lab_pin.sym} -400 1420 0 0 {name=lda0_2a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -300 1450 0 0 {name=DA1_2 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -300 1480 0 0 {name=lda1_2c lab=code1}
C {lab_pin.sym} -300 1420 0 0 {name=lda1_2a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -200 1450 0 0 {name=DA2_2 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -200 1480 0 0 {name=lda2_2c lab=code2}
C {lab_pin.sym} -200 1420 0 0 {name=lda2_2a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -100 1450 0 0 {name=DA3_2 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -100 1480 0 0 {name=lda3_2c lab=code3}
C {lab_pin.sym} -100 1420 0 0 {name=lda3_2a lab=VDD}
C {sg13g2_pr/dpantenna.sym} 0 1450 0 0 {name=DA4_2 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} 0 1480 0 0 {name=lda4_2c lab=code4}
C {lab_pin.sym} 0 1420 0 0 {name=lda4_2a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -400 1600 0 0 {name=DA1_3 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -400 1630 0 0 {name=lda1_3c lab=code1}
C {lab_pin.sym} -400 1570 0 0 {name=lda1_3a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -300 1600 0 0 {name=DA2_3 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -300 1630 0 0 {name=lda2_3c lab=code2}
C {lab_pin.sym} -300 1570 0 0 {name=lda2_3a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -200 1600 0 0 {name=DA3_3 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -200 1630 0 0 {name=lda3_3c lab=code3}
C {lab_pin.sym} -200 1570 0 0 {name=lda3_3a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -100 1600 0 0 {name=DA4_3 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -100 1630 0 0 {name=lda4_3c lab=code4}
C {lab_pin.sym} -100 1570 0 0 {name=lda4_3a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -400 1750 0 0 {name=DA2_4 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -400 1780 0 0 {name=lda2_4c lab=code2}
C {lab_pin.sym} -400 1720 0 0 {name=lda2_4a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -300 1750 0 0 {name=DA3_4 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -300 1780 0 0 {name=lda3_4c lab=code3}
C {lab_pin.sym} -300 1720 0 0 {name=lda3_4a lab=VDD}
C {sg13g2_pr/dpantenna.sym} -200 1750 0 0 {name=DA4_4 model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -200 1780 0 0 {name=lda4_4c lab=code4}
C {lab_pin.sym} -200 1720 0 0 {name=lda4_4a lab=VDD}
