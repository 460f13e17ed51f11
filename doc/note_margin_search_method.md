# Margin search on the trapezoidal rule

To bring CI under 80 minutes we ran the margin bench's search deck (benches/margin_search.sp) with the trapezoidal rule in place of gear. The search only has to tell which codes pass, and on an idle machine the deck took 65 s of CPU against 105 s with gear, which is about 40 s of each of the 120 samples in CI. The sample's own deck stayed on gear, because a copy of one sample's deck on the trapezoidal rule moved its margin from 84.6 to 91.6 mV and its offset from 13.3 to 17.9 mV.

## What went wrong

The search's window moved with the integration method. On the trapezoidal rule the slice's lower edge fell one code lower at both ss_cold conditions: at 0 C the window ran from code 0 (EDGE set) in place of 1, with the same code 7, and at 85 C it ran from 3 in place of 4, so the search chose code 8 in place of 9. The CI run on commit eceda4c then failed. Sample 10 at ss_cold, 85 C, read at code 8, stopped in its offset search with a read of 1 at 23.66 mV below REFC above a read of 0 at 38.36 mV below it, and signoff gave read_margin no value. The other 39 samples at 85 C gave 46.62 to 74.51 mV, against 59.34 to 76.52 mV at code 9 in the CI run on commit 8dff989.

## Fix

The search deck is back on gear, exactly as in commit 8dff989, whose 80 samples all passed. The margin bench again runs on one integration method, so the code it chooses and the reads it measures come from the same numerics. The CPU time it saved is lost, and the CI time stays on the pending list.

Two things are left open. The offset search assumes that the comparator's decision is monotonic in the forced bitline, and at code 8 one sample broke that by about 15 mV, which the bench reports as an error rather than a figure. The slice's lower edge also lies within an integration step of a code boundary, which is part of why its search differs from the whole macro's (the pending item on the margin search's code).
