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
