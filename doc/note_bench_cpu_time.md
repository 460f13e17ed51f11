# Bench CPU time of the whole-macro decks

The first timed runs of the whole-macro decks did not finish. At tt the macro deck had not ended after 40 minutes, the power deck after 20, and 400 ns of the access deck had taken more than 17 minutes of CPU. Three causes were found.

- Each deck set `.tran 100p ...` with no maximum step, so ngspice took the 100 ps print step as the maximum step as well: at least 50,000 points for the 5 us of the macro deck, even where nothing moves.
- ngspice drops the truncation-error tolerance from its default of 7 to 1 in any deck that holds XSPICE devices (its log says "Reducing trtol to 1 for xspice 'A' devices"). Our tester and its bridges are such devices, so every analog edge was resolved about seven times more finely than in a pure SPICE deck.
- Each ngspice run of the whole macro holds about 3 GB, since the kit's models are set up for each device. With eight runs at once on the 24 GiB machine, the kernel killed two of them.

We set `xtrtol=7` for every run in the configuration and gave each transient a maximum step of 1 ns, which leaves the step to the truncation-error control. We timed both on copies of the decks that signoff had written, run by ngspice alone. On the margin search deck (one-column slice, 2.2 us at ss, 1.35 V, 0 C) the CPU time went from more than 13 minutes with the old settings to 774 s with a 1 ns step alone and to 412 s with both. A 5 ns maximum step gave no further gain (469 s on a busier machine). The access deck at tt then took 442 s for 400 ns with 1331 time points, of which about 190 s is the first operating point of the whole macro. `make test` runs six benches at once.

The same runs showed a fault of the access deck. It counted clock edges from the probe but missed the write that is issued with it, so it timed Q against the edge one cycle early and printed about 42.7 ns; each Q edge is now looked for after its own clock edge (2.71 ns at tt, 0 C, `signoff sim signoff/eggbit.toml access --corner tt --at temp=0`). The faults of the margin bench have a note of their own.
