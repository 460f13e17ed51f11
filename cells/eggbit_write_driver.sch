v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -40 0 0 {name=p1 lab=D}
C {ipin.sym} -500 0 0 0 {name=p2 lab=WDRV}
C {iopin.sym} -500 40 0 0 {name=p3 lab=WBL}
C {iopin.sym} -500 80 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -500 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 120 0 0 {name=p6 lab=VSS}
T {DATA INVERTER} -340 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -130 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -130 0 0 {name=l1 lab=D}
C {lab_pin.sym} -280 -160 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -280 -100 0 1 {name=l3 lab=DB}
C {lab_pin.sym} -280 -130 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -30 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -30 0 0 {name=l5 lab=D}
C {lab_pin.sym} -280 -60 0 1 {name=l6 lab=DB}
C {lab_pin.sym} -280 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -30 0 1 {name=l8 lab=VSS}
T {RESTORE PAIR} -40 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -130 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -130 0 0 {name=l9 lab=WBLB}
C {lab_pin.sym} 20 -160 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l11 lab=WBL}
C {lab_pin.sym} 20 -130 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -130 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -130 0 0 {name=l13 lab=WBL}
C {lab_pin.sym} 320 -160 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 320 -100 0 1 {name=l15 lab=WBLB}
C {lab_pin.sym} 320 -130 0 1 {name=l16 lab=VDD}
T {weaker than the pull-down stacks,
so the pair flips at fs, 1.35 V, 0 C} 360 -150 0 0 0.2 0.2 {}
T {PULL-DOWN STACKS} -40 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 50 0 0 {name=l17 lab=WDRV}
C {lab_pin.sym} 20 20 0 1 {name=l18 lab=WBL}
C {lab_pin.sym} 20 80 0 1 {name=l19 lab=STACK_WBL}
C {lab_pin.sym} 20 50 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l21 lab=DB}
C {lab_pin.sym} 20 120 0 1 {name=l22 lab=STACK_WBL}
C {lab_pin.sym} 20 180 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 50 0 0 {name=l25 lab=WDRV}
C {lab_pin.sym} 320 20 0 1 {name=l26 lab=WBLB}
C {lab_pin.sym} 320 80 0 1 {name=l27 lab=STACK_WBLB}
C {lab_pin.sym} 320 50 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l29 lab=D}
C {lab_pin.sym} 320 120 0 1 {name=l30 lab=STACK_WBLB}
C {lab_pin.sym} 320 180 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l32 lab=VSS}
T {W 2 pulls 25 fF and 16 cells
down in about 0.3 ns at fs, 0 C

WDRV on top, so the data node
switching between writes never
reaches the bitline} 360 60 0 0 0.2 0.2 {}
