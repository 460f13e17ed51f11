Sense path: decision time, latch delay, energy and systematic offset, one column of 16 on one reference
* SUPPLIES
* Comparators and latches draw from vdd, the reference, the SAE driver and the bench's
* bitline switches from vdd_aux.
Vdd vdd 0 {vdd}
Vaux vdd_aux 0 {vdd}

* REFERENCE AT THE DESIGN-CENTRE CODE 9
Xref vdd_aux 0 0 vdd_aux vdd_aux vref vdd_aux 0 eggbit_reference
.param vref_level={vdd*(1-0.0115*6)}

* SENSE ENABLE
* As in the macro at 25 MHz, SAE rises 4 ns into each 40 ns cycle and falls with the
* clock at 20 ns, through the control block's driver and 16 columns of wire. The
* 24 ns between the reset kick and the next decision is what VREF gets to recover.
.param period=40n
Vsae sae_drive 0 pulse({vdd} 0 4n 100p 100p 16n {period})
Xsae_driver sae_drive sae vdd_aux 0 eggbit_wl_driver
Csae_wire sae 0 30f

* BITLINE SAMPLING
* Each RBL is 25 fF, restored through a transmission gate while SAE is low, as the
* precharge restores it, and left floating through the decision to take its own kickback.
Vsample sample 0 pulse({vdd} 0 3.7n 100p 100p 17n {period})
Xsample_inv sample sample_b vdd_aux 0 eggbit_inv

* BITLINE LEVELS
* Edge 0 sees RBL 20 mV below VREF and edge 1 20 mV above it. From edge 2 on, RBL steps
* from 6 mV above VREF to 20 mV below in 2 mV steps, one step a cycle. The sampling
* gate lifts each RBL by about 10 mV as it opens, so the offset is taken from the levels
* the comparator saw, not from the staircase.
Vlevel level 0 pwl(0 {vref_level-0.02} {period} {vref_level-0.02} {period+0.1n} {vref_level+0.02}
+ {2*period} {vref_level+0.02} {2*period+0.1n} {vref_level+0.006}
+ {3*period} {vref_level+0.006} {3*period+0.1n} {vref_level+0.004}
+ {4*period} {vref_level+0.004} {4*period+0.1n} {vref_level+0.002}
+ {5*period} {vref_level+0.002} {5*period+0.1n} {vref_level+0}
+ {6*period} {vref_level+0} {6*period+0.1n} {vref_level-0.002}
+ {7*period} {vref_level-0.002} {7*period+0.1n} {vref_level-0.004}
+ {8*period} {vref_level-0.004} {8*period+0.1n} {vref_level-0.006}
+ {9*period} {vref_level-0.006} {9*period+0.1n} {vref_level-0.008}
+ {10*period} {vref_level-0.008} {10*period+0.1n} {vref_level-0.01}
+ {11*period} {vref_level-0.01} {11*period+0.1n} {vref_level-0.012}
+ {12*period} {vref_level-0.012} {12*period+0.1n} {vref_level-0.014}
+ {13*period} {vref_level-0.014} {13*period+0.1n} {vref_level-0.016}
+ {14*period} {vref_level-0.016} {14*period+0.1n} {vref_level-0.018}
+ {15*period} {vref_level-0.018} {15*period+0.1n} {vref_level-0.02})

* COLUMN 0
Xpass_n0 level sample rbl0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p0 level sample_b rbl0 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl0 rbl0 0 25f
Xsense0 vref rbl0 sae outp0 outn0 vdd 0 eggbit_sense
Xlatch0 outp0 outn0 q0 vdd 0 eggbit_sense_latch
Cq0 q0 0 20f

* COLUMN 1
Xpass_n1 level sample rbl1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p1 level sample_b rbl1 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl1 rbl1 0 25f
Xsense1 vref rbl1 sae outp1 outn1 vdd 0 eggbit_sense
Xlatch1 outp1 outn1 q1 vdd 0 eggbit_sense_latch
Cq1 q1 0 20f

* COLUMN 2
Xpass_n2 level sample rbl2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p2 level sample_b rbl2 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl2 rbl2 0 25f
Xsense2 vref rbl2 sae outp2 outn2 vdd 0 eggbit_sense
Xlatch2 outp2 outn2 q2 vdd 0 eggbit_sense_latch
Cq2 q2 0 20f

* COLUMN 3
Xpass_n3 level sample rbl3 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p3 level sample_b rbl3 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl3 rbl3 0 25f
Xsense3 vref rbl3 sae outp3 outn3 vdd 0 eggbit_sense
Xlatch3 outp3 outn3 q3 vdd 0 eggbit_sense_latch
Cq3 q3 0 20f

* COLUMN 4
Xpass_n4 level sample rbl4 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p4 level sample_b rbl4 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl4 rbl4 0 25f
Xsense4 vref rbl4 sae outp4 outn4 vdd 0 eggbit_sense
Xlatch4 outp4 outn4 q4 vdd 0 eggbit_sense_latch
Cq4 q4 0 20f

* COLUMN 5
Xpass_n5 level sample rbl5 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p5 level sample_b rbl5 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl5 rbl5 0 25f
Xsense5 vref rbl5 sae outp5 outn5 vdd 0 eggbit_sense
Xlatch5 outp5 outn5 q5 vdd 0 eggbit_sense_latch
Cq5 q5 0 20f

* COLUMN 6
Xpass_n6 level sample rbl6 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p6 level sample_b rbl6 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl6 rbl6 0 25f
Xsense6 vref rbl6 sae outp6 outn6 vdd 0 eggbit_sense
Xlatch6 outp6 outn6 q6 vdd 0 eggbit_sense_latch
Cq6 q6 0 20f

* COLUMN 7
Xpass_n7 level sample rbl7 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p7 level sample_b rbl7 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl7 rbl7 0 25f
Xsense7 vref rbl7 sae outp7 outn7 vdd 0 eggbit_sense
Xlatch7 outp7 outn7 q7 vdd 0 eggbit_sense_latch
Cq7 q7 0 20f

* COLUMN 8
Xpass_n8 level sample rbl8 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p8 level sample_b rbl8 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl8 rbl8 0 25f
Xsense8 vref rbl8 sae outp8 outn8 vdd 0 eggbit_sense
Xlatch8 outp8 outn8 q8 vdd 0 eggbit_sense_latch
Cq8 q8 0 20f

* COLUMN 9
Xpass_n9 level sample rbl9 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p9 level sample_b rbl9 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl9 rbl9 0 25f
Xsense9 vref rbl9 sae outp9 outn9 vdd 0 eggbit_sense
Xlatch9 outp9 outn9 q9 vdd 0 eggbit_sense_latch
Cq9 q9 0 20f

* COLUMN 10
Xpass_n10 level sample rbl10 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p10 level sample_b rbl10 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl10 rbl10 0 25f
Xsense10 vref rbl10 sae outp10 outn10 vdd 0 eggbit_sense
Xlatch10 outp10 outn10 q10 vdd 0 eggbit_sense_latch
Cq10 q10 0 20f

* COLUMN 11
Xpass_n11 level sample rbl11 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p11 level sample_b rbl11 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl11 rbl11 0 25f
Xsense11 vref rbl11 sae outp11 outn11 vdd 0 eggbit_sense
Xlatch11 outp11 outn11 q11 vdd 0 eggbit_sense_latch
Cq11 q11 0 20f

* COLUMN 12
Xpass_n12 level sample rbl12 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p12 level sample_b rbl12 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl12 rbl12 0 25f
Xsense12 vref rbl12 sae outp12 outn12 vdd 0 eggbit_sense
Xlatch12 outp12 outn12 q12 vdd 0 eggbit_sense_latch
Cq12 q12 0 20f

* COLUMN 13
Xpass_n13 level sample rbl13 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p13 level sample_b rbl13 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl13 rbl13 0 25f
Xsense13 vref rbl13 sae outp13 outn13 vdd 0 eggbit_sense
Xlatch13 outp13 outn13 q13 vdd 0 eggbit_sense_latch
Cq13 q13 0 20f

* COLUMN 14
Xpass_n14 level sample rbl14 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p14 level sample_b rbl14 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl14 rbl14 0 25f
Xsense14 vref rbl14 sae outp14 outn14 vdd 0 eggbit_sense
Xlatch14 outp14 outn14 q14 vdd 0 eggbit_sense_latch
Cq14 q14 0 20f

* COLUMN 15
Xpass_n15 level sample rbl15 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpass_p15 level sample_b rbl15 vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Crbl15 rbl15 0 25f
Xsense15 vref rbl15 sae outp15 outn15 vdd 0 eggbit_sense
Xlatch15 outp15 outn15 q15 vdd 0 eggbit_sense_latch
Cq15 q15 0 20f

* INITIAL STATE
.ic v(xlatch0.qn)={vdd}
.ic v(xlatch1.qn)={vdd}
.ic v(xlatch2.qn)={vdd}
.ic v(xlatch3.qn)={vdd}
.ic v(xlatch4.qn)={vdd}
.ic v(xlatch5.qn)={vdd}
.ic v(xlatch6.qn)={vdd}
.ic v(xlatch7.qn)={vdd}
.ic v(xlatch8.qn)={vdd}
.ic v(xlatch9.qn)={vdd}
.ic v(xlatch10.qn)={vdd}
.ic v(xlatch11.qn)={vdd}
.ic v(xlatch12.qn)={vdd}
.ic v(xlatch13.qn)={vdd}
.ic v(xlatch14.qn)={vdd}
.ic v(xlatch15.qn)={vdd}

.control
tran 10p 640n
let vdd_v = v(vdd)[0]
let half = vdd_v / 2

* DECISION AND LATCH, BOTH POLARITIES
meas tran sae_rise0 when v(sae)=$&half rise=1
meas tran sae_rise1 when v(sae)=$&half rise=2
meas tran op_rise when v(outp0)=$&half rise=1
meas tran on_rise when v(outn0)=$&half rise=1
meas tran q_rise when v(q0)=$&half rise=1
meas tran q_fall when v(q0)=$&half fall=1

* The worse of two delays a and b is (a + b + |a - b|) / 2.
let d0 = op_rise - sae_rise0
let d1 = on_rise - sae_rise1
let t_decide_ns = (d0 + d1 + abs(d0 - d1)) / 2 * 1e9
let l0 = q_rise - op_rise
let l1 = q_fall - on_rise
let t_latch_ns = (l0 + l1 + abs(l0 - l1)) / 2 * 1e9

* ENERGY OF THE FIRST TWO DECISIONS
meas tran charge integ i(vdd) from=2n to=82n
let e_decision_fj = -charge * vdd_v / 32 * 1e15
let p_sense_uw = e_decision_fj * 1e-15 * 16 * 12.5e6 * 1e6

* OFFSET
* The first edge from the staircase on at which OUTP wins and the edge before it bracket
* the threshold. Each level is RBL minus VREF 50 ps before SAE, and the offset is their
* mean, positive when RBL must sit above VREF.
meas tran flip when v(outp0)=$&half rise=1 td=81n
let edge = floor((flip - 4e-9) / 40e-9) * 40e-9 + 4e-9 - 50e-12
let before = edge - 40e-9
meas tran rbl_at find v(rbl0) at=$&edge
meas tran vref_at find v(vref) at=$&edge
meas tran rbl_before find v(rbl0) at=$&before
meas tran vref_before find v(vref) at=$&before
let offset_mv = (rbl_at - vref_at + rbl_before - vref_before) / 2 * 1000
let offset_step_mv = (rbl_before - vref_before - rbl_at + vref_at) * 1000

print t_decide_ns t_latch_ns e_decision_fj p_sense_uw offset_mv offset_step_mv
.endc
.end
