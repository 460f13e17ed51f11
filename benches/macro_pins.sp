* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK
* 25 MHz, 50% duty, 200 ps edges, from a 100 ohm driver
Vclk clk_src 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
Rclk clk_src clk 100

* TESTER AND TRIM SEARCH
* The deck that includes this file gives the tester's model.
* The tester changes A, D, WE, CE and TRIM on the falling edge and samples Q
* there, as the trim search does.
Aclk [clk] [clk_d] to_logic
Atester [clk_d q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d q9_d q10_d q11_d q12_d q13_d q14_d q15_d]
+ [a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d
+ we_d ce_d trim0_d trim1_d trim2_d trim3_d probe_d] tester
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model to_pin dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* PIN DRIVERS
* Each logic output reaches its pin through 1 kohm with 200 ps edges.
Apins [a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d
+ we_d ce_d trim0_d trim1_d trim2_d trim3_d]
+ [a0_s a1_s a2_s a3_s d0_s d1_s d2_s d3_s d4_s d5_s d6_s d7_s d8_s d9_s d10_s d11_s d12_s d13_s d14_s d15_s
+ we_s ce_s trim0_s trim1_s trim2_s trim3_s] to_pin
Ra0 a0_s a0 1k
Ra1 a1_s a1 1k
Ra2 a2_s a2 1k
Ra3 a3_s a3 1k
Rd0 d0_s d0 1k
Rd1 d1_s d1 1k
Rd2 d2_s d2 1k
Rd3 d3_s d3 1k
Rd4 d4_s d4 1k
Rd5 d5_s d5 1k
Rd6 d6_s d6 1k
Rd7 d7_s d7 1k
Rd8 d8_s d8 1k
Rd9 d9_s d9 1k
Rd10 d10_s d10 1k
Rd11 d11_s d11 1k
Rd12 d12_s d12 1k
Rd13 d13_s d13 1k
Rd14 d14_s d14 1k
Rd15 d15_s d15 1k
Rwe we_s we 1k
Rce ce_s ce 1k
Rtrim0 trim0_s trim0 1k
Rtrim1 trim1_s trim1 1k
Rtrim2 trim2_s trim2 1k
Rtrim3 trim3_s trim3 1k

* MACRO
Xmacro clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ trim0 trim1 trim2 trim3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 eggbit_macro

* OUTPUT LOADS
* 20 fF on each Q, read by the tester through a threshold at VDD/2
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
Aq [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15]
+ [q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d q8_d q9_d q10_d q11_d q12_d q13_d q14_d q15_d] to_logic

* MEASUREMENT WINDOW
Aprobe [probe_d] [probe] to_pin
Rprobe probe 0 1meg

* INITIAL STATE
* Cells and latches start from .ic, so no operating point decides them.
.include macro_ic.sp
