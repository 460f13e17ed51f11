* Margin bench, part one: the trim search on the slice with mismatch switched off
.include @HEADER@
.param mc_mm_switch=0
.include @NETLIST@
@LEVELS@

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
Rclk clk_src clk 100

* TESTER AND TRIM SEARCH
Aclk [clk] [clk_d] to_logic
Atester [clk_d q0_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d zero_d]
+ [a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d
+ we_d ce_d trim0_d trim1_d trim2_d trim3_d probe_d] tester
.model tester d_cosim simulation="ivlng" sim_args=["@ROOT@/build/rtl/eggbit_slice_tb.vvp"]
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model to_pin dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
Vzero zero 0 0
Azero [zero] [zero_d] to_logic
Apins [a0_d a1_d a2_d a3_d d0_d we_d ce_d trim0_d trim1_d trim2_d trim3_d]
+ [a0_s a1_s a2_s a3_s d0_s we_s ce_s trim0_s trim1_s trim2_s trim3_s] to_pin
Ra0 a0_s a0 1k
Ra1 a1_s a1 1k
Ra2 a2_s a2 1k
Ra3 a3_s a3 1k
Rd0 d0_s d0 1k
Rwe we_s we 1k
Rce ce_s ce 1k
Rtrim0 trim0_s trim0 1k
Rtrim1 trim1_s trim1 1k
Rtrim2 trim2_s trim2 1k
Rtrim3 trim3_s trim3 1k

* SLICE
Xslice clk ce we a0 a1 a2 a3 d0 trim0 trim1 trim2 trim3 q0 vdd 0 eggbit_slice
Cq0 q0 0 20f
Aq [q0] [q0_d] to_logic
@IC@
.options method=gear
.save v(trim0) v(trim1) v(trim2) v(trim3)

* The tester prints the code at the 40th falling edge, 1600 ns in, and the
* pins carry it from the 39th on.
.control
tran 100p @STOP@ 0 4n
meas tran trim0_pin find v(trim0) at=@READ@
meas tran trim1_pin find v(trim1) at=@READ@
meas tran trim2_pin find v(trim2) at=@READ@
meas tran trim3_pin find v(trim3) at=@READ@
echo "pins $&trim0_pin $&trim1_pin $&trim2_pin $&trim3_pin"
.endc
.end
