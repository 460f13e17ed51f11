v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {opin.sym} 200 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 100 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=M1
W=3
L=0.15
nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M2
W=1.5
L=0.15
nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 -50 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -80 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -20 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 -50 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -20 50 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 20 0 1 {name=l6 lab=Y}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
T {3x the gate inverter, for 16 cells of wordline and its wire} 40 100 0 0 0.2 0.2 {}
