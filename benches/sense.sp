Sense path: one column's comparator on its own REFC, decision, latch delay, energy and offset
* SUPPLIES
* The comparator draws from vdd and its SR latch and Q driver from vdd_latch;
* the clock drivers, the reference and the bitline source from vdd_aux.
Vdd vdd 0 {vdd}
Vlatch vdd_latch 0 {vdd}
Vaux vdd_aux 0 {vdd}

* CLOCKS
* As in the macro at 25 MHz: PRE_B low for the 20 ns low phase, the lift line
* 1.5 ns and SAE 4 ns into the high phase. Each comes through a wordline driver
* with the wire of 16 columns.
.param period=40n
Vpre pre_drive 0 pulse(0 {vdd} 0 100p 100p 19.9n {period})
Xpre_driver pre_drive pre_b vdd_aux 0 eggbit_wl_driver
Cpre_wire pre_b 0 30f
Vlift lift_drive 0 pulse({vdd} 0 21.5n 200p 200p 3n {period})
Xlift_driver lift_drive lift vdd_aux 0 eggbit_wl_driver
Clift_wire lift 0 130f
Vsae sae_drive 0 pulse({vdd} 0 24n 100p 100p 15.9n {period})
Xsae_driver sae_drive sae vdd_aux 0 eggbit_wl_driver
Csae_wire sae 0 30f

* REFERENCE
* A code-9 level behind the string's output resistance
.param vref_level={vdd*(0.8275+0.0115*9)}
Vref vref_source 0 {vref_level}
Rref vref_source vref 3k
Xrefc pre_b lift vref refc vdd_aux 0 eggbit_refc
Cwire_refc refc 0 15f

* BITLINE
* A second column reference samples the bitline level
* while PRE_B is low, so RBL carries REFC's capacitance, switch kick and lift. Cycle 0
* puts RBL 20 mV below the reference and cycle 1 20 mV above it; from cycle 2 on
* the difference falls from +24 mV to -24 mV, about 2 mV a cycle.
.param step=2m
Vlevel level 0 pwl(0 {vref_level-0.02} {period} {vref_level-0.02} {period+0.1n} {vref_level+0.02}
+ {2*period} {vref_level+0.02} {2*period+0.1n} {vref_level+12*step}
+ {27*period} {vref_level-12*step})
Rlevel level level_r 3k
Xrbl pre_b lift level_r rbl vdd_aux 0 eggbit_refc
Cwire_rbl rbl 0 15f

* COMPARATOR AND LATCH
Xsense refc rbl sae outp outn vdd 0 eggbit_sense
Xlatch outp outn q vdd_latch 0 eggbit_sense_latch
Cq q 0 20f
.ic v(xlatch.qn)={vdd}

.save i(vlatch) v(sae) v(outp) v(outn) v(q) v(rbl) v(refc) i(vdd) v(vdd)
.control
tran 10p 1.08u
let vdd_v = v(vdd)[0]
let half = vdd_v / 2

* DECISION AND LATCH, BOTH POLARITIES
meas tran sae_rise0 when v(sae)=$&half rise=1
meas tran sae_rise1 when v(sae)=$&half rise=2
meas tran op_rise when v(outp)=$&half rise=1
meas tran on_rise when v(outn)=$&half rise=1
meas tran q_rise when v(q)=$&half rise=1
meas tran q_fall when v(q)=$&half fall=1

* The worse of two delays a and b is (a + b + |a - b|) / 2.
let d0 = op_rise - sae_rise0
let d1 = on_rise - sae_rise1
let t_decide_ns = (d0 + d1 + abs(d0 - d1)) / 2 * 1e9
let l0 = q_rise - op_rise
let l1 = q_fall - on_rise
let t_latch_ns = (l0 + l1 + abs(l0 - l1)) / 2 * 1e9

* ENERGY OF THE FIRST TWO DECISIONS
* The latch's figure holds one charge of the 20 fF Q load.
meas tran charge integ i(vdd) from=20n to=100n
meas tran charge_latch integ i(vlatch) from=20n to=100n
let e_decision_fj = -charge * vdd_v / 2 * 1e15
let e_latch_fj = -charge_latch * vdd_v / 2 * 1e15
let p_sense_uw = (e_decision_fj + e_latch_fj) * 1e-15 * 16 * 12.5e6 * 1e6

* OFFSET
* The first cycle of the staircase in which OUTP wins and the cycle before it
* bracket the threshold. Each level is RBL minus REFC 50 ps before SAE, and the
* offset is their mean, positive when RBL must sit above REFC.
meas tran flip when v(outp)=$&half rise=1 td=81n
let edge = floor((flip - 24e-9) / 40e-9) * 40e-9 + 24e-9 - 50e-12
let before = edge - 40e-9
meas tran rbl_at find v(rbl) at=$&edge
meas tran refc_at find v(refc) at=$&edge
meas tran rbl_before find v(rbl) at=$&before
meas tran refc_before find v(refc) at=$&before
let offset_mv = (rbl_at - refc_at + rbl_before - refc_before) / 2 * 1000
let offset_step_mv = (rbl_before - refc_before - rbl_at + refc_at) * 1000

print t_decide_ns t_latch_ns e_decision_fj e_latch_fj p_sense_uw offset_mv offset_step_mv
.endc
.end
