# Supply power over the limit

The first cut drew 0.290 mW at tt in the power bench. With the column references, the resized comparator, the wordlines that end before SAE and the drawn column's extraction, `signoff sim signoff/eggbit.toml power --corner tt` gave 0.336 mW, over the specification's 0.3 mW.

We split the supply of a copy of that run's deck with a 0 V source for each block and averaged over 10 alternating cycles in place of 30. The total came out at 0.335 mW.

| block | current | power |
|---|---|---|
| 16 columns (comparators, latches, Q drivers, REFC, precharge, bitlines) | 78.6 uA | 141.5 uW |
| reference string | 44.3 uA | 79.8 uW |
| control (clock gate, address registers, precharge, tracking, SAE, lift) | 34.6 uA | 62.2 uW |
| data registers and write drivers | 22.6 uA | 40.6 uW |
| decoder | 5.9 uA | 10.5 uW |

The Eggbit architecture (section Blocks and budgets, power at tt) gives 80 uW to the reference string, 40 uW to the comparators and latches, 15 uW to the Q drivers, 20 uW to the bitlines, REFCs, precharge, wordlines and decoder, 20 uW to the write bitlines and drivers, and 65 uW to the input registers and clock.

The columns and the write path are over their budgets. The checkerboard data alternates on every write, so WBL and WBLB of every column both swing fully once a write. The drawn column's extraction gives them 11.2 and 9.4 fF of wire, to which the 16 access devices' junctions and the driver add, so the write bitlines take roughly 20 uW and the data registers' clocking most of the rest. In the columns, the comparator spends 325 fJ a decision at tt against its 200 fJ budget (see the note on comparator energy), about 65 uW at one read every two cycles. The rest of the column's share is not split further yet.

The SAE buffer was made four drivers wide after this split (see the note on access time). The same power run then gave 0.322 mW. The supply was not split again, so which block gained is not known. The power row stays open with that figure. The fix we see first is a comparator within its energy budget.

## A finer split, and the fix

A second copy of the deck of that 0.322 mW run gave each block its own 0 V source, with the drawn column's devices sorted by the nets they touch, and averaged over 10 alternating cycles. The total came out at 0.320 mW.

| part | power |
|---|---|
| 16 comparators, with the SR latches' input devices | 111.2 uW |
| reference string, select and header | 79.8 uW |
| write drivers | 24.9 uW |
| SAE inverters and buffer | 18.3 uW |
| data registers | 16.6 uW |
| precharge buffer (PRE_B) | 12.8 uW |
| decoder | 10.4 uW |
| REFC lift driver | 8.5 uW |
| SR latches and Q drivers, the rest | 8.0 uW |
| tracking stage and dummy row | 6.4 uW |
| read and write enables | 6.0 uW |
| address and WE registers | 4.6 uW |
| clock gate and GCLK buffer | 4.2 uW |
| bitcells | 3.8 uW |
| wordline enable delay | 2.9 uW |
| RBL precharge devices | 1.9 uW |

Attempts, each on a copy of the project, with the power bench at tt unless the line says otherwise:

1. A 6/1 um comparator input pair: 8 uW less by the sense testbench, but an offset sigma of 6.01 mV and decisions up to 1.09 ns at ss_cold (see the note on comparator energy). Not taken.
2. Write drivers with 0.42 um cross-coupled PMOS in place of 0.84 um: a testbench of one driver flipping 21 fF bitlines every write at tt gave 119.5 fJ a flip against 135.4 fJ, about 3 uW for the macro. Not taken.
3. The reference string's units 4.0 um long in place of 2.85 um, with the larger tracking capacitor of the read-margin fix: 0.305 mW (`signoff sim signoff/eggbit.toml power --corner tt`). The same capacitor alone gave 0.323 mW.
4. The units 5.13 um long (1.8 times), the top unit 0.43 um shorter as before: the string draws 28.5 uA at tt in place of 44.2 uA (an operating point of the reference alone at code 9), and the power bench gave 0.294 mW, within the specification's 0.3 mW. We took this.

The string is ratiometric, so its taps stay where they were: the reference bench at ss_cold (`signoff sim signoff/eggbit_crossings.toml reference --corner ss_cold`) gave a step of 15.5 mV and a largest tap error of 0.32 mV, against 0.50 mV before. Its Thevenin resistance rises with it, though. The time constant at code 0 went from 7.6 ns to 10.8 ns at ss_cold, the wake-up from 100 to 117 ns, and how far one column's REFC moves at the sense edge with the other columns' data (`signoff sim signoff/eggbit.toml refc --corner ss_cold --at vdd=1.35`) from 2.6 mV to 7.4 mV, against the Eggbit architecture's 2 mV. The margin bench's slice holds the other 15 columns at one data state (their comparators see VDD where the bitline would be), so its samples carry only that case of the movement. The trim and macro benches run the whole macro with rows of zeros and of ones, so they do carry it. The power row is met with 2% to spare, short of the 10% we aimed for; the comparators' in-place energy is the next place to look.
