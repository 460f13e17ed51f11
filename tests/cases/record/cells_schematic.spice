* The cells of bench hold
* eggbit_bitcell
.subckt eggbit_bitcell WWL RWL WBL WBLB RBL VDD VSS
X0 RBL RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
.ends
