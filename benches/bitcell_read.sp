Read stack current, idle leakage and RBL load of the bitcell
* SUPPLY
Vdd vdd 0 {vdd}

* WORDLINES
Vrwl rwl_source 0 pulse(0 {vdd} 0.5n 200p 200p 10n 20n)
Rrwl rwl_source rwl 1k
Rrwl_idle rwl_idle 0 1k

* SELECTED CELL STORING 1
* RBL is held 100 mV below VDD, the middle of a 200 mV swing.
Vrbl_read rbl_read 0 {vdd-0.1}
Xread 0 rwl vdd vdd rbl_read vdd 0 eggbit_bitcell
.ic v(xread.q)={vdd} v(xread.qb)=0

* IDLE CELL STORING 1
* Own supply, with both write bitlines at VDD, so its whole leakage is seen.
Vdd_idle vdd_idle 0 {vdd}
Vrbl_idle rbl_idle 0 {vdd}
Xidle 0 rwl_idle vdd_idle vdd_idle rbl_idle vdd_idle 0 eggbit_bitcell
.ic v(xidle.q)={vdd} v(xidle.qb)=0

* RBL CAPACITANCE
* A 250 mV ramp in 2.5 ns below VDD, so 1 nA of charging current is 10 aF.
Vrbl_ramp rbl_ramp 0 pwl(0 {vdd-0.25} 1.5n {vdd-0.25} 4n {vdd})
Xramp 0 rwl_idle vdd vdd rbl_ramp vdd 0 eggbit_bitcell
.ic v(xramp.q)={vdd} v(xramp.qb)=0

* WORDLINE LOADS
* Both wordlines of a fourth cell storing 1 swing once from 0 to VDD. The charge
* they draw over VDD is the load that one cell puts on its row.
Vrwl_ramp rwl_ramp 0 pwl(0 0 1n 0 2n {vdd})
Vwwl_ramp wwl_ramp 0 pwl(0 0 1n 0 2n {vdd})
Xgate wwl_ramp rwl_ramp vdd vdd vdd vdd 0 eggbit_bitcell
.ic v(xgate.q)={vdd} v(xgate.qb)=0

.csparam vmax={vdd}

.control
tran 10p 4n
let read_ua = -i(vrbl_read)*1e6
let idle_na = -i(vrbl_idle)*1e9
let cell_na = -(i(vdd_idle)+i(vrbl_idle))*1e9
let ramp_ff = -i(vrbl_ramp)*1e7
let rwl_ff = -i(vrwl_ramp)*1e15/$&vmax
let wwl_ff = -i(vwwl_ramp)*1e15/$&vmax
meas tran i_read_ua avg read_ua from=3n to=4n
meas tran i_leak_na avg idle_na from=3n to=4n
meas tran i_cell_leak_na avg cell_na from=3n to=4n
meas tran c_rbl_cell_ff avg ramp_ff from=2.5n to=4n
meas tran c_rwl_cell_ff integ rwl_ff from=0.5n to=3n
meas tran c_wwl_cell_ff integ wwl_ff from=0.5n to=3n
.endc
.end
