# Access time and the SAE edge

Once the access bench simulated the drawn column's extraction, `make corners` (cell access at ss, 1.35 V, 0 C) measured 10.12 ns. That is over the specification's 10 ns. The wordline fix that ends the read wordlines before SAE had already added the tracking and SAE gates to the read path.

We copied that run's deck, saved the control nodes and stopped it after the read of a stored 0. Times are from the clock edge. The copy put Q 0.2 ns earlier than the full run, as its time steps differ.

| event | time |
|---|---|
| wordline enable (WLEN_B falls) | 1.16 ns |
| read wordline rises | 3.02 ns |
| tracking stage trips (TDB falls) | 4.30 ns |
| dummy wordline falls | 4.77 ns |
| SAE crosses half the supply | 6.69 ns |
| Q crosses half the supply | 9.91 ns |

SAE took 1.9 ns to follow the dummy wordline, and Q another 3.2 ns after SAE. The sense testbench, whose SAE driver has one comparator to drive, gave 1.49 ns from SAE to Q at ss_cold. In the macro one wordline driver drives the enables of 16 comparators plus the wire, about 0.2 pF, so SAE rises slowly and each comparator's tail turns on late.

We made the SAE buffer four wordline drivers wide, fed by two inverters. The bitlines are static before SAE, so this moves no level at the sense edge. `signoff sim signoff/eggbit.toml access --corner ss_cold --at temp=0,85 --at vdd=1.35` then gave 8.42 ns at 0 C and 7.66 ns at 85 C. The column bench and the refc bench drive SAE the same way.
