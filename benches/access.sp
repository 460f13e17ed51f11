Eggbit read access: clock edge to Q, 0 to 1 and 1 to 0
.include ../spice/eggbit_control.sp
.include ../spice/eggbit_decoder.sp
.include ../spice/eggbit_column.sp
.include ../spice/eggbit_macro.sp
.include macro_pins.sp
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/eggbit_access_tb.vvp"]

.options method=gear
* Only what the measures read is kept, so that a run holds about 3 GB
* however long it is; a .control deck otherwise stores every node at every step.
.save v(clk) v(probe) v(vdd) v(q0)
.control
* The maximum step of 1 ns leaves the step to the truncation-error control.
tran 100p 400n 0 1n
meas tran t_period trig v(clk) val=0.5 rise=3 targ v(clk) val=0.5 rise=4
let f_clock_mhz = 1e-6 / t_period
print f_clock_mhz

* The probe rises as the write of row 6 is issued. The next rising edges are
* that write, then reads of rows 5, 6, 5 and 6. Bit 0 holds 0 in row 5 and 1 in
* row 6, so Q0 rises after the third edge and falls after the fourth; each Q
* edge is looked for only after its own clock edge.
let half = v(vdd)[0] / 2
meas tran t_probe when v(probe)=$&half rise=1
meas tran t_edge_rise when v(clk)=$&half rise=3 td=$&t_probe
meas tran t_edge_fall when v(clk)=$&half rise=4 td=$&t_probe
meas tran t_rise trig v(clk) val=$&half rise=3 td=$&t_probe targ v(q0) val=$&half rise=1 td=$&t_edge_rise
meas tran t_fall trig v(clk) val=$&half rise=4 td=$&t_probe targ v(q0) val=$&half fall=1 td=$&t_edge_fall
let t_access_ns = 1e9 * (t_rise + t_fall + abs(t_rise - t_fall)) / 2
let t_access_rise_ns = 1e9 * t_rise
let t_access_fall_ns = 1e9 * t_fall
print t_access_rise_ns t_access_fall_ns t_access_ns
.endc
.end
