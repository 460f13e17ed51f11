v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=WWL}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=RWL}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=WBL}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=RBL}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VSS}
T {STORAGE CORE} -200 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -150 0 0 {name=M3 W=0.42 L=0.18 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -150 0 0 {name=l1 lab=QB}
C {lab_pin.sym} -140 -180 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -140 -120 0 1 {name=l3 lab=Q}
C {lab_pin.sym} -140 -150 0 1 {name=l4 lab=VDD}
T {pull-up, weakest
L 0.18 cuts leakage
and eases the write} -110 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 -40 0 0 {name=M1 W=0.64 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -40 0 0 {name=l5 lab=QB}
C {lab_pin.sym} -140 -70 0 1 {name=l6 lab=Q}
C {lab_pin.sym} -140 -10 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -140 -40 0 1 {name=l8 lab=VSS}
T {pull-down} -110 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -150 0 0 {name=M4 W=0.42 L=0.18 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -150 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 160 -180 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 160 -120 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 160 -150 0 1 {name=l12 lab=VDD}
T {pull-up} 190 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 -40 0 0 {name=M2 W=0.64 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -40 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 160 -70 0 1 {name=l14 lab=QB}
C {lab_pin.sym} 160 -10 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 160 -40 0 1 {name=l16 lab=VSS}
T {pull-down} 190 -50 0 0 0.2 0.2 {}
T {WRITE PORT} -200 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 150 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 150 0 0 {name=l17 lab=WWL}
C {lab_pin.sym} -140 120 0 1 {name=l18 lab=WBL}
C {lab_pin.sym} -140 180 0 1 {name=l19 lab=Q}
C {lab_pin.sym} -140 150 0 1 {name=l20 lab=VSS}
T {access, between
pull-down and pull-up} -110 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 150 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 150 0 0 {name=l21 lab=WWL}
C {lab_pin.sym} 160 120 0 1 {name=l22 lab=WBLB}
C {lab_pin.sym} 160 180 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 160 150 0 1 {name=l24 lab=VSS}
T {access} 190 140 0 0 0.2 0.2 {}
T {READ STACK} 400 -280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 -150 0 0 {name=M8 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -150 0 0 {name=l25 lab=RWL}
C {lab_pin.sym} 460 -180 0 1 {name=l26 lab=RBL}
C {lab_pin.sym} 460 -120 0 1 {name=l27 lab=STACK}
C {lab_pin.sym} 460 -150 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 -40 0 0 {name=M7 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -40 0 0 {name=l29 lab=Q}
C {lab_pin.sym} 460 -70 0 1 {name=l30 lab=STACK}
C {lab_pin.sym} 460 -10 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 460 -40 0 1 {name=l32 lab=VSS}
T {L 2 on both for a read-current sigma
near 1.3% and a 200 mV RBL swing about
1.5 ns after RWL at ss, 1.35 V, 0 C} 490 -100 0 0 0.2 0.2 {}
