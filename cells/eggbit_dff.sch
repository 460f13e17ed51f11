v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -40 0 0 {name=p1 lab=D}
C {ipin.sym} -500 0 0 0 {name=p2 lab=CLK}
C {opin.sym} 900 -40 0 0 {name=p3 lab=Q}
C {opin.sym} 900 0 0 0 {name=p4 lab=QB}
C {iopin.sym} -500 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -500 120 0 0 {name=p6 lab=VSS}
T {LOCAL CLOCK} -400 -300 0 0 0.3 0.3 {}
T {MASTER, OPEN WHILE CLK IS LOW} -100 -300 0 0 0.3 0.3 {}
T {SLAVE, OPEN WHILE CLK IS HIGH} 300 -300 0 0 0.3 0.3 {}
T {OUTPUTS} 700 -300 0 0 0.3 0.3 {}
T {all minimum width; the output inverters keep the load off the slave loop} 300 300 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 0 0 0 {name=gM3 lab=CKB}
C {lab_pin.sym} -380 30 0 1 {name=dM3 lab=CK}
C {lab_pin.sym} -380 -30 0 1 {name=sM3 lab=VDD}
C {lab_pin.sym} -380 0 0 1 {name=bM3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 100 0 0 {name=gM4 lab=CKB}
C {lab_pin.sym} -380 70 0 1 {name=dM4 lab=CK}
C {lab_pin.sym} -380 130 0 1 {name=sM4 lab=VSS}
C {lab_pin.sym} -380 100 0 1 {name=bM4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=gM5 lab=CKB}
C {lab_pin.sym} -180 -230 0 1 {name=dM5 lab=M1}
C {lab_pin.sym} -180 -170 0 1 {name=sM5 lab=D}
C {lab_pin.sym} -180 -200 0 1 {name=bM5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=gM6 lab=CK}
C {lab_pin.sym} -180 -70 0 1 {name=dM6 lab=M1}
C {lab_pin.sym} -180 -130 0 1 {name=sM6 lab=D}
C {lab_pin.sym} -180 -100 0 1 {name=bM6 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -200 0 0 {name=gM7 lab=M1}
C {lab_pin.sym} -80 -170 0 1 {name=dM7 lab=M2}
C {lab_pin.sym} -80 -230 0 1 {name=sM7 lab=VDD}
C {lab_pin.sym} -80 -200 0 1 {name=bM7 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -100 0 0 {name=gM8 lab=M1}
C {lab_pin.sym} -80 -130 0 1 {name=dM8 lab=M2}
C {lab_pin.sym} -80 -70 0 1 {name=sM8 lab=VSS}
C {lab_pin.sym} -80 -100 0 1 {name=bM8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=gM9 lab=M2}
C {lab_pin.sym} -80 30 0 1 {name=dM9 lab=M3}
C {lab_pin.sym} -80 -30 0 1 {name=sM9 lab=VDD}
C {lab_pin.sym} -80 0 0 1 {name=bM9 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 100 0 0 {name=gM10 lab=M2}
C {lab_pin.sym} -80 70 0 1 {name=dM10 lab=M3}
C {lab_pin.sym} -80 130 0 1 {name=sM10 lab=VSS}
C {lab_pin.sym} -80 100 0 1 {name=bM10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=gM11 lab=CK}
C {lab_pin.sym} 20 -30 0 1 {name=dM11 lab=M1}
C {lab_pin.sym} 20 30 0 1 {name=sM11 lab=M3}
C {lab_pin.sym} 20 0 0 1 {name=bM11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=gM12 lab=CKB}
C {lab_pin.sym} 20 130 0 1 {name=dM12 lab=M1}
C {lab_pin.sym} 20 70 0 1 {name=sM12 lab=M3}
C {lab_pin.sym} 20 100 0 1 {name=bM12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=gM13 lab=CK}
C {lab_pin.sym} 220 -230 0 1 {name=dM13 lab=S1}
C {lab_pin.sym} 220 -170 0 1 {name=sM13 lab=M2}
C {lab_pin.sym} 220 -200 0 1 {name=bM13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=gM14 lab=CKB}
C {lab_pin.sym} 220 -70 0 1 {name=dM14 lab=S1}
C {lab_pin.sym} 220 -130 0 1 {name=sM14 lab=M2}
C {lab_pin.sym} 220 -100 0 1 {name=bM14 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=gM15 lab=S1}
C {lab_pin.sym} 320 -170 0 1 {name=dM15 lab=S2}
C {lab_pin.sym} 320 -230 0 1 {name=sM15 lab=VDD}
C {lab_pin.sym} 320 -200 0 1 {name=bM15 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=gM16 lab=S1}
C {lab_pin.sym} 320 -130 0 1 {name=dM16 lab=S2}
C {lab_pin.sym} 320 -70 0 1 {name=sM16 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=bM16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=gM17 lab=S2}
C {lab_pin.sym} 320 30 0 1 {name=dM17 lab=S3}
C {lab_pin.sym} 320 -30 0 1 {name=sM17 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=bM17 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=gM18 lab=S2}
C {lab_pin.sym} 320 70 0 1 {name=dM18 lab=S3}
C {lab_pin.sym} 320 130 0 1 {name=sM18 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=bM18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=gM19 lab=CKB}
C {lab_pin.sym} 420 -30 0 1 {name=dM19 lab=S1}
C {lab_pin.sym} 420 30 0 1 {name=sM19 lab=S3}
C {lab_pin.sym} 420 0 0 1 {name=bM19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=gM20 lab=CK}
C {lab_pin.sym} 420 130 0 1 {name=dM20 lab=S1}
C {lab_pin.sym} 420 70 0 1 {name=sM20 lab=S3}
C {lab_pin.sym} 420 100 0 1 {name=bM20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M21 W=1.26 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=gM21 lab=S1}
C {lab_pin.sym} 720 -170 0 1 {name=dM21 lab=Q}
C {lab_pin.sym} 720 -230 0 1 {name=sM21 lab=VDD}
C {lab_pin.sym} 720 -200 0 1 {name=bM21 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M22 W=0.64 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=gM22 lab=S1}
C {lab_pin.sym} 720 -130 0 1 {name=dM22 lab=Q}
C {lab_pin.sym} 720 -70 0 1 {name=sM22 lab=VSS}
C {lab_pin.sym} 720 -100 0 1 {name=bM22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=gM23 lab=S2}
C {lab_pin.sym} 720 30 0 1 {name=dM23 lab=QB}
C {lab_pin.sym} 720 -30 0 1 {name=sM23 lab=VDD}
C {lab_pin.sym} 720 0 0 1 {name=bM23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=gM24 lab=S2}
C {lab_pin.sym} 720 70 0 1 {name=dM24 lab=QB}
C {lab_pin.sym} 720 130 0 1 {name=sM24 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=bM24 lab=VSS}
