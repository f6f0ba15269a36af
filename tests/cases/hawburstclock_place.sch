v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {hawburstclock.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -120 -90 0 0 {name=l1 lab=strobe}
C {iopin.sym} -120 -70 0 0 {name=l2 lab=init}
C {iopin.sym} -120 -50 0 0 {name=l3 lab=test}
C {iopin.sym} -120 -30 0 0 {name=l4 lab=code4}
C {iopin.sym} -120 -10 0 0 {name=l5 lab=code3}
C {iopin.sym} -120 10 0 0 {name=l6 lab=code2}
C {iopin.sym} -120 30 0 0 {name=l7 lab=code1}
C {iopin.sym} -120 50 0 0 {name=l8 lab=code0}
C {iopin.sym} -120 70 0 0 {name=l9 lab=VDD}
C {iopin.sym} -120 90 0 0 {name=l10 lab=VSS}
C {iopin.sym} 120 -90 2 0 {name=l11 lab=ph1}
C {iopin.sym} 120 -70 2 0 {name=l12 lab=ph2}
C {iopin.sym} 120 -50 2 0 {name=l13 lab=rclk}
