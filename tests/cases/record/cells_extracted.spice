* The cells of bench trim
* eggbit_column, extracted by Magic
.subckt eggbit_column RWL0 RBL VDD VSS
X0 RBL RWL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
.ends eggbit_column
