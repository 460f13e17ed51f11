v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=PRE_B}
C {iopin.sym} -200 40 0 0 {name=p2 lab=RBL}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=PRE_B}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=RBL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {minimum size, because its channel charge
and overlap kick RBL above VDD when PRE_B
rises (about 7 mV at 1.35 V)} 50 -20 0 0 0.2 0.2 {}
