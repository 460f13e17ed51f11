* Margin bench, part two: one mismatch sample read at the code the search chose
.include header.spice
.include cells.spice
.include @ROOT@/spice/eggbit_control.sp
.include @ROOT@/spice/eggbit_decoder.sp
.include @ROOT@/spice/eggbit_column.sp
.include @ROOT@/benches/margin_slice.sp
.param pattern=0 rforce=1e12

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
Rclk clk_src clk 100

* PINS
* A counts up one row a cycle, changing at the falling edge; TRIM holds the code.
Va0 a0_s 0 pulse(0 {vdd} 40n 200p 200p 39.8n 80n)
Va1 a1_s 0 pulse(0 {vdd} 80n 200p 200p 79.8n 160n)
Va2 a2_s 0 pulse(0 {vdd} 160n 200p 200p 159.8n 320n)
Va3 a3_s 0 pulse(0 {vdd} 320n 200p 200p 319.8n 640n)
Ra0 a0_s a0 1k
Ra1 a1_s a1 1k
Ra2 a2_s a2 1k
Ra3 a3_s a3 1k
Vlow low 0 0
Vhigh high 0 {vdd}
Rd0 low d0 1k
Rwe low we 1k
Rce high ce 1k
@TRIM@

* OFFSET FORCING
* Drives the bitline through 20 kohm only while the offset is searched, so
* the comparator still sees the bitline's own capacitance at its input.
Vforce force 0 {vdd}
Rforce force xslice.xcolumn0.rbl {rforce}

* SLICE
Xslice clk ce we a0 a1 a2 a3 d0 trim0 trim1 trim2 trim3 q0 vdd 0 eggbit_slice
Cq0 q0 0 20f
@IC@
.options method=gear
@CONTROL@
.end
