* One-column slice of the macro for the model bench's access run
.subckt eggbit_access_slice CLK CE WE A0 A1 A2 A3 D0 TRIM0 TRIM1 TRIM2 TRIM3 Q0 VDD VSS
Xcontrol CLK CE WE A0 A1 A2 A3 CE_L GCLK PRE_B RA0 RA0B RA1 RA1B RA2 RA2B RA3 RA3B REN_B TDB WEN_B WDRV SAE LIFT VDD VSS eggbit_control

* ROW DECODER
* The whole decoder, so every row is written and held as in the macro
Xdecoder RA0 RA0B RA1 RA1B RA2 RA2B RA3 RA3B REN_B TDB WEN_B
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VSS eggbit_decoder

* REFERENCE
Xreference TRIM0 TRIM1 TRIM2 TRIM3 CE_L VREF VDD VSS eggbit_reference

* COLUMN 0
Xreg_d0 D0 GCLK DQ0 DQB0 VDD VSS eggbit_dff
Xdriver0 DQ0 WDRV WBL0 WBLB0 VDD VSS eggbit_write_driver
Xcolumn0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL0 WBLB0 PRE_B SAE LIFT VREF Q0 VDD VSS eggbit_column

* OTHER COLUMNS
* Each load of the other 15 columns is one cell whose devices are 15 wide:
* column reference and REFC wiring on the bus, comparator on SAE, data
* register on GCLK and write driver on WDRV. Their data input is held low.
Xrefc_other PRE_B LIFT VREF REFC_OTHER VDD VSS eggbit_refc_x15
Cwire_refc_other REFC_OTHER VSS 225f
Xsense_other REFC_OTHER VDD SAE OUTP_OTHER OUTN_OTHER VDD VSS eggbit_sense_x15
Xreg_other VSS GCLK DQ_OTHER DQB_OTHER VDD VSS eggbit_dff_x15
Xdriver_other DQ_OTHER WDRV WBL_OTHER WBLB_OTHER VDD VSS eggbit_write_driver_x15

* CONTROL LOADS
* The other 15 precharge devices as one wide PMOS on PRE_B
XpreLoad VDD PRE_B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2

* WORDLINE LOADS
* The other 15 cells of each row as one wide read device on RWL and one wide
* access device on WWL, plus the wire estimate.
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
Cwire_wwl0 WWL0 VSS 13f
Cwire_wwl1 WWL1 VSS 13f
Cwire_wwl2 WWL2 VSS 13f
Cwire_wwl3 WWL3 VSS 13f
Cwire_wwl4 WWL4 VSS 13f
Cwire_wwl5 WWL5 VSS 13f
Cwire_wwl6 WWL6 VSS 13f
Cwire_wwl7 WWL7 VSS 13f
Cwire_wwl8 WWL8 VSS 13f
Cwire_wwl9 WWL9 VSS 13f
Cwire_wwl10 WWL10 VSS 13f
Cwire_wwl11 WWL11 VSS 13f
Cwire_wwl12 WWL12 VSS 13f
Cwire_wwl13 WWL13 VSS 13f
Cwire_wwl14 WWL14 VSS 13f
Cwire_wwl15 WWL15 VSS 13f
.ends
