v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=SAE}
C {opin.sym} 900 -200 0 0 {name=p4 lab=OUTP}
C {opin.sym} 900 -160 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -600 -280 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p7 lab=VSS}
T {FIRST STAGE} -400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MR1 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -300 0 0 {name=gMR1 lab=SAE}
C {lab_pin.sym} -380 -270 0 1 {name=dMR1 lab=DIP}
C {lab_pin.sym} -380 -330 0 1 {name=sMR1 lab=VDD}
C {lab_pin.sym} -380 -300 0 1 {name=bMR1 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MR2 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -300 0 0 {name=gMR2 lab=SAE}
C {lab_pin.sym} -180 -270 0 1 {name=dMR2 lab=DIN}
C {lab_pin.sym} -180 -330 0 1 {name=sMR2 lab=VDD}
C {lab_pin.sym} -180 -300 0 1 {name=bMR2 lab=VDD}
T {reset DIP and DIN to VDD while SAE is low} -520 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -150 0 0 {name=MI1 W=8 L=1 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -150 0 0 {name=gMI1 lab=INP}
C {lab_pin.sym} -380 -180 0 1 {name=dMI1 lab=DIP}
C {lab_pin.sym} -380 -120 0 1 {name=sMI1 lab=TAIL}
C {lab_pin.sym} -380 -150 0 1 {name=bMI1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=MI2 W=8 L=1 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -150 0 0 {name=gMI2 lab=INN}
C {lab_pin.sym} -180 -180 0 1 {name=dMI2 lab=DIN}
C {lab_pin.sym} -180 -120 0 1 {name=sMI2 lab=TAIL}
C {lab_pin.sym} -180 -150 0 1 {name=bMI2 lab=VSS}
T {8/1 input pair: offset sigma near 3.8 mV at ss_cold (4/1 gave 4.5 to 5.9 mV with this tail); its kick lands on RBL and REFC alike} -520 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MT1 W=1 L=0.5 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=gMT1 lab=SAE}
C {lab_pin.sym} -280 -30 0 1 {name=dMT1 lab=TAIL}
C {lab_pin.sym} -280 30 0 1 {name=sMT1 lab=VSS}
C {lab_pin.sym} -280 0 0 1 {name=bMT1 lab=VSS}
T {1/0.5 tail: fast enough that the second stage conducts only briefly (324 fJ a decision at tt, 605 fJ with a 0.42/1 tail), slow enough to keep the pair near weak inversion for gain} -400 60 0 0 0.2 0.2 {}
T {CLOCK FOR THE LATCH} 100 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -300 0 0 {name=MC1 W=1.68 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 -300 0 0 {name=gMC1 lab=SAE}
C {lab_pin.sym} 170 -270 0 1 {name=dMC1 lab=SAEB}
C {lab_pin.sym} 170 -330 0 1 {name=sMC1 lab=VDD}
C {lab_pin.sym} 170 -300 0 1 {name=bMC1 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 -200 0 0 {name=MC2 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 130 -200 0 0 {name=gMC2 lab=SAE}
C {lab_pin.sym} 170 -230 0 1 {name=dMC2 lab=SAEB}
C {lab_pin.sym} 170 -170 0 1 {name=sMC2 lab=VSS}
C {lab_pin.sym} 170 -200 0 1 {name=bMC2 lab=VSS}
T {local inverter for the latch tail} 60 -120 0 0 0.2 0.2 {}
T {SECOND STAGE} 400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -350 0 0 {name=MT2 W=2 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -350 0 0 {name=gMT2 lab=SAEB}
C {lab_pin.sym} 520 -320 0 1 {name=dMT2 lab=TOP}
C {lab_pin.sym} 520 -380 0 1 {name=sMT2 lab=VDD}
C {lab_pin.sym} 520 -350 0 1 {name=bMT2 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=ML1 W=1.5 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -250 0 0 {name=gML1 lab=OUTN}
C {lab_pin.sym} 420 -220 0 1 {name=dML1 lab=OUTP}
C {lab_pin.sym} 420 -280 0 1 {name=sML1 lab=TOP}
C {lab_pin.sym} 420 -250 0 1 {name=bML1 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=ML2 W=1.5 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=gML2 lab=OUTP}
C {lab_pin.sym} 620 -220 0 1 {name=dML2 lab=OUTN}
C {lab_pin.sym} 620 -280 0 1 {name=sML2 lab=TOP}
C {lab_pin.sym} 620 -250 0 1 {name=bML2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=ML3 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -150 0 0 {name=gML3 lab=OUTN}
C {lab_pin.sym} 420 -180 0 1 {name=dML3 lab=OUTP}
C {lab_pin.sym} 420 -120 0 1 {name=sML3 lab=VSS}
C {lab_pin.sym} 420 -150 0 1 {name=bML3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=ML4 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=gML4 lab=OUTP}
C {lab_pin.sym} 620 -180 0 1 {name=dML4 lab=OUTN}
C {lab_pin.sym} 620 -120 0 1 {name=sML4 lab=VSS}
C {lab_pin.sym} 620 -150 0 1 {name=bML4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MS1 W=2 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -50 0 0 {name=gMS1 lab=DIP}
C {lab_pin.sym} 420 -80 0 1 {name=dMS1 lab=OUTP}
C {lab_pin.sym} 420 -20 0 1 {name=sMS1 lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=bMS1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MS2 W=2 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -50 0 0 {name=gMS2 lab=DIN}
C {lab_pin.sym} 620 -80 0 1 {name=dMS2 lab=OUTN}
C {lab_pin.sym} 620 -20 0 1 {name=sMS2 lab=VSS}
C {lab_pin.sym} 620 -50 0 1 {name=bMS2 lab=VSS}
T {small latch for energy; 20 mV decides in 0.88 ns at ss_cold} 700 -250 0 0 0.2 0.2 {}
T {DIP holds OUTP low, so the side whose input is higher is released first} 700 -50 0 0 0.2 0.2 {}
