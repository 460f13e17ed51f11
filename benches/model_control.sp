* Model bench: control and row decoder from the clock to the read wordline and SAE
.include @HEADER@
.include @NETLIST@
@LEVELS@

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
Rclk clk_src clk 100

* PINS
* Address and write enable change at falling edges; CE is held high.
@PINS@
Vhigh high 0 {vdd}
Rce high ce 1k
Vlow low 0 0

* CONTROL AND DECODER
Xcontrol clk ce we a0 a1 a2 a3 ce_l gclk pre_b ra0 ra0b ra1 ra1b ra2 ra2b ra3 ra3b ren_b tdb wen_b wdrv sae lift vdd 0 eggbit_control
Xdecoder ra0 ra0b ra1 ra1b ra2 ra2b ra3 ra3b ren_b tdb wen_b
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 eggbit_decoder

* COLUMN LOADS
* The 16 columns as the control sees them, each load one cell 16 wide: data
* registers on GCLK, write drivers on WDRV, precharge devices and column
* references on PRE_B and LIFT, comparators on SAE. REFC wiring is 15 fF a
* column, and the references sample a code-9 level behind the string's
* output resistance.
Xdata low gclk dq dqb vdd 0 eggbit_dff_x16
Xwrite dq wdrv wbl wblb vdd 0 eggbit_write_driver_x16
XpreLoad vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
Vvref vref_src 0 {vdd*(0.8275+0.0115*9)}
Rvref vref_src vref 3k
Xrefc pre_b lift vref refc vdd 0 eggbit_refc_x16
Cwire_refc refc 0 240f
Xsense refc vdd sae outp outn vdd 0 eggbit_sense_x16

* ROW LOADS
* The 16 cells of each row as one wide read device on RWL and one wide
* access device on WWL, plus the wire estimate.
XrwlLoad0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XrwlLoad1 0 rwl1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XrwlLoad2 0 rwl2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XrwlLoad3 0 rwl3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XrwlLoad4 0 rwl4 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XrwlLoad5 0 rwl5 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XrwlLoad6 0 rwl6 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XrwlLoad7 0 rwl7 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XrwlLoad8 0 rwl8 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XrwlLoad9 0 rwl9 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XrwlLoad10 0 rwl10 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XrwlLoad11 0 rwl11 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XrwlLoad12 0 rwl12 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XrwlLoad13 0 rwl13 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XrwlLoad14 0 rwl14 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XrwlLoad15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.72 ad=1.95 as=1.95 pd=14.02 ps=14.02
XwwlLoad0 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
XwwlLoad1 0 wwl1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
XwwlLoad2 0 wwl2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
XwwlLoad3 0 wwl3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
XwwlLoad4 0 wwl4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
XwwlLoad5 0 wwl5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
XwwlLoad6 0 wwl6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
XwwlLoad7 0 wwl7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
XwwlLoad8 0 wwl8 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
XwwlLoad9 0 wwl9 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
XwwlLoad10 0 wwl10 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
XwwlLoad11 0 wwl11 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
XwwlLoad12 0 wwl12 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
XwwlLoad13 0 wwl13 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
XwwlLoad14 0 wwl14 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
XwwlLoad15 0 wwl15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 ad=3.9 as=3.9 pd=27.46 ps=27.46
Cwire_rwl0 rwl0 0 13f
Cwire_rwl1 rwl1 0 13f
Cwire_rwl2 rwl2 0 13f
Cwire_rwl3 rwl3 0 13f
Cwire_rwl4 rwl4 0 13f
Cwire_rwl5 rwl5 0 13f
Cwire_rwl6 rwl6 0 13f
Cwire_rwl7 rwl7 0 13f
Cwire_rwl8 rwl8 0 13f
Cwire_rwl9 rwl9 0 13f
Cwire_rwl10 rwl10 0 13f
Cwire_rwl11 rwl11 0 13f
Cwire_rwl12 rwl12 0 13f
Cwire_rwl13 rwl13 0 13f
Cwire_rwl14 rwl14 0 13f
Cwire_rwl15 rwl15 0 13f
Cwire_wwl0 wwl0 0 13f
Cwire_wwl1 wwl1 0 13f
Cwire_wwl2 wwl2 0 13f
Cwire_wwl3 wwl3 0 13f
Cwire_wwl4 wwl4 0 13f
Cwire_wwl5 wwl5 0 13f
Cwire_wwl6 wwl6 0 13f
Cwire_wwl7 wwl7 0 13f
Cwire_wwl8 wwl8 0 13f
Cwire_wwl9 wwl9 0 13f
Cwire_wwl10 wwl10 0 13f
Cwire_wwl11 wwl11 0 13f
Cwire_wwl12 wwl12 0 13f
Cwire_wwl13 wwl13 0 13f
Cwire_wwl14 wwl14 0 13f
Cwire_wwl15 wwl15 0 13f

* INITIAL STATE
.ic v(xcontrol.xreg_a0.m1)=0 v(xcontrol.xreg_a0.s1)={vdd}
.ic v(xcontrol.xreg_a1.m1)=0 v(xcontrol.xreg_a1.s1)={vdd}
.ic v(xcontrol.xreg_a2.m1)=0 v(xcontrol.xreg_a2.s1)={vdd}
.ic v(xcontrol.xreg_a3.m1)=0 v(xcontrol.xreg_a3.s1)={vdd}
.ic v(xcontrol.xreg_we.m1)=0 v(xcontrol.xreg_we.s1)={vdd}
.ic v(xcontrol.xce_latch.l1)=0
.ic v(xdata.m1)=0 v(xdata.s1)={vdd}

.options method=gear
.save v(clk) v(sae) v(pre_b) v(lift) v(rwl5) v(rwl6) v(xdecoder.rwlb5) v(xdecoder.rwlb6)
.save v(xcontrol.pre_n) v(xcontrol.lift_b) v(xcontrol.sae_p)
@CONTROL@
.end
