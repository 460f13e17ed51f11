* Model bench: the drawn column read with its precharge, column reference, comparator and latch
.include @HEADER@
.include @NETLIST@
@LEVELS@

* SUPPLY
Vdd vdd 0 {vdd}
Vlow low 0 0

* DRIVERS
* The last stage of each control and row line is the macro's own, and its
* input switches at the time measured on the control deck.
@DRIVE@
Xpre_buf pre_n pre_b vdd 0 eggbit_wl_driver
Xlift_drv lift_b lift vdd 0 eggbit_wl_driver
XdrvRWL5 rwlb5 rwl5 vdd 0 eggbit_wl_driver
XdrvRWL6 rwlb6 rwl6 vdd 0 eggbit_wl_driver
Xsae_inv1 sae_p sae_n vdd 0 eggbit_inv
Xsae_inv2 sae_p sae_n vdd 0 eggbit_inv
Xsae_buf1 sae_n sae vdd 0 eggbit_wl_driver
Xsae_buf2 sae_n sae vdd 0 eggbit_wl_driver
Xsae_buf3 sae_n sae vdd 0 eggbit_wl_driver
Xsae_buf4 sae_n sae vdd 0 eggbit_wl_driver

* REFERENCE
@REFERENCE@

* COLUMN
* Rows 5 and 6 are read; the other wordlines stay at VSS, where their idle
* drivers would hold them, and the write port is idle.
Xcolumn 0 0 0 0 0 rwl5 rwl6 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wbl wblb pre_b sae lift vref q vdd 0 eggbit_column
Xwrite low low wbl wblb vdd 0 eggbit_write_driver
Cq q 0 20f

* OTHER COLUMNS
* As in the margin bench's slice: one column reference and one comparator 15
* wide on the bus, the other precharge devices as one wide PMOS on PRE_B, and
* the other cells of the two rows as one wide read device on each RWL.
Xrefc_other pre_b lift vref refc_other vdd 0 eggbit_refc_x15
Cwire_refc_other refc_other 0 225f
Xsense_other refc_other vdd sae outp_other outn_other vdd 0 eggbit_sense_x15
XpreLoad vdd pre_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad5 0 rwl5 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad6 0 rwl6 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
Cwire_rwl5 rwl5 0 13f
Cwire_rwl6 rwl6 0 13f

* INITIAL STATE
@IC@

.options method=gear
.save v(sae) v(rwl5) v(rwl6) v(q) v(vref) v(xcolumn.rbl) v(xcolumn.refc) v(xcolumn.outp) v(xcolumn.outn)
@CONTROL@
.end
