# RBL above VDD at the sense edge

The first precharge device (pfet_01v8, W 0.84, L 0.15) kicked RBL above VDD as PRE_B rose. In the precharge bench at tt, RBL was already 3 mV above VDD at 10% of the PRE_B edge and 20 mV above it 1 ns later (14 mV at sf, 1.35 V, 85 C). The channel charge and the gate overlap of the precharge device go onto the floating RBL as the device turns off.

We cut the device to the minimum width of 0.42 um. It still restores a fully discharged RBL to within 5 mV of VDD in 5.1 ns at worst (sf, 1.35 V, 0 C) against a 20 ns low phase. The kick is now 5.6 to 8.9 mV at 1.35 V and 10.9 to 13.6 mV at 1.95 V over all five processes at 0 and 85 C.

A second rise comes from the selected cell. As its RWL rises, the overlap of the upper read device lifts RBL by about 10 mV more, so a stored-0 RBL sits above VDD at the sense edge (rbl_stored0_mv in the precharge bench):

| corner | stored-0 RBL above VDD |
|---|---|
| ss, 1.35 V, 0 C | 16.6 mV |
| sf, 1.35 V, 85 C | 18.1 mV |
| fs, 1.35 V, 0 C | 18.4 mV |
| tt, 1.8 V, 27 C | 21.8 mV |
| ff, 1.95 V, 85 C | 25.1 mV |

Over every process at 1.35 V, 0 C and 85 C, it lies between 16.2 and 20.2 mV.

The reference reaches VDD at code 15 and no higher. A stored 0 therefore still reads correctly at code 15, the upper edge of the passing window can land on code 15, and the trim search raises EDGE there. The read stack order is fixed (RWL device on top, drain on RBL), so this is not removed in the cell. It has to be carried by the reference range or the trim search.
