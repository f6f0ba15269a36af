v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hbc_bias: weak-inversion beta multiplier, I = n VT ln(K) / R with K = 8 and R = rsil.
VT (PTAT, +3300 ppm/K) against rsil (+3100 ppm/K) keeps I within about 2% over -40..85 C; rsil
spreads +-14% over its corners, so f ~ 1/(R Cox) and the trim DAC covers it.
Measured (op, typical, code 11): Ib = 2.2 uA a branch; bias total 6.9 uA (M1, M2, M5 2.2 uA each,
start-up pull-up 0.29 uA); Ib = 2.175 / 2.197 / 2.233 uA at -40 / 27 / 85 C (op, 1.2 V).
Start-up bench: nbias-derived current within 2% 1.0 us after a 0.1 us ramp; start-up node at
5 mV (device off) once started.
nbias is a strong-inversion NMOS diode (28 DAC units wide, about 2 uA), so the DAC units mirror it with
low Vt-mismatch gain and no weak-inversion DIBL error (a weak-inversion copy drifted 25% with T and VDD).} -520 -760 0 0 0.25 0.25 {}
C {iopin.sym} -500 -500 0 0 {name=p1 lab=nbias}
C {iopin.sym} -500 -460 0 0 {name=p2 lab=VDD}
C {iopin.sym} -500 -420 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 -400 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l4 lab=n1}
T {M3/M4: 1:1 mirror, L = 2u for low CLM, Vov about 0.2 V at 2 uA} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 220 -400 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -370 0 0 {name=l8 lab=pb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l9 lab=n1}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 20 -200 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -170 0 0 {name=l12 lab=VSS}
T {M1: W/L = 10, weak inversion at 2 uA (IC about 0.1); L = 2u keeps DIBL low} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=2u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 180 -200 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 220 -200 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -170 0 0 {name=l16 lab=nr}
T {M2: K = 8 copies of M1 as one 16-finger device} 240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 220 -60 0 0 {name=R1 w=0.5e-6 l=2500e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -90 0 0 {name=l17 lab=nr}
C {lab_pin.sym} 220 -30 0 0 {name=l18 lab=VSS}
T {R1: 5000 squares, about 34 kohm: n VT ln 8 (about 75 mV) / 2.2 uA} 240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l20 lab=pb}
C {lab_pin.sym} 620 -400 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 620 -370 0 0 {name=l22 lab=nbias}
T {M5: copy of M4, about 2 uA into the output diode: charges the 12 pF of unit gates on nbias
within the 5 us start-up budget} 640 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M6 l=20u w=14u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 580 -200 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 620 -200 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 620 -170 0 0 {name=l26 lab=VSS}
T {M6: output diode, 28 fingers of the DAC unit (0.5u/20u): Iunit = I(M5)/28; gm about 30 uS} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -460 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -490 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 980 -460 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1020 -460 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1020 -430 0 0 {name=l30 lab=st1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -340 0 0 {name=MS2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l31 lab=st1}
C {lab_pin.sym} 980 -340 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1020 -340 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 -310 0 0 {name=l34 lab=st}
T {MS1, MS2: weak pull-up of st, two 0.15u/10u in series: about 0.3 uA} 1040 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MS3 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l35 lab=st}
C {lab_pin.sym} 980 -200 0 0 {name=l36 lab=n1}
C {lab_pin.sym} 1020 -200 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1020 -170 0 0 {name=l38 lab=VSS}
T {MS3: copy of M1; once the loop runs it sinks 7x the pull-up, st falls to 5 mV} 1040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=MS4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 1280 -200 0 0 {name=l40 lab=st}
C {lab_pin.sym} 1320 -200 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1320 -170 0 0 {name=l42 lab=VSS}
T {MS4: start-up; st high (loop off) pulls pb down, off (Vgs 5 mV) once started} 1340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 60 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l43 lab=n1}
C {lab_pin.sym} 0 90 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 80 60 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 80 30 0 0 {name=l45 lab=pb}
C {lab_pin.sym} 80 90 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 60 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l47 lab=nr}
C {lab_pin.sym} 400 90 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 60 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 30 0 0 {name=l49 lab=nbias}
C {lab_pin.sym} 600 90 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 60 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l51 lab=st}
C {lab_pin.sym} 1000 90 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 60 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1080 30 0 0 {name=l53 lab=st1}
C {lab_pin.sym} 1080 90 0 0 {name=l54 lab=VSS}
T {wire loads: 1 fF on the loop nets, 0.5 fF on the start-up nets (nbias gets 2 fF more in hbc_core)} 0 120 0 0 0.2 0.2 {}
