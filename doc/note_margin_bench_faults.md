# Three faults of the margin bench

The first margin samples at ss, 1.35 V, 0 C (`signoff sim signoff/sweeps/eggbit_margin.toml margin --corner ss_cold --at temp=0 --samples 2`) showed four faults of the bench itself, none of the circuit.

- The search deck held no measure and no print line, so ngspice in batch mode stopped with "no simulations run" and every sample failed. It now measures the clock period, which also shows that the transient ran.
- The sample deck kept the offset search's bounds as vectors of the plot in which they were made. Each `tran` opens a new plot, so the bounds and the averaged VREF could no longer be read after the first run ("RHS invalid"). The search now keeps its vectors in the const plot, names the two read passes' plots (tran1, tran2) when it averages VREF, and carries each run's Q and VREF across in control variables.
- The cells' `.ic` stored the complement of the state that the records named: under pattern 0, Q was set high in even rows, whose records said 0. All 32 reads then counted as wrong (read_errors = 32), although each Q followed its cell (RBL discharged and Q high wherever the cell's Q was high). For the offset search, row 0 then held a 1 and its read stack pulled the forced bitline about 100 mV down through the 20 kohm forcing resistor, so the search ran to the top of its window (offset_mv = 60.7). The `.ic` now stores 0 in even rows under pattern 0, as the records and the comment say.
- The offset search set both parameters in one command, `alterparam pattern=0 rforce=20k`, and ngspice applied only the first. The forcing resistor stayed at 1e12 ohm, RBL never left its precharged level, and Q read 0 at every forced level, so the search ran to the bottom of its window (offset_mv = -58.4). Each parameter now has its own `alterparam`; in a check run of the same deck outside signoff, a forced 1.15 V then put RBL at 1.152 V at the sense edge and Q at 1.
