Hold butterfly of one bitcell
* SUPPLY
Vdd vdd 0 {vdd}
.csparam vmax={vdd}

* CELL IN HOLD
Xcell wwl rwl vdd vdd vdd vdd 0 eggbit_bitcell
Rwwl wwl 0 1k
Rrwl rwl 0 1k

* LOOP BREAK
* Each transfer curve is taken from one inverter alone, without touching the
* cell: a source forces one storage node through its hierarchical name and the
* other node is read. The 1 Tohm side leaves the read node free, and the roles
* swap between the two sweeps. With one node forced the cell has a single
* state, so no .ic is needed.
Vforce_q force_q 0 0
Vforce_qb force_qb 0 0
Rforce_q force_q xcell.q 1m
Rforce_qb force_qb xcell.qb 1T

.control
set wr_singlescale
set wr_vecnames

* QB AGAINST Q
dc vforce_q 0 $&vmax 2m
wrdata butterfly.txt v(xcell.qb)

* Q AGAINST QB
alter rforce_q 1T
alter rforce_qb 1m
dc vforce_qb 0 $&vmax 2m
set appendwrite
wrdata butterfly.txt v(xcell.q)
.endc
.end
