v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -300 0 0 0 {name=p2 lab=B}
C {opin.sym} 300 0 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -60 -100 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -100 0 0 {name=l1 lab=A}
C {lab_pin.sym} -40 -130 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -40 -70 0 1 {name=l3 lab=Y}
C {lab_pin.sym} -40 -100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l5 lab=B}
C {lab_pin.sym} 120 -130 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l10 lab=Y}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=B}
C {lab_pin.sym} 20 70 0 1 {name=l14 lab=N1}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
T {series NMOS doubled to match the inverter} 60 40 0 0 0.2 0.2 {}
