Eggbit macro: trim search, checkerboard, standby and inverse pass at 25 MHz
.include ../spice/eggbit_control.sp
.include ../spice/eggbit_decoder.sp
.include ../spice/eggbit_column.sp
.include ../spice/eggbit_macro.sp
.include macro_pins.sp
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/eggbit_macro_tb.vvp"]

* CLOCK RATE
.meas tran t_period trig v(clk) val={vdd/2} rise=10 targ v(clk) val={vdd/2} rise=11
.meas tran f_clock_mhz param='1e-6/t_period'

.options method=gear
* The maximum step of 1 ns leaves the step to the truncation-error control.
.tran 100p 5u 0 1n
.end
