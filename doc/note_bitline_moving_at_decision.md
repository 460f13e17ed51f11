# Bitline still falling while the comparator decides

In the first cut the read wordline fell only once SAE had risen, through the read enable's NOR gate, the decoder's row gate and the driver. The first margin samples on the slice (ss, 1.35 V, 0 C) found a window from code 0 to 14 with EDGE raised, although code 0 lies about 90 mV below a stored-1 bitline at the sense edge. A stored-1 RBL was still falling at about 0.17 V/ns at SAE, and the comparator's first stage integrates for several hundred picoseconds after SAE, so the level it decides on lies well below the level at the sense edge. The window and the margin measured at the sense edge then disagree with the decisions.

We end the read wordlines before SAE. The tracking stage's output (TDB) now goes to the second stage of every read row (a NAND2 in place of the inverter), so a read wordline ends two gates after the stage trips, and SAE waits for the dummy wordline, which falls through the same gates, to have fallen. The lift line of the column references no longer follows the dummy wordline. It rises through the same gates as a read wordline and holds until the clock falls, so REFC keeps its lift through the decision while a stored-0 RBL loses its own wordline kick as the wordline falls. One lift stack in place of two then puts code 15 just above the stored-0 level.

The shorter path from the trip to the end of the wordline made the tracking closer but the swing too small, so six of the tracking stage's twelve read-stack copies now hold their storage gate at VSS. On a private deck built on the margin bench's slice (code 8, 1.35 V, rows 0 and 1 read) the swing at SAE came out at 182 mV at ss, 0 C, 160 mV at tt, 27 C and 130 mV at ff, 85 C, and code 15 lay 7 to 17 mV above the stored-0 level. The swing band of 170 to 190 mV is therefore met at ss but not at the faster corners, where the window narrows from below. The trim bench prints the swing and both levels at every corner.
