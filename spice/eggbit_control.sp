* Control: clock gate, input registers, precharge, wordline enables, tracking SAE
.subckt eggbit_control CLK CE WE A0 A1 A2 A3 CE_L GCLK PRE_B RA0 RA0B RA1 RA1B RA2 RA2B RA3 RA3B
+ REN_B TDB WEN_B WDRV SAE LIFT VDD VSS

* CLOCK GATE
* CE is latched while CLK is low, so GCLK never carries a partial pulse.
Xce_latch CE CLK CE_L VDD VSS eggbit_latch
Xgclk_nand CLK CE_L GCLK_B VDD VSS eggbit_nand2
Xgclk_buf GCLK_B GCLK VDD VSS eggbit_wl_driver

* INPUT REGISTERS
Xreg_a0 A0 GCLK RA0 RA0B VDD VSS eggbit_dff
Xreg_a1 A1 GCLK RA1 RA1B VDD VSS eggbit_dff
Xreg_a2 A2 GCLK RA2 RA2B VDD VSS eggbit_dff
Xreg_a3 A3 GCLK RA3 RA3B VDD VSS eggbit_dff
Xreg_we WE GCLK WE_Q WE_QB VDD VSS eggbit_dff

* PRECHARGE
Xpre_inv GCLK PRE_N VDD VSS eggbit_inv
Xpre_buf PRE_N PRE_B VDD VSS eggbit_wl_driver

* WORDLINE ENABLE
* Eight loaded inverters hold the enable back until the registered address has
* passed the predecoder; they are the same gates, so the margin tracks corners.
Xwl_delay1 GCLK WLD1 VDD VSS eggbit_inv
Xwl_delay2 WLD1 WLD2 VDD VSS eggbit_inv
Xwl_delay3 WLD2 WLD3 VDD VSS eggbit_inv
Xwl_delay4 WLD3 WLD4 VDD VSS eggbit_inv
Xwl_delay5 WLD4 WLD5 VDD VSS eggbit_inv
Xwl_delay6 WLD5 WLD6 VDD VSS eggbit_inv
Xwl_delay7 WLD6 WLD7 VDD VSS eggbit_inv
Xwl_delay8 WLD7 WLD8 VDD VSS eggbit_inv
Xwl_nand GCLK WLD8 WLEN_B VDD VSS eggbit_nand2
Xwl_inv WLEN_B WLEN VDD VSS eggbit_inv

* WRITE ENABLE
* WWL and the write drivers both end from WLEN, at the falling edge of GCLK.
Xwe_nand WLEN WE_Q WEN_N VDD VSS eggbit_nand2
Xwe_inv WEN_N WDRV VDD VSS eggbit_wl_driver
Xwe_out WDRV WEN_B VDD VSS eggbit_inv

* READ ENABLE
Xre_nor WLEN_B WE_Q VSS REN VDD VSS eggbit_nor3
Xre_inv REN REN_B VDD VSS eggbit_inv

* TRACKING
* A dummy row, gated and loaded like a read wordline, starts a stage that
* discharges through copies of the read stack into a bitline-like load. When
* it trips, TDB ends every read wordline through the rows' last two stages,
* so the bitlines are static before SAE.
Xdummy_sel VSS VSS REN_B DUMMY_S VDD VSS eggbit_nor3
Xdummy_buf DUMMY_S TDB DUMMY_B VDD VSS eggbit_nand2
Xdummy_drv DUMMY_B DUMMY_RWL VDD VSS eggbit_wl_driver
Xtrack1 DUMMY_RWL PRE_B TRACK1 VDD VSS eggbit_track_stage
Xtd_drv TRACK1 TDB VDD VSS eggbit_wl_driver

* SENSE ENABLE
* SAE waits for the dummy wordline, which falls through the same gates as the
* read wordlines, to have fallen. SAE carries about 0.2 pF of comparator gates
* and wire, so its buffer is four drivers wide: one alone gave a 1.4 ns edge
* at ss, 1.35 V, 0 C, which slowed every decision and put access at 10.1 ns.
Xsae_nor TDB DUMMY_RWL VSS SAE_P VDD VSS eggbit_nor3
Xsae_inv1 SAE_P SAE_N VDD VSS eggbit_inv
Xsae_inv2 SAE_P SAE_N VDD VSS eggbit_inv
Xsae_buf1 SAE_N SAE VDD VSS eggbit_wl_driver
Xsae_buf2 SAE_N SAE VDD VSS eggbit_wl_driver
Xsae_buf3 SAE_N SAE VDD VSS eggbit_wl_driver
Xsae_buf4 SAE_N SAE VDD VSS eggbit_wl_driver

* REFC LIFT
* The lift line rises with the read wordlines through the same gates and holds
* until the clock falls, so each REFC keeps its lift through the decision
* while the bitlines lose theirs as the read wordline falls.
Xlift_sel VSS VSS REN_B LIFT_S VDD VSS eggbit_nor3
Xlift_buf LIFT_S VDD LIFT_B VDD VSS eggbit_nand2
Xlift_drv LIFT_B LIFT VDD VSS eggbit_wl_driver
.ends
