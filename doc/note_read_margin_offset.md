# Read margin two samples short

The read_margin row of the CI run on commit aff5aa1 took 40 samples at ss, 1.35 V, at each of 0 and 85 C, on the slice with the drawn column extracted. 78 samples kept at least 41.6 mV, and no read was wrong. Two samples at 85 C fell short of the specification's 40 mV, at 37.62 mV (sample 39) and 39.57 mV (sample 18).

| condition | code | margins | offset sigma in the bench |
|---|---|---|---|
| ss, 1.35 V, 0 C | 8 | 49.2 to 84.4 mV | 10.3 mV |
| ss, 1.35 V, 85 C | 9 | 37.6 to 66.5 mV | 8.2 mV |

The stored-1 read sets the margin in every low sample. Two things eat into it:

- The offset that the bench finds by forcing RBL holds more than the comparator. The sense testbench gives the comparator alone a sigma of 4.95 mV at ss_cold, while the margin bench, whose offset also holds the column reference's switch, lift device and capacitor, gives 8 to 10 mV. The read margin budget of the Eggbit architecture assumes 4 mV.
- The swing at the sense edge is 168 mV at ss_cold in the trim bench, at the bottom of the 170 to 190 mV band, and REFC follows its own RBL by 11 to 14% of the stored-1 fall through the comparator's floating tail (see the note Block benches at the crossings).

We have not changed the circuit for this yet. The first fix to try is a PMOS that holds the comparator's first-stage tail at VDD while SAE is low. We expect it to remove the tail path from RBL to REFC, but it has not been simulated. A larger mismatch budget for the column reference, or a longer REFC lift device, comes next. The row stays open in the pending list with its worst figure.
