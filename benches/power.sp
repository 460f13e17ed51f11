Eggbit supply power: alternating checkerboard writes and reads at 25 MHz
.include ../spice/eggbit_control.sp
.include ../spice/eggbit_decoder.sp
.include ../spice/eggbit_column.sp
.include ../spice/eggbit_macro.sp
.include macro_pins.sp
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/eggbit_power_tb.vvp"]

.options method=gear
* Only what the measures read is kept, so that a run holds about 3 GB
* however long it is; a .control deck otherwise stores every node at every step.
.save v(clk) v(probe) v(vdd) i(vdd)
.control
* The maximum step of 1 ns leaves the step to the truncation-error control.
tran 100p 1.6u 0 1n
meas tran t_period trig v(clk) val=0.5 rise=10 targ v(clk) val=0.5 rise=11
let f_clock_mhz = 1e-6 / t_period
print f_clock_mhz

* The probe rises one cycle ahead of the 32 alternating cycles, which start at
* the rising edge 20 ns after it. The first of them is left out, and the
* average is taken over the next 30 whole cycles.
meas tran t_probe when v(probe)=0.5 rise=1
let t_from = t_probe + 60n
let t_to = t_from + 30 * t_period
meas tran i_supply avg i(vdd) from=$&t_from to=$&t_to
let p_supply_mw = -1000 * i_supply * v(vdd)[0]
print p_supply_mw
.endc
.end
