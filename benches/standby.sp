Eggbit standby current: CE low, clock stopped low
.include ../spice/eggbit_control.sp
.include ../spice/eggbit_decoder.sp
.include ../spice/eggbit_column.sp
.include ../spice/eggbit_macro.sp

* SUPPLY
Vdd vdd 0 {vdd}

* PINS
* Every input is held low through 1 kohm; CLK stopped low, CE low.
Vlow low_src 0 0
Rclk low_src clk 1k
Rce low_src ce 1k
Rwe low_src we 1k
Ra0 low_src a0 1k
Ra1 low_src a1 1k
Ra2 low_src a2 1k
Ra3 low_src a3 1k
Rtrim0 low_src trim0 1k
Rtrim1 low_src trim1 1k
Rtrim2 low_src trim2 1k
Rtrim3 low_src trim3 1k
Rd0 low_src d0 1k
Rd1 low_src d1 1k
Rd2 low_src d2 1k
Rd3 low_src d3 1k
Rd4 low_src d4 1k
Rd5 low_src d5 1k
Rd6 low_src d6 1k
Rd7 low_src d7 1k
Rd8 low_src d8 1k
Rd9 low_src d9 1k
Rd10 low_src d10 1k
Rd11 low_src d11 1k
Rd12 low_src d12 1k
Rd13 low_src d13 1k
Rd14 low_src d14 1k
Rd15 low_src d15 1k

* MACRO
Xmacro clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ trim0 trim1 trim2 trim3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 eggbit_macro
Cq0 q0 0 20f
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f
Cq4 q4 0 20f
Cq5 q5 0 20f
Cq6 q6 0 20f
Cq7 q7 0 20f
Cq8 q8 0 20f
Cq9 q9 0 20f
Cq10 q10 0 20f
Cq11 q11 0 20f
Cq12 q12 0 20f
Cq13 q13 0 20f
Cq14 q14 0 20f
Cq15 q15 0 20f

* INITIAL STATE
.include macro_ic.sp

* The idle current is read from a transient, since an operating point can
* leave a cell or latch undecided.
.options method=gear
.tran 1n 400n
.meas tran i_supply avg i(vdd) from=200n to=400n
.meas tran i_leak_ua param='-1e6*i_supply'
.end
