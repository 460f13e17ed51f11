v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -40 0 0 {name=p1 lab=D}
C {ipin.sym} -500 0 0 0 {name=p2 lab=CLK}
C {opin.sym} 700 -40 0 0 {name=p3 lab=Q}
C {iopin.sym} -500 -120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 120 0 0 {name=p5 lab=VSS}
T {LOCAL CLOCK} -400 -300 0 0 0.3 0.3 {}
T {LATCH, OPEN WHILE CLK IS LOW} -100 -300 0 0 0.3 0.3 {}
T {OUTPUT} 500 -300 0 0 0.3 0.3 {}
T {minimum sizes; the output inverter keeps the clock gate's load off the loop} 100 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -200 0 0 {name=gM1 lab=CLK}
C {lab_pin.sym} -380 -170 0 1 {name=dM1 lab=CKB}
C {lab_pin.sym} -380 -230 0 1 {name=sM1 lab=VDD}
C {lab_pin.sym} -380 -200 0 1 {name=bM1 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -100 0 0 {name=gM2 lab=CLK}
C {lab_pin.sym} -380 -130 0 1 {name=dM2 lab=CKB}
C {lab_pin.sym} -380 -70 0 1 {name=sM2 lab=VSS}
C {lab_pin.sym} -380 -100 0 1 {name=bM2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=gM3 lab=CKB}
C {lab_pin.sym} -180 -230 0 1 {name=dM3 lab=L1}
C {lab_pin.sym} -180 -170 0 1 {name=sM3 lab=D}
C {lab_pin.sym} -180 -200 0 1 {name=bM3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=gM4 lab=CLK}
C {lab_pin.sym} -180 -70 0 1 {name=dM4 lab=L1}
C {lab_pin.sym} -180 -130 0 1 {name=sM4 lab=D}
C {lab_pin.sym} -180 -100 0 1 {name=bM4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -200 0 0 {name=gM5 lab=L1}
C {lab_pin.sym} -80 -170 0 1 {name=dM5 lab=L2}
C {lab_pin.sym} -80 -230 0 1 {name=sM5 lab=VDD}
C {lab_pin.sym} -80 -200 0 1 {name=bM5 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -100 0 0 {name=gM6 lab=L1}
C {lab_pin.sym} -80 -130 0 1 {name=dM6 lab=L2}
C {lab_pin.sym} -80 -70 0 1 {name=sM6 lab=VSS}
C {lab_pin.sym} -80 -100 0 1 {name=bM6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=gM7 lab=L2}
C {lab_pin.sym} -80 30 0 1 {name=dM7 lab=L3}
C {lab_pin.sym} -80 -30 0 1 {name=sM7 lab=VDD}
C {lab_pin.sym} -80 0 0 1 {name=bM7 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 100 0 0 {name=gM8 lab=L2}
C {lab_pin.sym} -80 70 0 1 {name=dM8 lab=L3}
C {lab_pin.sym} -80 130 0 1 {name=sM8 lab=VSS}
C {lab_pin.sym} -80 100 0 1 {name=bM8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=gM9 lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=dM9 lab=L1}
C {lab_pin.sym} 20 30 0 1 {name=sM9 lab=L3}
C {lab_pin.sym} 20 0 0 1 {name=bM9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=gM10 lab=CKB}
C {lab_pin.sym} 20 130 0 1 {name=dM10 lab=L1}
C {lab_pin.sym} 20 70 0 1 {name=sM10 lab=L3}
C {lab_pin.sym} 20 100 0 1 {name=bM10 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=gM11 lab=L2}
C {lab_pin.sym} 520 -170 0 1 {name=dM11 lab=Q}
C {lab_pin.sym} 520 -230 0 1 {name=sM11 lab=VDD}
C {lab_pin.sym} 520 -200 0 1 {name=bM11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=gM12 lab=L2}
C {lab_pin.sym} 520 -130 0 1 {name=dM12 lab=Q}
C {lab_pin.sym} 520 -70 0 1 {name=sM12 lab=VSS}
C {lab_pin.sym} 520 -100 0 1 {name=bM12 lab=VSS}
