# Read margin: two samples short, then a larger swing

The read_margin row of the CI run on commit aff5aa1 took 40 samples at ss, 1.35 V, at each of 0 and 85 C, on the slice with the drawn column extracted. 78 samples kept at least 41.6 mV, and no read was wrong. Two samples at 85 C fell short of the specification's 40 mV, at 37.62 mV (sample 39) and 39.57 mV (sample 18).

| condition | code | margins | offset sigma in the bench |
|---|---|---|---|
| ss, 1.35 V, 0 C | 8 | 49.2 to 84.4 mV | 10.3 mV |
| ss, 1.35 V, 85 C | 9 | 37.6 to 66.5 mV | 8.2 mV |

The stored-1 read set the margin in every low sample. Two things ate into it:

- The offset that the bench finds by forcing RBL holds more than the comparator. The sense testbench gives the comparator alone a sigma of 4.95 mV at ss_cold, while the margin bench, whose offset also holds the column reference's switch, lift device and capacitor, gave 8 to 10 mV. The read margin budget of the Eggbit architecture assumes 4 mV.
- The swing at the sense edge was 168 mV at ss_cold in the trim bench, at the bottom of the 170 to 190 mV band, and only 147 mV at ss, 1.35 V, 85 C (a copy of the trim bench's deck run at 85 C). At 85 C the window ran from code 6 to 14 on the whole macro, and the chosen code sat close to the stored-1 level.

## Fix: a larger swing

The swing is set by the tracking stage: the dummy bitline node X, loaded like a bitline in a fixed ratio, trips the stage that ends the read wordlines and fires SAE. A larger capacitor on X holds the wordlines on longer, so every bitline falls further by the same ratio at every corner. The stored-0 level does not move, so the window's lower edge moves down and the chosen code keeps its distance from the stored-0 level while the stored-1 level moves away from it.

Attempts, each on a copy of the project or of a bench's deck:

1. MIM plate 2 x 1 um in place of 1 x 1 um, in copies of the trim bench's deck at ss, 1.35 V: swing 175.3 mV at 0 C (from 168.5) and 152.9 mV at 85 C (from 146.8). Too little.
2. 2 x 2 um, same decks: 209.9 mV at 0 C, code 8 with the window 3 to 13, above the band.
3. 2 x 1.5 um: 190.1 mV at 0 C and 167.9 mV at 85 C, code 9 at both. The margin bench at 85 C (`signoff sim signoff/eggbit.toml margin --corner ss_cold --at temp=85 --at vdd=1.35 --samples 40`) gave 53.51 to 76.18 mV, no read wrong, offset sigma 7.74 mV.
4. 2 x 1.45 um, to stay inside the band at ss_cold: the margin bench at 0 C gave 58.02 to 91.13 mV with code 7.

We took 2 x 1.45 um. The power fix that followed made the reference string 1.8 times as resistive (see the note on supply power), so the figures of record are those of the CI run named in the README, on that state.

The larger swing costs little: the bitlines that fall do so by about 20 mV more, and SAE fires later by the same stretch of the tracking discharge, which the access row absorbs. The offset in the margin bench is still about twice the comparator's own, and the column reference's share of it is not split out yet.
