* One-column slice of the macro for the margin bench
.subckt eggbit_slice CLK CE WE A0 A1 A2 A3 D0 TRIM0 TRIM1 TRIM2 TRIM3 Q0 VDD VSS
Xcontrol CLK CE WE A0 A1 A2 A3 CE_L GCLK PRE_B RA0 RA0B RA1 RA1B RA2 RA2B RA3 RA3B REN_B WEN_B WDRV SAE VDD VSS eggbit_control
Xdecoder RA0 RA0B RA1 RA1B RA2 RA2B RA3 RA3B REN_B WEN_B RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10
+ RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 VDD VSS eggbit_decoder
Xreference TRIM0 TRIM1 TRIM2 TRIM3 CE_L VREF VDD VSS eggbit_reference
Xreg_d0 D0 GCLK DQ0 DQB0 VDD VSS eggbit_dff
Xdriver0 DQ0 WDRV WBL0 WBLB0 VDD VSS eggbit_write_driver
Xcolumn0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL0 WBLB0 PRE_B SAE VREF Q0 VDD VSS eggbit_column

* VREF LOAD
* The first stages of the other 15 comparators, on precharged bitlines
Xload1 VREF VDD SAE LP1 LN1 VDD VSS eggbit_sense
Xload2 VREF VDD SAE LP2 LN2 VDD VSS eggbit_sense
Xload3 VREF VDD SAE LP3 LN3 VDD VSS eggbit_sense
Xload4 VREF VDD SAE LP4 LN4 VDD VSS eggbit_sense
Xload5 VREF VDD SAE LP5 LN5 VDD VSS eggbit_sense
Xload6 VREF VDD SAE LP6 LN6 VDD VSS eggbit_sense
Xload7 VREF VDD SAE LP7 LN7 VDD VSS eggbit_sense
Xload8 VREF VDD SAE LP8 LN8 VDD VSS eggbit_sense
Xload9 VREF VDD SAE LP9 LN9 VDD VSS eggbit_sense
Xload10 VREF VDD SAE LP10 LN10 VDD VSS eggbit_sense
Xload11 VREF VDD SAE LP11 LN11 VDD VSS eggbit_sense
Xload12 VREF VDD SAE LP12 LN12 VDD VSS eggbit_sense
Xload13 VREF VDD SAE LP13 LN13 VDD VSS eggbit_sense
Xload14 VREF VDD SAE LP14 LN14 VDD VSS eggbit_sense
Xload15 VREF VDD SAE LP15 LN15 VDD VSS eggbit_sense

* WORDLINE LOADS
* The other 15 cells of each row as one wide read device on RWL and one wide
* access device on WWL (no mismatch matters on a load), plus the wire estimate.
XrwlLoad0 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad1 VSS RWL1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad2 VSS RWL2 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad3 VSS RWL3 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad4 VSS RWL4 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad5 VSS RWL5 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad6 VSS RWL6 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad7 VSS RWL7 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad8 VSS RWL8 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad9 VSS RWL9 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad10 VSS RWL10 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad11 VSS RWL11 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad12 VSS RWL12 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad13 VSS RWL13 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad14 VSS RWL14 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad15 VSS RWL15 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XwwlLoad0 VSS WWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad1 VSS WWL1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad2 VSS WWL2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad3 VSS WWL3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad4 VSS WWL4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad5 VSS WWL5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad6 VSS WWL6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad7 VSS WWL7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad8 VSS WWL8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad9 VSS WWL9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad10 VSS WWL10 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad11 VSS WWL11 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad12 VSS WWL12 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad13 VSS WWL13 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad14 VSS WWL14 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad15 VSS WWL15 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
Cwire_rwl0 RWL0 VSS 13f
Cwire_rwl1 RWL1 VSS 13f
Cwire_rwl2 RWL2 VSS 13f
Cwire_rwl3 RWL3 VSS 13f
Cwire_rwl4 RWL4 VSS 13f
Cwire_rwl5 RWL5 VSS 13f
Cwire_rwl6 RWL6 VSS 13f
Cwire_rwl7 RWL7 VSS 13f
Cwire_rwl8 RWL8 VSS 13f
Cwire_rwl9 RWL9 VSS 13f
Cwire_rwl10 RWL10 VSS 13f
Cwire_rwl11 RWL11 VSS 13f
Cwire_rwl12 RWL12 VSS 13f
Cwire_rwl13 RWL13 VSS 13f
Cwire_rwl14 RWL14 VSS 13f
Cwire_rwl15 RWL15 VSS 13f
.ends
