# Comparator energy and offset with a private reference

The first cut's comparator (4/1 um input pair, 0.42/1 um tail, 3/0.15 um latch PMOS, 1.5/0.15 um latch NMOS, 2/0.15 um second-stage inputs) spent 605 fJ a decision at tt in the one-column sense testbench, three times the 200 fJ budget. The starved tail lets DIP and DIN fall slowly, and the second stage's switches, its latch and its PMOS tail conduct together for as long as they fall. The tail was starved to keep the kick on the shared VREF small (see the note on comparator kickback). With a private REFC the kick stays on two nodes of equal capacitance, so the tail can be stronger.

We resized on copies of the sense testbench run by ngspice outside signoff, with energy from tt and decision time and offset from ss_cold (offset sigma from 12 to 16 seeds, so each figure is good to about 20%). A split of the supply current at tt showed where the energy goes in the chosen sizes: 173 fJ recharging DIP and DIN (the input pair's channel charge is most of it), 138 fJ in the latch tail, 14 fJ in the local SAE inverter.

| input pair | tail | second stage | energy at tt | decision at 20 mV, ss_cold | offset sigma, ss_cold |
|---|---|---|---|---|---|
| 4/1 | 0.42/1 | first cut | 605 fJ | 1.24 ns | 3.5 mV |
| 4/1 | 2/0.15 | smaller latch | 177 fJ | 0.60 ns | 8.2 mV |
| 4/1 | 0.42/1 | smaller latch | not run | 1.16 ns | 4.9 mV |
| 4/1 | 0.84/1 | smaller latch, longer switches and NMOS latch | not run | 1.20 ns | 3.2 mV |
| 6/1 | 0.84/0.5 | smaller latch and latch tail | 244 fJ | 1.06 ns | 4.6 mV |
| 8/1 | 1/0.5 | smaller latch, 2/0.15 switches | 324 fJ | 0.88 ns | 3.8 mV |

A strong tail decides fast and cheaply, but the input pair then leaves weak inversion, the first stage's gain falls and the second stage's mismatch dominates the offset. We took the last row. `signoff sim signoff/eggbit.toml sense --corner ss_cold --samples 40` on it gave an offset sigma of 4.95 mV (-8.7 to +14.6 mV) and decisions of 0.86 to 1.00 ns at 20 mV, and `signoff sim signoff/eggbit.toml sense --corner tt` 325 fJ a decision. Both the 200 fJ budget and the 4 mV sigma stay open in the pending list; the read margin row carries the offset as measured in each sample.

## A smaller input pair, tried for the power row

The supply split of the power bench (see the note on supply power) put 111 uW of the macro's 320 uW in the 16 comparators with the SR latches' input devices, about 560 fJ a decision at tt, well above the 325 fJ of the one-column sense testbench. The drawn column's wiring on DIP, DIN, OUTP and OUTN, which the testbench does not carry, is the likely difference; it has not been split further.

A copy of the project with a 6/1 um input pair and the rest unchanged gave 285.7 fJ a decision at tt (`signoff sim signoff/eggbit.toml sense --corner tt`, against 325.1 fJ for the 8/1 pair in the same run on the current design), about 8 uW less for 16 columns. At ss_cold with 40 samples (`... sense --corner ss_cold --samples 40`) its offset sigma was 6.01 mV (-10.7 to +18.5 mV) and its decisions took 0.81 to 1.09 ns at 20 mV, over the 4 mV and 1 ns budgets. We kept the 8/1 pair, and the power row was met at the reference string instead (see the note on supply power).
