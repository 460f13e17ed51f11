Write time of the write driver into one bitcell
* SUPPLY
Vdd vdd 0 {vdd}

* TIMING
* The first write puts 1 over 0 and the second 0 over 1. D changes 1 ns before
* the second write, while WWL and WDRV are low, as the registered data does
* after a rising clock edge.
.param edge=300p first=1n second=12n width=8n
Vd d_source 0 pwl(0 {vdd} {second-1n} {vdd} {second-1n+edge} 0)
Rd d_source d 1k
Vwrite write_source 0 pulse(0 {vdd} {first} {edge} {edge} {width} {second-first})
Rwdrv write_source wdrv 500
Rwwl write_source wwl 500

* WORDLINE LOAD
* Access gates of the 15 other cells in the row and the row wire, estimated.
Cwwl wwl 0 30f

* DRIVER
Xdriver d wdrv wbl wblb vdd 0 eggbit_write_driver

* BITLINES
* Wire estimated at 25 fF a side, as for RBL. The bitlines start from the
* previous write of 0.
Cwbl wbl 0 25f
Cwblb wblb 0 25f
.ic v(wbl)=0 v(wblb)={vdd}

* TARGET CELL
Xtarget wwl 0 wbl wblb vdd vdd 0 eggbit_bitcell
.ic v(xtarget.q)=0 v(xtarget.qb)={vdd}

* OTHER CELLS OF THE COLUMN
Rwwl_idle wwl_idle 0 1k
Xcell1 wwl_idle 0 wbl wblb vdd vdd 0 eggbit_bitcell
Xcell2 wwl_idle 0 wbl wblb vdd vdd 0 eggbit_bitcell
Xcell3 wwl_idle 0 wbl wblb vdd vdd 0 eggbit_bitcell
Xcell4 wwl_idle 0 wbl wblb vdd vdd 0 eggbit_bitcell
Xcell5 wwl_idle 0 wbl wblb vdd vdd 0 eggbit_bitcell
Xcell6 wwl_idle 0 wbl wblb vdd vdd 0 eggbit_bitcell
Xcell7 wwl_idle 0 wbl wblb vdd vdd 0 eggbit_bitcell
Xcell8 wwl_idle 0 wbl wblb vdd vdd 0 eggbit_bitcell
Xcell9 wwl_idle 0 wbl wblb vdd vdd 0 eggbit_bitcell
Xcell10 wwl_idle 0 wbl wblb vdd vdd 0 eggbit_bitcell
Xcell11 wwl_idle 0 wbl wblb vdd vdd 0 eggbit_bitcell
Xcell12 wwl_idle 0 wbl wblb vdd vdd 0 eggbit_bitcell
Xcell13 wwl_idle 0 wbl wblb vdd vdd 0 eggbit_bitcell
Xcell14 wwl_idle 0 wbl wblb vdd vdd 0 eggbit_bitcell
Xcell15 wwl_idle 0 wbl wblb vdd vdd 0 eggbit_bitcell
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0

.csparam vhalf={vdd/2} tstop={second+4n}

.control
tran 10p $&tstop
let tns = time*1e9
meas tran at_wwl1_ns find tns when v(wwl)=$&vhalf rise=1
meas tran at_q1_ns find tns when v(xtarget.q)=$&vhalf rise=1
meas tran at_wwl0_ns find tns when v(wwl)=$&vhalf rise=2
meas tran at_q0_ns find tns when v(xtarget.q)=$&vhalf fall=1
let t_write1_ns = at_q1_ns - at_wwl1_ns
let t_write0_ns = at_q0_ns - at_wwl0_ns
let both = vector(2)
let both[0] = t_write1_ns
let both[1] = t_write0_ns
let t_write_ns = vecmax(both)
print t_write1_ns
print t_write0_ns
print t_write_ns
.endc
.end
