v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -40 0 0 {name=p1 lab=IN}
C {ipin.sym} -700 0 0 0 {name=p2 lab=PRE_B}
C {opin.sym} 1500 -40 0 0 {name=p3 lab=OUT}
C {iopin.sym} -700 -120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -700 120 0 0 {name=p5 lab=VSS}
T {PRECHARGE} -600 -400 0 0 0.3 0.3 {}
T {as the column's precharge} -560 -330 0 0 0.2 0.2 {}
T {READ STACK COPIES} -300 -400 0 0 0.3 0.3 {}
T {twelve copies of the cell's read stack; six conduct (storage gate at VDD)
and six hold their storage gate at VSS as a stored 0 does, so IN and X keep
their loads. Six set the read wordline's on time for a bitline swing near
180 mV at ss, 1.35 V, 0 C, with the wordline ending through two gates after
the trip} -300 -370 0 0 0.2 0.2 {}
T {WORDLINE LOAD} -300 300 0 0 0.3 0.3 {}
T {four more read-device gates, so IN carries a read wordline's 16} -300 330 0 0 0.2 0.2 {}
T {BITLINE LOAD} 1000 -400 0 0 0.3 0.3 {}
T {four off read devices bring the node to 16 drains; the MIM plate
sets the ratio to the bitline. 2 x 1.45 um, up from 1 x 1 um, brings the
swing at the sense edge at ss, 1.35 V, 0 C up to the top of the 170 to
190 mV band, and raises it by about as much at 85 C, where the read
margin was short} 1000 -370 0 0 0.2 0.2 {}
T {OUTPUT} 1400 -400 0 0 0.3 0.3 {}
T {strong PMOS, weak long NMOS: trips high, so the node need not fall far} 1400 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=1.45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 0 {name=lc1 lab=X}
C {lab_pin.sym} 1000 130 0 0 {name=lc2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 -250 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -250 0 0 {name=gM1 lab=PRE_B}
C {lab_pin.sym} -580 -220 0 1 {name=dM1 lab=X}
C {lab_pin.sym} -580 -280 0 1 {name=sM1 lab=VDD}
C {lab_pin.sym} -580 -250 0 1 {name=bM1 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=M2 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -200 0 0 {name=gM2 lab=IN}
C {lab_pin.sym} -280 -230 0 1 {name=dM2 lab=X}
C {lab_pin.sym} -280 -170 0 1 {name=sM2 lab=N1}
C {lab_pin.sym} -280 -200 0 1 {name=bM2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=M3 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -100 0 0 {name=gM3 lab=VDD}
C {lab_pin.sym} -280 -130 0 1 {name=dM3 lab=N1}
C {lab_pin.sym} -280 -70 0 1 {name=sM3 lab=VSS}
C {lab_pin.sym} -280 -100 0 1 {name=bM3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=M4 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=gM4 lab=IN}
C {lab_pin.sym} -180 -230 0 1 {name=dM4 lab=X}
C {lab_pin.sym} -180 -170 0 1 {name=sM4 lab=N2}
C {lab_pin.sym} -180 -200 0 1 {name=bM4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M5 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=gM5 lab=VDD}
C {lab_pin.sym} -180 -130 0 1 {name=dM5 lab=N2}
C {lab_pin.sym} -180 -70 0 1 {name=sM5 lab=VSS}
C {lab_pin.sym} -180 -100 0 1 {name=bM5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -200 0 0 {name=M6 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -200 0 0 {name=gM6 lab=IN}
C {lab_pin.sym} -80 -230 0 1 {name=dM6 lab=X}
C {lab_pin.sym} -80 -170 0 1 {name=sM6 lab=N3}
C {lab_pin.sym} -80 -200 0 1 {name=bM6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=M7 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -100 0 0 {name=gM7 lab=VDD}
C {lab_pin.sym} -80 -130 0 1 {name=dM7 lab=N3}
C {lab_pin.sym} -80 -70 0 1 {name=sM7 lab=VSS}
C {lab_pin.sym} -80 -100 0 1 {name=bM7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M8 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=gM8 lab=IN}
C {lab_pin.sym} 20 -230 0 1 {name=dM8 lab=X}
C {lab_pin.sym} 20 -170 0 1 {name=sM8 lab=N4}
C {lab_pin.sym} 20 -200 0 1 {name=bM8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M9 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=gM9 lab=VDD}
C {lab_pin.sym} 20 -130 0 1 {name=dM9 lab=N4}
C {lab_pin.sym} 20 -70 0 1 {name=sM9 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=bM9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M10 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -200 0 0 {name=gM10 lab=IN}
C {lab_pin.sym} 120 -230 0 1 {name=dM10 lab=X}
C {lab_pin.sym} 120 -170 0 1 {name=sM10 lab=N5}
C {lab_pin.sym} 120 -200 0 1 {name=bM10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M11 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=gM11 lab=VDD}
C {lab_pin.sym} 120 -130 0 1 {name=dM11 lab=N5}
C {lab_pin.sym} 120 -70 0 1 {name=sM11 lab=VSS}
C {lab_pin.sym} 120 -100 0 1 {name=bM11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M12 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=gM12 lab=IN}
C {lab_pin.sym} 220 -230 0 1 {name=dM12 lab=X}
C {lab_pin.sym} 220 -170 0 1 {name=sM12 lab=N6}
C {lab_pin.sym} 220 -200 0 1 {name=bM12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M13 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=gM13 lab=VDD}
C {lab_pin.sym} 220 -130 0 1 {name=dM13 lab=N6}
C {lab_pin.sym} 220 -70 0 1 {name=sM13 lab=VSS}
C {lab_pin.sym} 220 -100 0 1 {name=bM13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M14 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=gM14 lab=IN}
C {lab_pin.sym} 320 -230 0 1 {name=dM14 lab=X}
C {lab_pin.sym} 320 -170 0 1 {name=sM14 lab=N7}
C {lab_pin.sym} 320 -200 0 1 {name=bM14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M15 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=gM15 lab=VSS}
C {lab_pin.sym} 320 -130 0 1 {name=dM15 lab=N7}
C {lab_pin.sym} 320 -70 0 1 {name=sM15 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=bM15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M16 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=gM16 lab=IN}
C {lab_pin.sym} 420 -230 0 1 {name=dM16 lab=X}
C {lab_pin.sym} 420 -170 0 1 {name=sM16 lab=N8}
C {lab_pin.sym} 420 -200 0 1 {name=bM16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M17 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=gM17 lab=VSS}
C {lab_pin.sym} 420 -130 0 1 {name=dM17 lab=N8}
C {lab_pin.sym} 420 -70 0 1 {name=sM17 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=bM17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M18 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -200 0 0 {name=gM18 lab=IN}
C {lab_pin.sym} 520 -230 0 1 {name=dM18 lab=X}
C {lab_pin.sym} 520 -170 0 1 {name=sM18 lab=N9}
C {lab_pin.sym} 520 -200 0 1 {name=bM18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M19 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=gM19 lab=VSS}
C {lab_pin.sym} 520 -130 0 1 {name=dM19 lab=N9}
C {lab_pin.sym} 520 -70 0 1 {name=sM19 lab=VSS}
C {lab_pin.sym} 520 -100 0 1 {name=bM19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M20 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=gM20 lab=IN}
C {lab_pin.sym} 620 -230 0 1 {name=dM20 lab=X}
C {lab_pin.sym} 620 -170 0 1 {name=sM20 lab=N10}
C {lab_pin.sym} 620 -200 0 1 {name=bM20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M21 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=gM21 lab=VSS}
C {lab_pin.sym} 620 -130 0 1 {name=dM21 lab=N10}
C {lab_pin.sym} 620 -70 0 1 {name=sM21 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=bM21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M22 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=gM22 lab=IN}
C {lab_pin.sym} 720 -230 0 1 {name=dM22 lab=X}
C {lab_pin.sym} 720 -170 0 1 {name=sM22 lab=N11}
C {lab_pin.sym} 720 -200 0 1 {name=bM22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M23 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=gM23 lab=VSS}
C {lab_pin.sym} 720 -130 0 1 {name=dM23 lab=N11}
C {lab_pin.sym} 720 -70 0 1 {name=sM23 lab=VSS}
C {lab_pin.sym} 720 -100 0 1 {name=bM23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M24 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=gM24 lab=IN}
C {lab_pin.sym} 820 -230 0 1 {name=dM24 lab=X}
C {lab_pin.sym} 820 -170 0 1 {name=sM24 lab=N12}
C {lab_pin.sym} 820 -200 0 1 {name=bM24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M25 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=gM25 lab=VSS}
C {lab_pin.sym} 820 -130 0 1 {name=dM25 lab=N12}
C {lab_pin.sym} 820 -70 0 1 {name=sM25 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=bM25 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M26 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 200 0 0 {name=gM26 lab=IN}
C {lab_pin.sym} -280 170 0 1 {name=dM26 lab=VSS}
C {lab_pin.sym} -280 230 0 1 {name=sM26 lab=VSS}
C {lab_pin.sym} -280 200 0 1 {name=bM26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=M27 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 200 0 0 {name=gM27 lab=IN}
C {lab_pin.sym} -180 170 0 1 {name=dM27 lab=VSS}
C {lab_pin.sym} -180 230 0 1 {name=sM27 lab=VSS}
C {lab_pin.sym} -180 200 0 1 {name=bM27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=M28 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 200 0 0 {name=gM28 lab=IN}
C {lab_pin.sym} -80 170 0 1 {name=dM28 lab=VSS}
C {lab_pin.sym} -80 230 0 1 {name=sM28 lab=VSS}
C {lab_pin.sym} -80 200 0 1 {name=bM28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M29 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=gM29 lab=IN}
C {lab_pin.sym} 20 170 0 1 {name=dM29 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=sM29 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=bM29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M30 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=gM30 lab=VSS}
C {lab_pin.sym} 1020 170 0 1 {name=dM30 lab=X}
C {lab_pin.sym} 1020 230 0 1 {name=sM30 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=bM30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M31 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=gM31 lab=VSS}
C {lab_pin.sym} 1120 170 0 1 {name=dM31 lab=X}
C {lab_pin.sym} 1120 230 0 1 {name=sM31 lab=VSS}
C {lab_pin.sym} 1120 200 0 1 {name=bM31 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M32 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=gM32 lab=VSS}
C {lab_pin.sym} 1220 170 0 1 {name=dM32 lab=X}
C {lab_pin.sym} 1220 230 0 1 {name=sM32 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=bM32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M33 W=0.42 L=2 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=gM33 lab=VSS}
C {lab_pin.sym} 1320 170 0 1 {name=dM33 lab=X}
C {lab_pin.sym} 1320 230 0 1 {name=sM33 lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=bM33 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -250 0 0 {name=M34 W=6 L=0.15 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -250 0 0 {name=gM34 lab=X}
C {lab_pin.sym} 1420 -220 0 1 {name=dM34 lab=OUT}
C {lab_pin.sym} 1420 -280 0 1 {name=sM34 lab=VDD}
C {lab_pin.sym} 1420 -250 0 1 {name=bM34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=M35 W=0.42 L=0.5 nf=1 mult=1
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -150 0 0 {name=gM35 lab=X}
C {lab_pin.sym} 1420 -180 0 1 {name=dM35 lab=OUT}
C {lab_pin.sym} 1420 -120 0 1 {name=sM35 lab=VSS}
C {lab_pin.sym} 1420 -150 0 1 {name=bM35 lab=VSS}
