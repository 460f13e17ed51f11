* Margin bench, part two: one mismatch sample read at the code the search chose
.include @HEADER@
.include @NETLIST@
@LEVELS@

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
Rclk clk_src clk 100

* PINS
* Address, data and write enable change at falling edges; TRIM holds the code.
@PINS@
Vhigh high 0 {vdd}
Rce high ce 1k
@TRIM@

* OFFSET FORCING
* Sets the bitline while the offset is searched; the control section opens
* the resistor before each sense edge and for the whole read sequence.
Vforce force 0 {vdd}
Rforce force xslice.xcolumn0.rbl 2k

* SLICE
Xslice clk ce we a0 a1 a2 a3 d0 trim0 trim1 trim2 trim3 q0 vdd 0 eggbit_slice
Cq0 q0 0 20f
@IC@
.options method=gear
.save v(q0) v(xslice.sae) v(xslice.vref) v(xslice.xcolumn0.rbl) v(xslice.xcolumn0.refc)
@CONTROL@
.end
