v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=S}
C {ipin.sym} -500 -160 0 0 {name=p2 lab=R}
C {opin.sym} 700 -200 0 0 {name=p3 lab=Q}
C {iopin.sym} -500 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -240 0 0 {name=p5 lab=VSS}
T {NOR LATCH, HOLDS WHILE S AND R ARE LOW} -300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -350 0 0 {name=M1 W=1.68 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -350 0 0 {name=gM1 lab=R}
C {lab_pin.sym} -280 -320 0 1 {name=dM1 lab=Q1}
C {lab_pin.sym} -280 -380 0 1 {name=sM1 lab=VDD}
C {lab_pin.sym} -280 -350 0 1 {name=bM1 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -300 -250 0 0 {name=M2 W=1.68 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -250 0 0 {name=gM2 lab=QN}
C {lab_pin.sym} -280 -220 0 1 {name=dM2 lab=QT}
C {lab_pin.sym} -280 -280 0 1 {name=sM2 lab=Q1}
C {lab_pin.sym} -280 -250 0 1 {name=bM2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -150 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -150 0 0 {name=gM3 lab=R}
C {lab_pin.sym} -280 -180 0 1 {name=dM3 lab=QT}
C {lab_pin.sym} -280 -120 0 1 {name=sM3 lab=VSS}
C {lab_pin.sym} -280 -150 0 1 {name=bM3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -150 -150 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -170 -150 0 0 {name=gM4 lab=QN}
C {lab_pin.sym} -130 -180 0 1 {name=dM4 lab=QT}
C {lab_pin.sym} -130 -120 0 1 {name=sM4 lab=VSS}
C {lab_pin.sym} -130 -150 0 1 {name=bM4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -350 0 0 {name=M5 W=1.68 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -350 0 0 {name=gM5 lab=S}
C {lab_pin.sym} 120 -320 0 1 {name=dM5 lab=Q2}
C {lab_pin.sym} 120 -380 0 1 {name=sM5 lab=VDD}
C {lab_pin.sym} 120 -350 0 1 {name=bM5 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=M6 W=1.68 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -250 0 0 {name=gM6 lab=QT}
C {lab_pin.sym} 120 -220 0 1 {name=dM6 lab=QN}
C {lab_pin.sym} 120 -280 0 1 {name=sM6 lab=Q2}
C {lab_pin.sym} 120 -250 0 1 {name=bM6 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -150 0 0 {name=gM7 lab=S}
C {lab_pin.sym} 120 -180 0 1 {name=dM7 lab=QN}
C {lab_pin.sym} 120 -120 0 1 {name=sM7 lab=VSS}
C {lab_pin.sym} 120 -150 0 1 {name=bM7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 -150 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 230 -150 0 0 {name=gM8 lab=QT}
C {lab_pin.sym} 270 -180 0 1 {name=dM8 lab=QN}
C {lab_pin.sym} 270 -120 0 1 {name=sM8 lab=VSS}
C {lab_pin.sym} 270 -150 0 1 {name=bM8 lab=VSS}
T {stacked PMOS twice the NMOS width} -300 -60 0 0 0.2 0.2 {}
T {Q DRIVER} 450 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M9 W=1.68 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=gM9 lab=QN}
C {lab_pin.sym} 520 -270 0 1 {name=dM9 lab=Q}
C {lab_pin.sym} 520 -330 0 1 {name=sM9 lab=VDD}
C {lab_pin.sym} 520 -300 0 1 {name=bM9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=gM10 lab=QN}
C {lab_pin.sym} 520 -230 0 1 {name=dM10 lab=Q}
C {lab_pin.sym} 520 -170 0 1 {name=sM10 lab=VSS}
C {lab_pin.sym} 520 -200 0 1 {name=bM10 lab=VSS}
T {sized for 20 fF of output wire and load within 0.7 ns at ss_cold} 450 -100 0 0 0.2 0.2 {}
