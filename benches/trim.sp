Eggbit trim: search on the whole macro, then the reference against the bitline midpoint
.include ../spice/eggbit_control.sp
.include ../spice/eggbit_decoder.sp
.include ../spice/eggbit_column.sp
.include ../spice/eggbit_macro.sp
.include macro_pins.sp
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/eggbit_trim_tb.vvp"]

.options method=gear
* Only what the measures read is kept, so that a run holds about 3 GB
* however long it is; a .control deck otherwise stores every node at every step.
.save v(clk) v(probe) v(vdd) v(xmacro.sae) v(xmacro.xcolumn0.refc) v(xmacro.xcolumn0.rbl)
.control
* The maximum step of 4 ns leaves the step to the truncation-error control; on
* the macro deck it took 9% less transient time than 1 ns (first 300 ns at tt).
* The tester issues the last read (row 15 at the design-centre code) at 1800 ns
* and the macro senses it after the rising edge at 1820 ns.
tran 100p 1.9u 0 4n
meas tran t_period trig v(clk) val=0.5 rise=10 targ v(clk) val=0.5 rise=11
let f_clock_mhz = 1e-6 / t_period
print f_clock_mhz

* After the search the tester reads row 0 (zeros) and row 15 (ones) at the
* chosen code, then again at the design-centre code. The four SAE edges
* after the probe rises are those reads; column 0 is measured against its own
* REFC, the level its comparator sees.
let half = v(vdd)[0] / 2
meas tran t_probe when v(probe)=$&half rise=1
meas tran rbl_zero find v(xmacro.xcolumn0.rbl) when v(xmacro.sae)=$&half rise=1 td=$&t_probe
meas tran rbl_one find v(xmacro.xcolumn0.rbl) when v(xmacro.sae)=$&half rise=2 td=$&t_probe
meas tran refc_zero find v(xmacro.xcolumn0.refc) when v(xmacro.sae)=$&half rise=1 td=$&t_probe
meas tran refc_one find v(xmacro.xcolumn0.refc) when v(xmacro.sae)=$&half rise=2 td=$&t_probe
meas tran rbl_zero_centre find v(xmacro.xcolumn0.rbl) when v(xmacro.sae)=$&half rise=3 td=$&t_probe
meas tran rbl_one_centre find v(xmacro.xcolumn0.rbl) when v(xmacro.sae)=$&half rise=4 td=$&t_probe
meas tran refc_zero_centre find v(xmacro.xcolumn0.refc) when v(xmacro.sae)=$&half rise=3 td=$&t_probe
meas tran refc_one_centre find v(xmacro.xcolumn0.refc) when v(xmacro.sae)=$&half rise=4 td=$&t_probe

let swing_mv = 1000 * (rbl_zero - rbl_one)
let zero_lift_mv = 1000 * (rbl_zero - v(vdd)[0])
let ref_error_mv = 1000 * abs((refc_zero + refc_one) / 2 - (rbl_zero + rbl_one) / 2)
let untrimmed_error_mv = 1000 * abs((refc_zero_centre + refc_one_centre) / 2 - (rbl_zero_centre + rbl_one_centre) / 2)
print rbl_zero rbl_one refc_zero refc_one swing_mv zero_lift_mv ref_error_mv untrimmed_error_mv
.endc
.end
