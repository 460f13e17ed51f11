RBL precharge after a full discharge
* SUPPLY
Vdd vdd 0 {vdd}

* PRECHARGE CLOCK
* Low for the 20 ns low phase of a 25 MHz clock, through a source impedance
* and loaded by the other 15 columns' precharge gates.
.param low_start=1n edge=200p low_time=20n
Vpre pre_source 0 pulse({vdd} 0 {low_start} {edge} {edge} {low_time-edge} 40n)
Rpre pre_source pre_b 500
Cpre_wire pre_b 0 20f
Xprecharge pre_b rbl vdd eggbit_precharge
Xpre1 pre_b vdd vdd eggbit_precharge
Xpre2 pre_b vdd vdd eggbit_precharge
Xpre3 pre_b vdd vdd eggbit_precharge
Xpre4 pre_b vdd vdd eggbit_precharge
Xpre5 pre_b vdd vdd eggbit_precharge
Xpre6 pre_b vdd vdd eggbit_precharge
Xpre7 pre_b vdd vdd eggbit_precharge
Xpre8 pre_b vdd vdd eggbit_precharge
Xpre9 pre_b vdd vdd eggbit_precharge
Xpre10 pre_b vdd vdd eggbit_precharge
Xpre11 pre_b vdd vdd eggbit_precharge
Xpre12 pre_b vdd vdd eggbit_precharge
Xpre13 pre_b vdd vdd eggbit_precharge
Xpre14 pre_b vdd vdd eggbit_precharge
Xpre15 pre_b vdd vdd eggbit_precharge

* READ BITLINE
* Wire and comparator input estimated at 25 fF. The 15 idle cells store 1, so
* their read stacks leak against the precharge.
Crbl rbl 0 25f
Rrwl rwl 0 1k
Xcell1 0 rwl vdd vdd rbl vdd 0 eggbit_bitcell
Xcell2 0 rwl vdd vdd rbl vdd 0 eggbit_bitcell
Xcell3 0 rwl vdd vdd rbl vdd 0 eggbit_bitcell
Xcell4 0 rwl vdd vdd rbl vdd 0 eggbit_bitcell
Xcell5 0 rwl vdd vdd rbl vdd 0 eggbit_bitcell
Xcell6 0 rwl vdd vdd rbl vdd 0 eggbit_bitcell
Xcell7 0 rwl vdd vdd rbl vdd 0 eggbit_bitcell
Xcell8 0 rwl vdd vdd rbl vdd 0 eggbit_bitcell
Xcell9 0 rwl vdd vdd rbl vdd 0 eggbit_bitcell
Xcell10 0 rwl vdd vdd rbl vdd 0 eggbit_bitcell
Xcell11 0 rwl vdd vdd rbl vdd 0 eggbit_bitcell
Xcell12 0 rwl vdd vdd rbl vdd 0 eggbit_bitcell
Xcell13 0 rwl vdd vdd rbl vdd 0 eggbit_bitcell
Xcell14 0 rwl vdd vdd rbl vdd 0 eggbit_bitcell
Xcell15 0 rwl vdd vdd rbl vdd 0 eggbit_bitcell
.ic v(rbl)=0
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcell15.q)={vdd} v(xcell15.qb)=0

* SELECTED CELL STORING 0
* Its RWL rises 1 ns after PRE_B, through the row driver's impedance and the
* read gates of the 15 other cells in the row with the row wire (estimated
* at 70 fF). RBL is read 1.5 ns later, at the sense edge of ss, 1.35 V, 0 C.
Vrwl_select rwl_source 0 pwl(0 0 {low_start+low_time+1n} 0 {low_start+low_time+1n+edge} {vdd})
Rrwl_select rwl_source rwl_select 1k
Crwl_select rwl_select 0 70f
Xselect 0 rwl_select vdd vdd rbl vdd 0 eggbit_bitcell
.ic v(xselect.q)=0 v(xselect.qb)={vdd}

* MEASUREMENT
* The deficit is taken as PRE_B starts to rise, and the kick just before RWL.
.csparam vhalf={vdd/2} vrestored={vdd-5m} tedge={low_start+low_time}
.csparam tkick={low_start+low_time+0.9n} tstop={low_start+low_time+3.5n}

.control
tran 20p $&tstop
let deficit_mv = (v(vdd)-v(rbl))*1000
let above_mv = -deficit_mv
let tns = time*1e9
meas tran rbl_deficit_mv find deficit_mv at=$&tedge
meas tran rbl_kick_mv find above_mv at=$&tkick
meas tran at_pre_ns find tns when v(pre_b)=$&vhalf fall=1
meas tran at_restored_ns find tns when v(rbl)=$&vrestored rise=1
let t_restore_ns = at_restored_ns - at_pre_ns
print t_restore_ns
meas tran at_rwl_ns find tns when v(rwl_select)=$&vhalf rise=1
let at_sense = at_rwl_ns*1e-9 + 1.5e-9
meas tran rbl_stored0_mv find above_mv at=$&at_sense
.endc
.end
