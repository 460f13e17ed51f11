* One-column slice of the macro for the margin bench
.subckt eggbit_slice CLK CE WE A0 A1 A2 A3 D0 TRIM0 TRIM1 TRIM2 TRIM3 Q0 VDD VSS
Xcontrol CLK CE WE A0 A1 A2 A3 CE_L GCLK PRE_B RA0 RA0B RA1 RA1B RA2 RA2B RA3 RA3B REN_B TDB WEN_B WDRV SAE LIFT VDD VSS eggbit_control

* ROW DECODER
* The gates of spice/eggbit_decoder.sp, with write wordline drivers only on
* rows 0 and 15, the rows that the search and the sample write. The other
* write wordlines stay at VSS, where their idle drivers would hold them.
XpreL0 RA1B RA0B PLB0 VDD VSS eggbit_nand2
XpreL1 RA1B RA0 PLB1 VDD VSS eggbit_nand2
XpreL2 RA1 RA0B PLB2 VDD VSS eggbit_nand2
XpreL3 RA1 RA0 PLB3 VDD VSS eggbit_nand2
XpreH0 RA3B RA2B PHB0 VDD VSS eggbit_nand2
XpreH1 RA3B RA2 PHB1 VDD VSS eggbit_nand2
XpreH2 RA3 RA2B PHB2 VDD VSS eggbit_nand2
XpreH3 RA3 RA2 PHB3 VDD VSS eggbit_nand2

XselRWL0 PLB0 PHB0 REN_B RWLS0 VDD VSS eggbit_nor3
XbufRWL0 RWLS0 TDB RWLB0 VDD VSS eggbit_nand2
XdrvRWL0 RWLB0 RWL0 VDD VSS eggbit_wl_driver
XselRWL1 PLB1 PHB0 REN_B RWLS1 VDD VSS eggbit_nor3
XbufRWL1 RWLS1 TDB RWLB1 VDD VSS eggbit_nand2
XdrvRWL1 RWLB1 RWL1 VDD VSS eggbit_wl_driver
XselRWL2 PLB2 PHB0 REN_B RWLS2 VDD VSS eggbit_nor3
XbufRWL2 RWLS2 TDB RWLB2 VDD VSS eggbit_nand2
XdrvRWL2 RWLB2 RWL2 VDD VSS eggbit_wl_driver
XselRWL3 PLB3 PHB0 REN_B RWLS3 VDD VSS eggbit_nor3
XbufRWL3 RWLS3 TDB RWLB3 VDD VSS eggbit_nand2
XdrvRWL3 RWLB3 RWL3 VDD VSS eggbit_wl_driver
XselRWL4 PLB0 PHB1 REN_B RWLS4 VDD VSS eggbit_nor3
XbufRWL4 RWLS4 TDB RWLB4 VDD VSS eggbit_nand2
XdrvRWL4 RWLB4 RWL4 VDD VSS eggbit_wl_driver
XselRWL5 PLB1 PHB1 REN_B RWLS5 VDD VSS eggbit_nor3
XbufRWL5 RWLS5 TDB RWLB5 VDD VSS eggbit_nand2
XdrvRWL5 RWLB5 RWL5 VDD VSS eggbit_wl_driver
XselRWL6 PLB2 PHB1 REN_B RWLS6 VDD VSS eggbit_nor3
XbufRWL6 RWLS6 TDB RWLB6 VDD VSS eggbit_nand2
XdrvRWL6 RWLB6 RWL6 VDD VSS eggbit_wl_driver
XselRWL7 PLB3 PHB1 REN_B RWLS7 VDD VSS eggbit_nor3
XbufRWL7 RWLS7 TDB RWLB7 VDD VSS eggbit_nand2
XdrvRWL7 RWLB7 RWL7 VDD VSS eggbit_wl_driver
XselRWL8 PLB0 PHB2 REN_B RWLS8 VDD VSS eggbit_nor3
XbufRWL8 RWLS8 TDB RWLB8 VDD VSS eggbit_nand2
XdrvRWL8 RWLB8 RWL8 VDD VSS eggbit_wl_driver
XselRWL9 PLB1 PHB2 REN_B RWLS9 VDD VSS eggbit_nor3
XbufRWL9 RWLS9 TDB RWLB9 VDD VSS eggbit_nand2
XdrvRWL9 RWLB9 RWL9 VDD VSS eggbit_wl_driver
XselRWL10 PLB2 PHB2 REN_B RWLS10 VDD VSS eggbit_nor3
XbufRWL10 RWLS10 TDB RWLB10 VDD VSS eggbit_nand2
XdrvRWL10 RWLB10 RWL10 VDD VSS eggbit_wl_driver
XselRWL11 PLB3 PHB2 REN_B RWLS11 VDD VSS eggbit_nor3
XbufRWL11 RWLS11 TDB RWLB11 VDD VSS eggbit_nand2
XdrvRWL11 RWLB11 RWL11 VDD VSS eggbit_wl_driver
XselRWL12 PLB0 PHB3 REN_B RWLS12 VDD VSS eggbit_nor3
XbufRWL12 RWLS12 TDB RWLB12 VDD VSS eggbit_nand2
XdrvRWL12 RWLB12 RWL12 VDD VSS eggbit_wl_driver
XselRWL13 PLB1 PHB3 REN_B RWLS13 VDD VSS eggbit_nor3
XbufRWL13 RWLS13 TDB RWLB13 VDD VSS eggbit_nand2
XdrvRWL13 RWLB13 RWL13 VDD VSS eggbit_wl_driver
XselRWL14 PLB2 PHB3 REN_B RWLS14 VDD VSS eggbit_nor3
XbufRWL14 RWLS14 TDB RWLB14 VDD VSS eggbit_nand2
XdrvRWL14 RWLB14 RWL14 VDD VSS eggbit_wl_driver
XselRWL15 PLB3 PHB3 REN_B RWLS15 VDD VSS eggbit_nor3
XbufRWL15 RWLS15 TDB RWLB15 VDD VSS eggbit_nand2
XdrvRWL15 RWLB15 RWL15 VDD VSS eggbit_wl_driver

XselWWL0 PLB0 PHB0 WEN_B WWLS0 VDD VSS eggbit_nor3
XbufWWL0 WWLS0 WWLB0 VDD VSS eggbit_inv
XdrvWWL0 WWLB0 WWL0 VDD VSS eggbit_wl_driver
XselWWL15 PLB3 PHB3 WEN_B WWLS15 VDD VSS eggbit_nor3
XbufWWL15 WWLS15 WWLB15 VDD VSS eggbit_inv
XdrvWWL15 WWLB15 WWL15 VDD VSS eggbit_wl_driver

* REFERENCE
Xreference TRIM0 TRIM1 TRIM2 TRIM3 CE_L VREF VDD VSS eggbit_reference

* COLUMN 0
Xreg_d0 D0 GCLK DQ0 DQB0 VDD VSS eggbit_dff
Xdriver0 DQ0 WDRV WBL0 WBLB0 VDD VSS eggbit_write_driver
Xcolumn0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WWL15
+ WBL0 WBLB0 PRE_B SAE LIFT VREF Q0 VDD VSS eggbit_column

* VREF LOAD
* The other 15 columns as the bus sees them: a column reference and a
* comparator whose devices are each 15 wide (the margin script copies them
* from the leaf cells), which halved a sample's CPU time against 15 copies.
* Their REFC wiring is 15 fF a column (make column extracts 14.8 fF on REFC).
Xrefc_other PRE_B LIFT VREF REFC_OTHER VDD VSS eggbit_refc_x15
Cwire_refc_other REFC_OTHER VSS 225f
Xsense_other REFC_OTHER VDD SAE OUTP_OTHER OUTN_OTHER VDD VSS eggbit_sense_x15

* CONTROL LOADS
* The other 15 precharge devices as one wide PMOS on PRE_B
XpreLoad VDD PRE_B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2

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
Cwire_wwl15 WWL15 VSS 13f
.ends
