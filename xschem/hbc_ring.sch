v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hbc_ring: seven current-starved stages, a NAND (en, N6) -> N0 and six inverters N0 -> N1 .. N5 -> N6.
At rest en = 0: N0 = N2 = N4 = N6 = 1. a = N0 and b = N4 through equal two-inverter tap buffers; every
node carries the same tap (dummies on N1, N2, N3, N5, N6). Starve devices mirror vbp (PMOS 3.1u/0.5u,
3.1 x the DAC's vbp diode) and vbn (NMOS 1.54u/0.5u, 6.2 x the vbn diode at Itot/2): about 3.1 Itot
a stage edge, 8 to 16 uA. Twice the first cut's 1.55u and 0.77u: drawn, each ring node carries 3.4 to
6.1 fF of wiring (extracted, layout/hbc_core.tcl) where 1 fF was estimated, and the first cut's ring ran
at half speed (extracted f0 60.9 MHz, f31 110 MHz at typical; doc/failures.md).} -500 -760 0 0 0.25 0.25 {}
C {iopin.sym} -500 -500 0 0 {name=p1 lab=en}
C {iopin.sym} -500 -530 0 0 {name=p8 lab=start}
C {iopin.sym} -500 -560 0 0 {name=p9 lab=idle}
C {iopin.sym} -500 -470 0 0 {name=p2 lab=vbn}
C {iopin.sym} -500 -440 0 0 {name=p3 lab=vbp}
C {iopin.sym} -500 -410 0 0 {name=p4 lab=a}
C {iopin.sym} -500 -380 0 0 {name=p5 lab=b}
C {iopin.sym} -500 -350 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -320 0 0 {name=p7 lab=VSS}
T {stage 0: starved NAND; en next to the starve device, N6 at the output as in the inverters} -160 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPS0 l=0.5u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l0a lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l0b lab=vbp}
C {lab_pin.sym} 20 -300 0 0 {name=l0c lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l0d lab=sp0}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPA0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l0e lab=en}
C {lab_pin.sym} 20 -240 0 0 {name=l0f lab=VDD}
C {lab_pin.sym} 20 -210 0 0 {name=l0g lab=N0}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -240 0 0 {name=MPB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -270 0 0 {name=l0h lab=sp0}
C {lab_pin.sym} -120 -240 0 0 {name=l0i lab=N6}
C {lab_pin.sym} -80 -240 0 0 {name=l0j lab=VDD}
C {lab_pin.sym} -80 -210 0 0 {name=l0k lab=N0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MNB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l0l lab=N0}
C {lab_pin.sym} -20 -150 0 0 {name=l0m lab=N6}
C {lab_pin.sym} 20 -150 0 0 {name=l0n lab=VSS}
C {lab_pin.sym} 20 -120 0 0 {name=l0o lab=x0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -90 0 0 {name=MNA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -90 0 0 {name=l0p lab=en}
C {lab_pin.sym} 20 -90 0 0 {name=l0q lab=VSS}
C {lab_pin.sym} 20 -60 0 0 {name=l0r lab=sn0}
T {NAND stack MNB0, MNA0 1u (was 0.3u): the burst's first N0 fall runs through both and the start pull-down, unstarved; at 0.3u that stack set most of en to a (latency 1.49 ns at slow_cold, extracted; 1.29 ns at 1u). In the running ring the starve device MNS0 still sets the current.} -300 60 0 0 0.2 0.2 {}
T {start pull-down MNF0 under MNG0 (idle = !run): on from the strobe until the counter leaves its hold state, one gate after q0, so that only the burst's first N0 fall runs unstarved. start alone clears a latch later, after stage 0's second fall has begun at ss, 1.08 V, 85 C: too late to keep that fall starved. MNG0 on sn0, so that off it adds only its drain there; 2u each: the former 1u device's resistance} -300 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -90 0 0 {name=MNG0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -90 0 0 {name=l0gg lab=idle}
C {lab_pin.sym} -180 -120 0 0 {name=l0gd lab=sn0}
C {lab_pin.sym} -180 -90 0 0 {name=l0gb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -30 0 0 {name=MNF0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -30 0 0 {name=l0ff lab=start}
C {lab_pin.sym} -180 -60 0 0 {name=l0fd lab=sf0}
C {lab_pin.sym} -180 -30 0 0 {name=l0fb lab=VSS}
C {lab_pin.sym} -180 0 0 0 {name=l0fs lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=MNS0 l=0.5u w=1.54u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -30 0 0 {name=l0s lab=vbn}
C {lab_pin.sym} 20 -30 0 0 {name=l0t lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l0u lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 80 -300 0 0 {name=CSP0 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 80 -330 0 0 {name=l0v lab=sp0}
C {lab_pin.sym} 80 -270 0 0 {name=l0w lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 80 -180 0 0 {name=CN0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 80 -210 0 0 {name=l0x lab=N0}
C {lab_pin.sym} 80 -150 0 0 {name=l0y lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 80 -90 0 0 {name=CX0 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 80 -120 0 0 {name=l0z lab=x0}
C {lab_pin.sym} 80 -60 0 0 {name=l0aa lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -300 -60 0 0 {name=CSF0 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} -300 -90 0 0 {name=l0fc lab=sf0}
C {lab_pin.sym} -300 -30 0 0 {name=l0fe lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 140 -30 0 0 {name=CSN0 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 140 -60 0 0 {name=l0ab lab=sn0}
C {lab_pin.sym} 140 0 0 0 {name=l0ac lab=VSS}
T {Starve devices: L = 0.5u, narrow so that sp/sn store little charge (a 4u PMOS made f sublinear
in the current) and the vbp/vbn gate load stays small (fast settling after a code step). Inverters: 0.6u/0.3u at 0.13u, the least gate load that
passes the starve current; the stage delay is set by the starve current, not by them.} 200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPS1 l=0.5u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l1a lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l1b lab=vbp}
C {lab_pin.sym} 220 -300 0 0 {name=l1c lab=VDD}
C {lab_pin.sym} 220 -270 0 0 {name=l1d lab=sp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -240 0 0 {name=l1e lab=N0}
C {lab_pin.sym} 220 -240 0 0 {name=l1f lab=VDD}
C {lab_pin.sym} 220 -210 0 0 {name=l1g lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l1h lab=N1}
C {lab_pin.sym} 180 -150 0 0 {name=l1i lab=N0}
C {lab_pin.sym} 220 -150 0 0 {name=l1j lab=VSS}
C {lab_pin.sym} 220 -120 0 0 {name=l1k lab=sn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -90 0 0 {name=MNS1 l=0.5u w=1.54u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -90 0 0 {name=l1l lab=vbn}
C {lab_pin.sym} 220 -90 0 0 {name=l1m lab=VSS}
C {lab_pin.sym} 220 -60 0 0 {name=l1n lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 -300 0 0 {name=CSP1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 280 -330 0 0 {name=l1o lab=sp1}
C {lab_pin.sym} 280 -270 0 0 {name=l1p lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 -180 0 0 {name=CN1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 280 -210 0 0 {name=l1q lab=N1}
C {lab_pin.sym} 280 -150 0 0 {name=l1r lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 -90 0 0 {name=CSN1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 280 -120 0 0 {name=l1s lab=sn1}
C {lab_pin.sym} 280 -60 0 0 {name=l1t lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPS2 l=0.5u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l2a lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l2b lab=vbp}
C {lab_pin.sym} 420 -300 0 0 {name=l2c lab=VDD}
C {lab_pin.sym} 420 -270 0 0 {name=l2d lab=sp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -240 0 0 {name=l2e lab=N1}
C {lab_pin.sym} 420 -240 0 0 {name=l2f lab=VDD}
C {lab_pin.sym} 420 -210 0 0 {name=l2g lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l2h lab=N2}
C {lab_pin.sym} 380 -150 0 0 {name=l2i lab=N1}
C {lab_pin.sym} 420 -150 0 0 {name=l2j lab=VSS}
C {lab_pin.sym} 420 -120 0 0 {name=l2k lab=sn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -90 0 0 {name=MNS2 l=0.5u w=1.54u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -90 0 0 {name=l2l lab=vbn}
C {lab_pin.sym} 420 -90 0 0 {name=l2m lab=VSS}
C {lab_pin.sym} 420 -60 0 0 {name=l2n lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 -300 0 0 {name=CSP2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=l2o lab=sp2}
C {lab_pin.sym} 480 -270 0 0 {name=l2p lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 -180 0 0 {name=CN2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 480 -210 0 0 {name=l2q lab=N2}
C {lab_pin.sym} 480 -150 0 0 {name=l2r lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 -90 0 0 {name=CSN2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 480 -120 0 0 {name=l2s lab=sn2}
C {lab_pin.sym} 480 -60 0 0 {name=l2t lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPS3 l=0.5u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l3a lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l3b lab=vbp}
C {lab_pin.sym} 620 -300 0 0 {name=l3c lab=VDD}
C {lab_pin.sym} 620 -270 0 0 {name=l3d lab=sp3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -240 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -240 0 0 {name=l3e lab=N2}
C {lab_pin.sym} 620 -240 0 0 {name=l3f lab=VDD}
C {lab_pin.sym} 620 -210 0 0 {name=l3g lab=N3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l3h lab=N3}
C {lab_pin.sym} 580 -150 0 0 {name=l3i lab=N2}
C {lab_pin.sym} 620 -150 0 0 {name=l3j lab=VSS}
C {lab_pin.sym} 620 -120 0 0 {name=l3k lab=sn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -90 0 0 {name=MNS3 l=0.5u w=1.54u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -90 0 0 {name=l3l lab=vbn}
C {lab_pin.sym} 620 -90 0 0 {name=l3m lab=VSS}
C {lab_pin.sym} 620 -60 0 0 {name=l3n lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 -300 0 0 {name=CSP3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 680 -330 0 0 {name=l3o lab=sp3}
C {lab_pin.sym} 680 -270 0 0 {name=l3p lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 -180 0 0 {name=CN3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 680 -210 0 0 {name=l3q lab=N3}
C {lab_pin.sym} 680 -150 0 0 {name=l3r lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 -90 0 0 {name=CSN3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 680 -120 0 0 {name=l3s lab=sn3}
C {lab_pin.sym} 680 -60 0 0 {name=l3t lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPS4 l=0.5u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l4a lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l4b lab=vbp}
C {lab_pin.sym} 820 -300 0 0 {name=l4c lab=VDD}
C {lab_pin.sym} 820 -270 0 0 {name=l4d lab=sp4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -240 0 0 {name=l4e lab=N3}
C {lab_pin.sym} 820 -240 0 0 {name=l4f lab=VDD}
C {lab_pin.sym} 820 -210 0 0 {name=l4g lab=N4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l4h lab=N4}
C {lab_pin.sym} 780 -150 0 0 {name=l4i lab=N3}
C {lab_pin.sym} 820 -150 0 0 {name=l4j lab=VSS}
C {lab_pin.sym} 820 -120 0 0 {name=l4k lab=sn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -90 0 0 {name=MNS4 l=0.5u w=1.54u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -90 0 0 {name=l4l lab=vbn}
C {lab_pin.sym} 820 -90 0 0 {name=l4m lab=VSS}
C {lab_pin.sym} 820 -60 0 0 {name=l4n lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 -300 0 0 {name=CSP4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 880 -330 0 0 {name=l4o lab=sp4}
C {lab_pin.sym} 880 -270 0 0 {name=l4p lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 -180 0 0 {name=CN4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 880 -210 0 0 {name=l4q lab=N4}
C {lab_pin.sym} 880 -150 0 0 {name=l4r lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 -90 0 0 {name=CSN4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 880 -120 0 0 {name=l4s lab=sn4}
C {lab_pin.sym} 880 -60 0 0 {name=l4t lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MPS5 l=0.5u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l5a lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l5b lab=vbp}
C {lab_pin.sym} 1020 -300 0 0 {name=l5c lab=VDD}
C {lab_pin.sym} 1020 -270 0 0 {name=l5d lab=sp5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -240 0 0 {name=l5e lab=N4}
C {lab_pin.sym} 1020 -240 0 0 {name=l5f lab=VDD}
C {lab_pin.sym} 1020 -210 0 0 {name=l5g lab=N5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l5h lab=N5}
C {lab_pin.sym} 980 -150 0 0 {name=l5i lab=N4}
C {lab_pin.sym} 1020 -150 0 0 {name=l5j lab=VSS}
C {lab_pin.sym} 1020 -120 0 0 {name=l5k lab=sn5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -90 0 0 {name=MNS5 l=0.5u w=1.54u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -90 0 0 {name=l5l lab=vbn}
C {lab_pin.sym} 1020 -90 0 0 {name=l5m lab=VSS}
C {lab_pin.sym} 1020 -60 0 0 {name=l5n lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 -300 0 0 {name=CSP5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 0 {name=l5o lab=sp5}
C {lab_pin.sym} 1080 -270 0 0 {name=l5p lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 -180 0 0 {name=CN5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1080 -210 0 0 {name=l5q lab=N5}
C {lab_pin.sym} 1080 -150 0 0 {name=l5r lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 -90 0 0 {name=CSN5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1080 -120 0 0 {name=l5s lab=sn5}
C {lab_pin.sym} 1080 -60 0 0 {name=l5t lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPS6 l=0.5u w=3.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l6a lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l6b lab=vbp}
C {lab_pin.sym} 1220 -300 0 0 {name=l6c lab=VDD}
C {lab_pin.sym} 1220 -270 0 0 {name=l6d lab=sp6}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -240 0 0 {name=l6e lab=N5}
C {lab_pin.sym} 1220 -240 0 0 {name=l6f lab=VDD}
C {lab_pin.sym} 1220 -210 0 0 {name=l6g lab=N6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l6h lab=N6}
C {lab_pin.sym} 1180 -150 0 0 {name=l6i lab=N5}
C {lab_pin.sym} 1220 -150 0 0 {name=l6j lab=VSS}
C {lab_pin.sym} 1220 -120 0 0 {name=l6k lab=sn6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -90 0 0 {name=MNS6 l=0.5u w=1.54u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -90 0 0 {name=l6l lab=vbn}
C {lab_pin.sym} 1220 -90 0 0 {name=l6m lab=VSS}
C {lab_pin.sym} 1220 -60 0 0 {name=l6n lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 -300 0 0 {name=CSP6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1280 -330 0 0 {name=l6o lab=sp6}
C {lab_pin.sym} 1280 -270 0 0 {name=l6p lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 -180 0 0 {name=CN6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 -210 0 0 {name=l6q lab=N6}
C {lab_pin.sym} 1280 -150 0 0 {name=l6r lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 -90 0 0 {name=CSN6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1280 -120 0 0 {name=l6s lab=sn6}
C {lab_pin.sym} 1280 -60 0 0 {name=l6t lab=VSS}
T {Decoupling: 5u x 5u MIM (about 40 fF) from vbn to VSS and from vbp to VDD, beside the starve
gates' own 40 fF: holds the references against the stage edges' Cgd kicks, and settles within
16 ns after a code step (10 ns left steps off by up to 0.3 at the 15 -> 16 carry).} 1480 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -200 0 0 {name=CDN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -230 0 0 {name=ld1 lab=vbn}
C {lab_pin.sym} 1500 -170 0 0 {name=ld2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1640 -200 0 0 {name=CDP model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 -230 0 0 {name=ld3 lab=VDD}
C {lab_pin.sym} 1640 -170 0 0 {name=ld4 lab=vbp}
T {Tap buffers, identical on all seven nodes: inverter 0.3u/0.15u (the tap load, about 0.6 fF of gate)
then 1u/0.5u to drive the phase block; a = N0 and b = N4, the others are dummies.} -160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MT1P0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=lt0a lab=VDD}
C {lab_pin.sym} -20 150 0 0 {name=lt0b lab=N0}
C {lab_pin.sym} 20 150 0 0 {name=lt0c lab=VDD}
C {lab_pin.sym} 20 180 0 0 {name=lt0d lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MT1N0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=lt0e lab=t0}
C {lab_pin.sym} -20 240 0 0 {name=lt0f lab=N0}
C {lab_pin.sym} 20 240 0 0 {name=lt0g lab=VSS}
C {lab_pin.sym} 20 270 0 0 {name=lt0h lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=MT2P0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=lt0i lab=VDD}
C {lab_pin.sym} 80 150 0 0 {name=lt0j lab=t0}
C {lab_pin.sym} 120 150 0 0 {name=lt0k lab=VDD}
C {lab_pin.sym} 120 180 0 0 {name=lt0l lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=MT2N0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 210 0 0 {name=lt0m lab=a}
C {lab_pin.sym} 80 240 0 0 {name=lt0n lab=t0}
C {lab_pin.sym} 120 240 0 0 {name=lt0o lab=VSS}
C {lab_pin.sym} 120 270 0 0 {name=lt0p lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 40 330 0 0 {name=CT0 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 40 300 0 0 {name=lt0q lab=t0}
C {lab_pin.sym} 40 360 0 0 {name=lt0r lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 140 330 0 0 {name=CO0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 140 300 0 0 {name=lt0s lab=a}
C {lab_pin.sym} 140 360 0 0 {name=lt0t lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MT1P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=lt1a lab=VDD}
C {lab_pin.sym} 180 150 0 0 {name=lt1b lab=N1}
C {lab_pin.sym} 220 150 0 0 {name=lt1c lab=VDD}
C {lab_pin.sym} 220 180 0 0 {name=lt1d lab=t1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MT1N1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 0 {name=lt1e lab=t1}
C {lab_pin.sym} 180 240 0 0 {name=lt1f lab=N1}
C {lab_pin.sym} 220 240 0 0 {name=lt1g lab=VSS}
C {lab_pin.sym} 220 270 0 0 {name=lt1h lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=MT2P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=lt1i lab=VDD}
C {lab_pin.sym} 280 150 0 0 {name=lt1j lab=t1}
C {lab_pin.sym} 320 150 0 0 {name=lt1k lab=VDD}
C {lab_pin.sym} 320 180 0 0 {name=lt1l lab=o1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MT2N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=lt1m lab=o1}
C {lab_pin.sym} 280 240 0 0 {name=lt1n lab=t1}
C {lab_pin.sym} 320 240 0 0 {name=lt1o lab=VSS}
C {lab_pin.sym} 320 270 0 0 {name=lt1p lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 330 0 0 {name=CT1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 240 300 0 0 {name=lt1q lab=t1}
C {lab_pin.sym} 240 360 0 0 {name=lt1r lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 340 330 0 0 {name=CO1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 340 300 0 0 {name=lt1s lab=o1}
C {lab_pin.sym} 340 360 0 0 {name=lt1t lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=MT1P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=lt2a lab=VDD}
C {lab_pin.sym} 380 150 0 0 {name=lt2b lab=N2}
C {lab_pin.sym} 420 150 0 0 {name=lt2c lab=VDD}
C {lab_pin.sym} 420 180 0 0 {name=lt2d lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=MT1N2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 210 0 0 {name=lt2e lab=t2}
C {lab_pin.sym} 380 240 0 0 {name=lt2f lab=N2}
C {lab_pin.sym} 420 240 0 0 {name=lt2g lab=VSS}
C {lab_pin.sym} 420 270 0 0 {name=lt2h lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 150 0 0 {name=MT2P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 0 {name=lt2i lab=VDD}
C {lab_pin.sym} 480 150 0 0 {name=lt2j lab=t2}
C {lab_pin.sym} 520 150 0 0 {name=lt2k lab=VDD}
C {lab_pin.sym} 520 180 0 0 {name=lt2l lab=o2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 240 0 0 {name=MT2N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=lt2m lab=o2}
C {lab_pin.sym} 480 240 0 0 {name=lt2n lab=t2}
C {lab_pin.sym} 520 240 0 0 {name=lt2o lab=VSS}
C {lab_pin.sym} 520 270 0 0 {name=lt2p lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 330 0 0 {name=CT2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 440 300 0 0 {name=lt2q lab=t2}
C {lab_pin.sym} 440 360 0 0 {name=lt2r lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 540 330 0 0 {name=CO2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 540 300 0 0 {name=lt2s lab=o2}
C {lab_pin.sym} 540 360 0 0 {name=lt2t lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=MT1P3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=lt3a lab=VDD}
C {lab_pin.sym} 580 150 0 0 {name=lt3b lab=N3}
C {lab_pin.sym} 620 150 0 0 {name=lt3c lab=VDD}
C {lab_pin.sym} 620 180 0 0 {name=lt3d lab=t3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MT1N3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=lt3e lab=t3}
C {lab_pin.sym} 580 240 0 0 {name=lt3f lab=N3}
C {lab_pin.sym} 620 240 0 0 {name=lt3g lab=VSS}
C {lab_pin.sym} 620 270 0 0 {name=lt3h lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 150 0 0 {name=MT2P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 0 {name=lt3i lab=VDD}
C {lab_pin.sym} 680 150 0 0 {name=lt3j lab=t3}
C {lab_pin.sym} 720 150 0 0 {name=lt3k lab=VDD}
C {lab_pin.sym} 720 180 0 0 {name=lt3l lab=o3}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=MT2N3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 210 0 0 {name=lt3m lab=o3}
C {lab_pin.sym} 680 240 0 0 {name=lt3n lab=t3}
C {lab_pin.sym} 720 240 0 0 {name=lt3o lab=VSS}
C {lab_pin.sym} 720 270 0 0 {name=lt3p lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 330 0 0 {name=CT3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 640 300 0 0 {name=lt3q lab=t3}
C {lab_pin.sym} 640 360 0 0 {name=lt3r lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 740 330 0 0 {name=CO3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 740 300 0 0 {name=lt3s lab=o3}
C {lab_pin.sym} 740 360 0 0 {name=lt3t lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MT1P4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=lt4a lab=VDD}
C {lab_pin.sym} 780 150 0 0 {name=lt4b lab=N4}
C {lab_pin.sym} 820 150 0 0 {name=lt4c lab=VDD}
C {lab_pin.sym} 820 180 0 0 {name=lt4d lab=t4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=MT1N4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 210 0 0 {name=lt4e lab=t4}
C {lab_pin.sym} 780 240 0 0 {name=lt4f lab=N4}
C {lab_pin.sym} 820 240 0 0 {name=lt4g lab=VSS}
C {lab_pin.sym} 820 270 0 0 {name=lt4h lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 150 0 0 {name=MT2P4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=lt4i lab=VDD}
C {lab_pin.sym} 880 150 0 0 {name=lt4j lab=t4}
C {lab_pin.sym} 920 150 0 0 {name=lt4k lab=VDD}
C {lab_pin.sym} 920 180 0 0 {name=lt4l lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=MT2N4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 0 {name=lt4m lab=b}
C {lab_pin.sym} 880 240 0 0 {name=lt4n lab=t4}
C {lab_pin.sym} 920 240 0 0 {name=lt4o lab=VSS}
C {lab_pin.sym} 920 270 0 0 {name=lt4p lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 330 0 0 {name=CT4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 840 300 0 0 {name=lt4q lab=t4}
C {lab_pin.sym} 840 360 0 0 {name=lt4r lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 940 330 0 0 {name=CO4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 940 300 0 0 {name=lt4s lab=b}
C {lab_pin.sym} 940 360 0 0 {name=lt4t lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MT1P5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=lt5a lab=VDD}
C {lab_pin.sym} 980 150 0 0 {name=lt5b lab=N5}
C {lab_pin.sym} 1020 150 0 0 {name=lt5c lab=VDD}
C {lab_pin.sym} 1020 180 0 0 {name=lt5d lab=t5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=MT1N5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 210 0 0 {name=lt5e lab=t5}
C {lab_pin.sym} 980 240 0 0 {name=lt5f lab=N5}
C {lab_pin.sym} 1020 240 0 0 {name=lt5g lab=VSS}
C {lab_pin.sym} 1020 270 0 0 {name=lt5h lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 150 0 0 {name=MT2P5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 120 0 0 {name=lt5i lab=VDD}
C {lab_pin.sym} 1080 150 0 0 {name=lt5j lab=t5}
C {lab_pin.sym} 1120 150 0 0 {name=lt5k lab=VDD}
C {lab_pin.sym} 1120 180 0 0 {name=lt5l lab=o5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=MT2N5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 210 0 0 {name=lt5m lab=o5}
C {lab_pin.sym} 1080 240 0 0 {name=lt5n lab=t5}
C {lab_pin.sym} 1120 240 0 0 {name=lt5o lab=VSS}
C {lab_pin.sym} 1120 270 0 0 {name=lt5p lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 330 0 0 {name=CT5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1040 300 0 0 {name=lt5q lab=t5}
C {lab_pin.sym} 1040 360 0 0 {name=lt5r lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1140 330 0 0 {name=CO5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1140 300 0 0 {name=lt5s lab=o5}
C {lab_pin.sym} 1140 360 0 0 {name=lt5t lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MT1P6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=lt6a lab=VDD}
C {lab_pin.sym} 1180 150 0 0 {name=lt6b lab=N6}
C {lab_pin.sym} 1220 150 0 0 {name=lt6c lab=VDD}
C {lab_pin.sym} 1220 180 0 0 {name=lt6d lab=t6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MT1N6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=lt6e lab=t6}
C {lab_pin.sym} 1180 240 0 0 {name=lt6f lab=N6}
C {lab_pin.sym} 1220 240 0 0 {name=lt6g lab=VSS}
C {lab_pin.sym} 1220 270 0 0 {name=lt6h lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 150 0 0 {name=MT2P6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=lt6i lab=VDD}
C {lab_pin.sym} 1280 150 0 0 {name=lt6j lab=t6}
C {lab_pin.sym} 1320 150 0 0 {name=lt6k lab=VDD}
C {lab_pin.sym} 1320 180 0 0 {name=lt6l lab=o6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=MT2N6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 0 {name=lt6m lab=o6}
C {lab_pin.sym} 1280 240 0 0 {name=lt6n lab=t6}
C {lab_pin.sym} 1320 240 0 0 {name=lt6o lab=VSS}
C {lab_pin.sym} 1320 270 0 0 {name=lt6p lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 330 0 0 {name=CT6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1240 300 0 0 {name=lt6q lab=t6}
C {lab_pin.sym} 1240 360 0 0 {name=lt6r lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1340 330 0 0 {name=CO6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1340 300 0 0 {name=lt6s lab=o6}
C {lab_pin.sym} 1340 360 0 0 {name=lt6t lab=VSS}
T {Antenna diodes: en, start and idle reach only gates inside the core: the kit's dpantenna (to its own NWell
on VDD) on each; the drawn core places them beside the port spines above the ring.} -300 520 0 0 0.2 0.2 {}
C {sg13g2_pr/dpantenna.sym} -200 620 0 0 {name=DA_en model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -200 650 0 0 {name=ldaena lab=en}
C {lab_pin.sym} -200 590 0 0 {name=ldaenb lab=VDD}
C {sg13g2_pr/dpantenna.sym} -100 620 0 0 {name=DA_start model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} -100 650 0 0 {name=ldasta lab=start}
C {lab_pin.sym} -100 590 0 0 {name=ldastb lab=VDD}
C {sg13g2_pr/dpantenna.sym} 0 620 0 0 {name=DA_idle model=dpantenna l=0.45u w=0.45u spiceprefix=X}
C {lab_pin.sym} 0 650 0 0 {name=ldaida lab=idle}
C {lab_pin.sym} 0 590 0 0 {name=ldaidb lab=VDD}
