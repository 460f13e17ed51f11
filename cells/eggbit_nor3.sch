v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -300 0 0 0 {name=p2 lab=B}
C {ipin.sym} -300 40 0 0 {name=p3 lab=C}
C {opin.sym} 300 0 0 0 {name=p4 lab=Y}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 160 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=P1}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l5 lab=B}
C {lab_pin.sym} 20 -150 0 1 {name=l6 lab=P1}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=P2}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l9 lab=C}
C {lab_pin.sym} 20 -70 0 1 {name=l10 lab=P2}
C {lab_pin.sym} 20 -10 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 20 -40 0 1 {name=l12 lab=VDD}
T {three PMOS in series, kept at 2 um so the rise stays near a 1 um inverter's} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 80 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 80 0 0 {name=l13 lab=A}
C {lab_pin.sym} -80 50 0 1 {name=l14 lab=Y}
C {lab_pin.sym} -80 110 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -80 80 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l17 lab=B}
C {lab_pin.sym} 20 50 0 1 {name=l18 lab=Y}
C {lab_pin.sym} 20 110 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 80 0 0 {name=l21 lab=C}
C {lab_pin.sym} 120 50 0 1 {name=l22 lab=Y}
C {lab_pin.sym} 120 110 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 120 80 0 1 {name=l24 lab=VSS}
