Gate, flip-flop and latch delays of the decoder and control
* SUPPLY
Vdd vdd 0 {vdd}

* STIMULUS
* CLK at 25 MHz, D toggling every cycle, set up half a cycle ahead
Vclk clk_src 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
Rclk clk_src clk 500
Vd d_src 0 pulse(0 {vdd} 0 200p 200p 39.8n 80n)
Rd d_src d 500

* CHAIN
Xinv d y1 vdd 0 eggbit_inv
Xnand y1 vdd y2 vdd 0 eggbit_nand2
Xnor y2 0 0 y3 vdd 0 eggbit_nor3
Xload y3 y4 vdd 0 eggbit_inv
Cload y4 0 5f

* REGISTERS
Xdff d clk q qb vdd 0 eggbit_dff
Xlatch d clk l vdd 0 eggbit_latch
Xqload q q_b vdd 0 eggbit_inv
Xlload l l_b vdd 0 eggbit_inv
.ic v(xdff.m1)=0 v(xdff.s1)={vdd} v(xlatch.l1)=0

.control
tran 10p 180n
let half = v(vdd)[0] / 2
meas tran t_inv trig v(d) val=$&half rise=1 targ v(y1) val=$&half fall=1
meas tran t_nand trig v(y1) val=$&half fall=1 targ v(y2) val=$&half rise=1
meas tran t_nor trig v(y2) val=$&half rise=1 targ v(y3) val=$&half fall=1
meas tran t_clk_q_rise trig v(clk) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran t_clk_q_fall trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1
let t_inv_ps = 1e12 * t_inv
let t_nand_ps = 1e12 * t_nand
let t_nor_ps = 1e12 * t_nor
let t_clk_q_ps = 1e12 * (t_clk_q_rise + t_clk_q_fall + abs(t_clk_q_rise - t_clk_q_fall)) / 2
print t_inv_ps t_nand_ps t_nor_ps t_clk_q_ps

* captured data: 1 after the first and third rising edges, 0 after the second
meas tran q_first find v(q) at=35n
meas tran q_second find v(q) at=75n
meas tran q_third find v(q) at=115n
meas tran latch_held find v(l) at=30n
.endc
.end
