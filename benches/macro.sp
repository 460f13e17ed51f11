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
* Only the clock is kept, for the clock-rate measure; the tester's counts come
* from the co-simulation. Keeping every node cost 8% more time (300 ns at tt).
.save v(clk)
* The maximum step of 4 ns leaves the step to the truncation-error control; it
* took 9% less transient time than 1 ns over the first 300 ns at tt.
.tran 100p 4.4u 0 4n
.end
