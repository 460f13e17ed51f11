* Model bench: read access of the one-column slice on the access bench's pattern
.include @HEADER@
.include @NETLIST@
@LEVELS@

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
Rclk clk_src clk 100

* PINS
* Address, data and write enable change at falling edges; CE is held high
* and TRIM holds the design-centre code 9.
@PINS@
Vhigh high 0 {vdd}
Vlow low 0 0
Rce high ce 1k
Rtrim0 high trim0 1k
Rtrim1 low trim1 1k
Rtrim2 low trim2 1k
Rtrim3 high trim3 1k

* SLICE
Xslice clk ce we a0 a1 a2 a3 d0 trim0 trim1 trim2 trim3 q0 vdd 0 eggbit_access_slice
Cq0 q0 0 20f

* INITIAL STATE
@IC@

.options method=gear
.save v(clk) v(q0) v(xslice.sae) v(xslice.rwl5) v(xslice.rwl6) v(xslice.xcolumn0.rbl) v(xslice.xcolumn0.refc)
@CONTROL@
.end
