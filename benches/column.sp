Eggbit column read margin: the column alone, window edges and margin at the centred code
.include ../build/netlist/eggbit_inv.spice
.include ../build/netlist/eggbit_nand2.spice
.include ../build/netlist/eggbit_nor3.spice
.include ../build/netlist/eggbit_wl_driver.spice
.include ../build/netlist/eggbit_track_stage.spice
.include ../build/netlist/eggbit_write_driver.spice

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
Rclk clk_src clk 100

* PINS
* Cycles 1 to 16 write rows 0 to 15, 0 into row 0 and 1 into the others, so
* no cell starts from the operating point. From cycle 17 on, row 0 is read in
* odd cycles and row 1 in even ones, two reads a code. Data and selects go
* straight to the gates, with no register to hold them, so they change 10 ns
* after a falling edge, once the wordline of the cycle before has fallen.
* The selects are active low.
Vwe we_s 0 pwl(0 {vdd} 650n {vdd} 650.2n 0)
Vdata data_s 0 pwl(0 0 50n 0 50.2n {vdd})
Rwe we_s we 1k
Rdata data_s data 1k
Vwsel0 wsel0_s 0 pulse({vdd} 0 0 200p 200p 49.8n 2u)
Vwsel1 wsel1_s 0 pulse({vdd} 0 50n 200p 200p 39.8n 2u)
Vwsel2 wsel2_s 0 pulse({vdd} 0 90n 200p 200p 39.8n 2u)
Vwsel3 wsel3_s 0 pulse({vdd} 0 130n 200p 200p 39.8n 2u)
Vwsel4 wsel4_s 0 pulse({vdd} 0 170n 200p 200p 39.8n 2u)
Vwsel5 wsel5_s 0 pulse({vdd} 0 210n 200p 200p 39.8n 2u)
Vwsel6 wsel6_s 0 pulse({vdd} 0 250n 200p 200p 39.8n 2u)
Vwsel7 wsel7_s 0 pulse({vdd} 0 290n 200p 200p 39.8n 2u)
Vwsel8 wsel8_s 0 pulse({vdd} 0 330n 200p 200p 39.8n 2u)
Vwsel9 wsel9_s 0 pulse({vdd} 0 370n 200p 200p 39.8n 2u)
Vwsel10 wsel10_s 0 pulse({vdd} 0 410n 200p 200p 39.8n 2u)
Vwsel11 wsel11_s 0 pulse({vdd} 0 450n 200p 200p 39.8n 2u)
Vwsel12 wsel12_s 0 pulse({vdd} 0 490n 200p 200p 39.8n 2u)
Vwsel13 wsel13_s 0 pulse({vdd} 0 530n 200p 200p 39.8n 2u)
Vwsel14 wsel14_s 0 pulse({vdd} 0 570n 200p 200p 39.8n 2u)
Vwsel15 wsel15_s 0 pulse({vdd} 0 610n 200p 200p 39.8n 2u)
Rwsel0 wsel0_s wsel0_b 1k
Rwsel1 wsel1_s wsel1_b 1k
Rwsel2 wsel2_s wsel2_b 1k
Rwsel3 wsel3_s wsel3_b 1k
Rwsel4 wsel4_s wsel4_b 1k
Rwsel5 wsel5_s wsel5_b 1k
Rwsel6 wsel6_s wsel6_b 1k
Rwsel7 wsel7_s wsel7_b 1k
Rwsel8 wsel8_s wsel8_b 1k
Rwsel9 wsel9_s wsel9_b 1k
Rwsel10 wsel10_s wsel10_b 1k
Rwsel11 wsel11_s wsel11_b 1k
Rwsel12 wsel12_s wsel12_b 1k
Rwsel13 wsel13_s wsel13_b 1k
Rwsel14 wsel14_s wsel14_b 1k
Rwsel15 wsel15_s wsel15_b 1k
Vrow0 row0_s 0 pulse({vdd} 0 10n 200p 200p 39.8n 80n)
Vrow1 row1_s 0 pulse({vdd} 0 50n 200p 200p 39.8n 80n)
Rrow0 row0_s row0_b 1k
Rrow1 row1_s row1_b 1k

* REFERENCE
* A string tap through about the string's own resistance, stepped to code k
* at the falling edge before the first of its two reads
Vref vref_s 0 pwl(0 {vdd*0.8275}
+ 720n {vdd*0.8275} 720.2n {vdd*0.8390}
+ 800n {vdd*0.8390} 800.2n {vdd*0.8505}
+ 880n {vdd*0.8505} 880.2n {vdd*0.8620}
+ 960n {vdd*0.8620} 960.2n {vdd*0.8735}
+ 1040n {vdd*0.8735} 1040.2n {vdd*0.8850}
+ 1120n {vdd*0.8850} 1120.2n {vdd*0.8965}
+ 1200n {vdd*0.8965} 1200.2n {vdd*0.9080}
+ 1280n {vdd*0.9080} 1280.2n {vdd*0.9195}
+ 1360n {vdd*0.9195} 1360.2n {vdd*0.9310}
+ 1440n {vdd*0.9310} 1440.2n {vdd*0.9425}
+ 1520n {vdd*0.9425} 1520.2n {vdd*0.9540}
+ 1600n {vdd*0.9540} 1600.2n {vdd*0.9655}
+ 1680n {vdd*0.9655} 1680.2n {vdd*0.9770}
+ 1760n {vdd*0.9770} 1760.2n {vdd*0.9885}
+ 1840n {vdd*0.9885} 1840.2n {vdd*1.0000}
+ )
Rref vref_s vref 3k

* CONTROL
* The gates of the macro's control path from the clock to PRE_B, the
* wordline enables, the tracking SAE and the REFC lift
Xpre_inv clk pre_n vdd 0 eggbit_inv
Xpre_buf pre_n pre_b vdd 0 eggbit_wl_driver
Xwl_delay1 clk wld1 vdd 0 eggbit_inv
Xwl_delay2 wld1 wld2 vdd 0 eggbit_inv
Xwl_delay3 wld2 wld3 vdd 0 eggbit_inv
Xwl_delay4 wld3 wld4 vdd 0 eggbit_inv
Xwl_delay5 wld4 wld5 vdd 0 eggbit_inv
Xwl_delay6 wld5 wld6 vdd 0 eggbit_inv
Xwl_delay7 wld6 wld7 vdd 0 eggbit_inv
Xwl_delay8 wld7 wld8 vdd 0 eggbit_inv
Xwl_nand clk wld8 wlen_b vdd 0 eggbit_nand2
Xwl_inv wlen_b wlen vdd 0 eggbit_inv
Xwe_nand wlen we wen_n vdd 0 eggbit_nand2
Xwe_inv wen_n wdrv vdd 0 eggbit_wl_driver
Xwe_out wdrv wen_b vdd 0 eggbit_inv
Xre_nor wlen_b we 0 ren vdd 0 eggbit_nor3
Xre_inv ren ren_b vdd 0 eggbit_inv
Xdummy_sel 0 0 ren_b dummy_s vdd 0 eggbit_nor3
Xdummy_buf dummy_s tdb dummy_b vdd 0 eggbit_nand2
Xdummy_drv dummy_b dummy_rwl vdd 0 eggbit_wl_driver
Xtrack dummy_rwl pre_b track1 vdd 0 eggbit_track_stage
Xtd_drv track1 tdb vdd 0 eggbit_wl_driver
Xsae_nor tdb dummy_rwl 0 sae_p vdd 0 eggbit_nor3
* Four SAE drivers, as in the control
Xsae_inv1 sae_p sae_n vdd 0 eggbit_inv
Xsae_inv2 sae_p sae_n vdd 0 eggbit_inv
Xsae_buf1 sae_n sae vdd 0 eggbit_wl_driver
Xsae_buf2 sae_n sae vdd 0 eggbit_wl_driver
Xsae_buf3 sae_n sae vdd 0 eggbit_wl_driver
Xsae_buf4 sae_n sae vdd 0 eggbit_wl_driver
Xlift_sel 0 0 ren_b lift_s vdd 0 eggbit_nor3
Xlift_buf lift_s vdd lift_b vdd 0 eggbit_nand2
Xlift_drv lift_b lift vdd 0 eggbit_wl_driver

* READ WORDLINES
* Rows 0 and 1 are decoded from their selects; the other read wordlines are
* held low by their idle drivers.
Xsel_rwl0 row0_b 0 ren_b rwls0 vdd 0 eggbit_nor3
Xbuf_rwl0 rwls0 tdb rwlb0 vdd 0 eggbit_nand2
Xdrv_rwl0 rwlb0 rwl0 vdd 0 eggbit_wl_driver
Xsel_rwl1 row1_b 0 ren_b rwls1 vdd 0 eggbit_nor3
Xbuf_rwl1 rwls1 tdb rwlb1 vdd 0 eggbit_nand2
Xdrv_rwl1 rwlb1 rwl1 vdd 0 eggbit_wl_driver
Xidle_rwl2 vdd rwl2 vdd 0 eggbit_wl_driver
Xidle_rwl3 vdd rwl3 vdd 0 eggbit_wl_driver
Xidle_rwl4 vdd rwl4 vdd 0 eggbit_wl_driver
Xidle_rwl5 vdd rwl5 vdd 0 eggbit_wl_driver
Xidle_rwl6 vdd rwl6 vdd 0 eggbit_wl_driver
Xidle_rwl7 vdd rwl7 vdd 0 eggbit_wl_driver
Xidle_rwl8 vdd rwl8 vdd 0 eggbit_wl_driver
Xidle_rwl9 vdd rwl9 vdd 0 eggbit_wl_driver
Xidle_rwl10 vdd rwl10 vdd 0 eggbit_wl_driver
Xidle_rwl11 vdd rwl11 vdd 0 eggbit_wl_driver
Xidle_rwl12 vdd rwl12 vdd 0 eggbit_wl_driver
Xidle_rwl13 vdd rwl13 vdd 0 eggbit_wl_driver
Xidle_rwl14 vdd rwl14 vdd 0 eggbit_wl_driver
Xidle_rwl15 vdd rwl15 vdd 0 eggbit_wl_driver

* WRITE WORDLINES
Xsel_wwl0 wsel0_b 0 wen_b wwls0 vdd 0 eggbit_nor3
Xbuf_wwl0 wwls0 wwlb0 vdd 0 eggbit_inv
Xdrv_wwl0 wwlb0 wwl0 vdd 0 eggbit_wl_driver
Xsel_wwl1 wsel1_b 0 wen_b wwls1 vdd 0 eggbit_nor3
Xbuf_wwl1 wwls1 wwlb1 vdd 0 eggbit_inv
Xdrv_wwl1 wwlb1 wwl1 vdd 0 eggbit_wl_driver
Xsel_wwl2 wsel2_b 0 wen_b wwls2 vdd 0 eggbit_nor3
Xbuf_wwl2 wwls2 wwlb2 vdd 0 eggbit_inv
Xdrv_wwl2 wwlb2 wwl2 vdd 0 eggbit_wl_driver
Xsel_wwl3 wsel3_b 0 wen_b wwls3 vdd 0 eggbit_nor3
Xbuf_wwl3 wwls3 wwlb3 vdd 0 eggbit_inv
Xdrv_wwl3 wwlb3 wwl3 vdd 0 eggbit_wl_driver
Xsel_wwl4 wsel4_b 0 wen_b wwls4 vdd 0 eggbit_nor3
Xbuf_wwl4 wwls4 wwlb4 vdd 0 eggbit_inv
Xdrv_wwl4 wwlb4 wwl4 vdd 0 eggbit_wl_driver
Xsel_wwl5 wsel5_b 0 wen_b wwls5 vdd 0 eggbit_nor3
Xbuf_wwl5 wwls5 wwlb5 vdd 0 eggbit_inv
Xdrv_wwl5 wwlb5 wwl5 vdd 0 eggbit_wl_driver
Xsel_wwl6 wsel6_b 0 wen_b wwls6 vdd 0 eggbit_nor3
Xbuf_wwl6 wwls6 wwlb6 vdd 0 eggbit_inv
Xdrv_wwl6 wwlb6 wwl6 vdd 0 eggbit_wl_driver
Xsel_wwl7 wsel7_b 0 wen_b wwls7 vdd 0 eggbit_nor3
Xbuf_wwl7 wwls7 wwlb7 vdd 0 eggbit_inv
Xdrv_wwl7 wwlb7 wwl7 vdd 0 eggbit_wl_driver
Xsel_wwl8 wsel8_b 0 wen_b wwls8 vdd 0 eggbit_nor3
Xbuf_wwl8 wwls8 wwlb8 vdd 0 eggbit_inv
Xdrv_wwl8 wwlb8 wwl8 vdd 0 eggbit_wl_driver
Xsel_wwl9 wsel9_b 0 wen_b wwls9 vdd 0 eggbit_nor3
Xbuf_wwl9 wwls9 wwlb9 vdd 0 eggbit_inv
Xdrv_wwl9 wwlb9 wwl9 vdd 0 eggbit_wl_driver
Xsel_wwl10 wsel10_b 0 wen_b wwls10 vdd 0 eggbit_nor3
Xbuf_wwl10 wwls10 wwlb10 vdd 0 eggbit_inv
Xdrv_wwl10 wwlb10 wwl10 vdd 0 eggbit_wl_driver
Xsel_wwl11 wsel11_b 0 wen_b wwls11 vdd 0 eggbit_nor3
Xbuf_wwl11 wwls11 wwlb11 vdd 0 eggbit_inv
Xdrv_wwl11 wwlb11 wwl11 vdd 0 eggbit_wl_driver
Xsel_wwl12 wsel12_b 0 wen_b wwls12 vdd 0 eggbit_nor3
Xbuf_wwl12 wwls12 wwlb12 vdd 0 eggbit_inv
Xdrv_wwl12 wwlb12 wwl12 vdd 0 eggbit_wl_driver
Xsel_wwl13 wsel13_b 0 wen_b wwls13 vdd 0 eggbit_nor3
Xbuf_wwl13 wwls13 wwlb13 vdd 0 eggbit_inv
Xdrv_wwl13 wwlb13 wwl13 vdd 0 eggbit_wl_driver
Xsel_wwl14 wsel14_b 0 wen_b wwls14 vdd 0 eggbit_nor3
Xbuf_wwl14 wwls14 wwlb14 vdd 0 eggbit_inv
Xdrv_wwl14 wwlb14 wwl14 vdd 0 eggbit_wl_driver
Xsel_wwl15 wsel15_b 0 wen_b wwls15 vdd 0 eggbit_nor3
Xbuf_wwl15 wwls15 wwlb15 vdd 0 eggbit_inv
Xdrv_wwl15 wwlb15 wwl15 vdd 0 eggbit_wl_driver

* WRITE DRIVER
Xdriver data wdrv wbl wblb vdd 0 eggbit_write_driver

* COLUMN
Xcolumn rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wbl wblb pre_b sae lift vref q vdd 0 eggbit_column
Cq q 0 20f

* SAE LOAD
* The SAE gates of the other 15 comparators, each type as one wide device
* with its channel at the rail: per comparator 3.36 um of pFET at 0.15 um (two
* resets and the SAEB inverter), 0.84 um of nFET at 0.15 um and the 1 um tail
* at 0.5 um.
XsaeLoadP vdd sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=50.4 ad=14.6 as=14.6 pd=101.4 ps=101.4
XsaeLoadN 0 sae 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XsaeLoadTail 0 sae 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=15 ad=4.35 as=4.35 pd=30.6 ps=30.6

* TDB LOAD
* The other 14 read rows' last gates, each a NAND2 input
Xtdb_load2 vdd tdb tdb_out2 vdd 0 eggbit_nand2
Xtdb_load3 vdd tdb tdb_out3 vdd 0 eggbit_nand2
Xtdb_load4 vdd tdb tdb_out4 vdd 0 eggbit_nand2
Xtdb_load5 vdd tdb tdb_out5 vdd 0 eggbit_nand2
Xtdb_load6 vdd tdb tdb_out6 vdd 0 eggbit_nand2
Xtdb_load7 vdd tdb tdb_out7 vdd 0 eggbit_nand2
Xtdb_load8 vdd tdb tdb_out8 vdd 0 eggbit_nand2
Xtdb_load9 vdd tdb tdb_out9 vdd 0 eggbit_nand2
Xtdb_load10 vdd tdb tdb_out10 vdd 0 eggbit_nand2
Xtdb_load11 vdd tdb tdb_out11 vdd 0 eggbit_nand2
Xtdb_load12 vdd tdb tdb_out12 vdd 0 eggbit_nand2
Xtdb_load13 vdd tdb tdb_out13 vdd 0 eggbit_nand2
Xtdb_load14 vdd tdb tdb_out14 vdd 0 eggbit_nand2
Xtdb_load15 vdd tdb tdb_out15 vdd 0 eggbit_nand2

* ROW LOADS
* The other 15 cells of each row as one wide device, plus the wire estimate
XrwlLoad0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad1 0 rwl1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad2 0 rwl2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad3 0 rwl3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad4 0 rwl4 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad5 0 rwl5 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad6 0 rwl6 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad7 0 rwl7 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad8 0 rwl8 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad9 0 rwl9 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad10 0 rwl10 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad11 0 rwl11 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad12 0 rwl12 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad13 0 rwl13 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad14 0 rwl14 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XrwlLoad15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 L=2 W=6.3 ad=1.83 as=1.83 pd=13.2 ps=13.2
XwwlLoad0 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad1 0 wwl1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad2 0 wwl2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad3 0 wwl3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad4 0 wwl4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad5 0 wwl5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad6 0 wwl6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad7 0 wwl7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad8 0 wwl8 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad9 0 wwl9 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad10 0 wwl10 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad11 0 wwl11 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad12 0 wwl12 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad13 0 wwl13 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad14 0 wwl14 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
XwwlLoad15 0 wwl15 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 ad=3.65 as=3.65 pd=25.8 ps=25.8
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

.options method=gear
.save v(vdd) v(sae) v(q) v(xcolumn.rbl) v(xcolumn.refc)
.control
tran 100p 1919n 0 4n
let half = v(vdd)[0] / 2

* READS
* Code k reads row 0 in cycle 2k + 17 and row 1 in the next; cycle n has its
* rising edge at 20 + 40 (n - 1) ns, and Q is read 18 ns after it.
let level0 = vector(16)
let level1 = vector(16)
let read0 = vector(16)
let read1 = vector(16)
let latest = 0
let code = 0
while code lt 16
  let edge = 660n + 80n * code
  let sample = edge + 18n
  meas tran sense_zero when v(sae)=$&half rise=1 td=$&edge
  meas tran rbl_zero find v(xcolumn.rbl) when v(sae)=$&half rise=1 td=$&edge
  meas tran refc_zero find v(xcolumn.refc) when v(sae)=$&half rise=1 td=$&edge
  meas tran q_zero find v(q) at=$&sample
  let edge = edge + 40n
  let sample = sample + 40n
  meas tran sense_one when v(sae)=$&half rise=1 td=$&edge
  meas tran rbl_one find v(xcolumn.rbl) when v(sae)=$&half rise=1 td=$&edge
  meas tran refc_one find v(xcolumn.refc) when v(sae)=$&half rise=1 td=$&edge
  meas tran q_one find v(q) at=$&sample
  let level0[code] = rbl_zero - refc_zero
  let level1[code] = refc_one - rbl_one
  let read0[code] = q_zero lt half
  let read1[code] = q_one gt half
  if sense_zero - edge + 40n gt latest
    let latest = sense_zero - edge + 40n
  end
  if sense_one - edge gt latest
    let latest = sense_one - edge
  end
  let code = code + 1
end

* WINDOW
* A code passes when both rows read right. A sense edge missing from its
* cycle would let a measure find the next one, so a late edge voids the run.
let lowest = -1
let highest = -1
let code = 0
while code lt 16
  let passes = read0[code] * read1[code]
  if passes gt 0
    if lowest lt 0
      let lowest = code
    end
    let highest = code
  end
  let code = code + 1
end
if latest gt 15n
  echo "column: the last sense edge comes $&latest s after its clock edge"
else
  if lowest lt 0
    echo "column: no code reads both rows right"
  else
    let centre = floor((lowest + highest) / 2)
    let zero_margin_mv = 1000 * level0[centre]
    let one_margin_mv = 1000 * level1[centre]
    let margin_mv = zero_margin_mv
    if one_margin_mv lt zero_margin_mv
      let margin_mv = one_margin_mv
    end
    echo "window_lowest = $&lowest"
    echo "window_highest = $&highest"
    echo "centre_code = $&centre"
    echo "zero_margin_mv = $&zero_margin_mv"
    echo "one_margin_mv = $&one_margin_mv"
    echo "margin_mv = $&margin_mv"
  end
end
.endc
.end
