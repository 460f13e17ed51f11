# CPU time of the benches

Times of this first cut on the 8-core, 24 GiB machine, one ngspice thread a run. "CPU" is user time from `/usr/bin/time`; "wall" is elapsed time while other runs shared the machine, as in CI. Each line names its run; `sim B C` stands for `signoff sim signoff/eggbit.toml B --corner C`.

| bench | corner | runs | time of one run | memory | run |
|---|---|---|---|---|---|
| macro | each of 5 | 1 | 1917 s CPU at tt (32.0 min wall), 1698 s at ss_cold (28.4 min), 1905 s at ff_hot (31.8 min), 1760 s at fs_cold (29.4 min), 1628 s at sf_hot (27.2 min), with up to five runs and one trim run at once; before the maximum step went from 1 to 4 ns and the deck kept every node, 4267 s at tt and 3828 s at ss_cold | 3.0 GB | `sim macro C`, each corner in its own folder (`--out`), on this design state |
| trim | each of 5, at 1.35 V | 1 | 696 s CPU at tt (11.7 min wall, with five macro runs at once); before the maximum step went from 1 to 4 ns, 1540 to 1813 s at the other corners | 3.0 GB | `sim trim tt`, on this design state |
| access | ss_cold, 0 and 85 C | 2 | about 20 min wall each; 650 s CPU at tt, 0 C | 3.0 to 3.4 GB | a `signoff run signoff/eggbit.toml -j 6` of an earlier design state with the same access deck, stopped before its end; `sim access tt --at temp=0` |
| power | tt | 1 | 1349 s CPU (22.5 min wall with four to six runs at once) | 3.0 GB | `sim power tt` |
| standby | ff_hot | 1 | 185 s CPU | 3.0 GB | `sim standby ff_hot` |
| hold | ss_cold and ff_hot, 1.35 V, 85 C | 80 | about 1 s CPU a sample (51 s for 40 samples) | 0.1 GB | `sim hold ff_hot --at vdd=1.35 --at temp=85` |
| margin | ss_cold at 0 and 85 C, tt at 1.2 V | 120 (40 at each) | 402 s CPU a sample at ss_cold, 0 C, its own trim search included (407 s wall with two other margin runs and about six other simulations at once); a second run of the same two decks on a busier machine took 232 s for the search and 201 s for the sample | 1.3 GB | `tclsh scripts/margin.tcl` under `/usr/bin/time` with the variables that signoff sets, on the header and cells of `sim margin ss_cold --at temp=0 --at vdd=1.35` with seed 3 |
| reference | tt | 1 | 65 s CPU | 0.35 GB | `sim reference tt` |
| sense | tt | 1 | 305 s CPU | small | `sim sense tt` |
| bitcell_read | ss_cold | 40 | 31 s CPU for 40 | 0.1 GB | `sim bitcell_read ss_cold --samples 40` |
| write_time | fs_cold | 1 | 4 s CPU | 0.1 GB | `sim write_time fs_cold` |
| precharge | sf_hot | 1 | 3 s CPU | 0.1 GB | `sim precharge sf_hot` |
| gates | tt | 1 | 10 s CPU | 0.1 GB | `sim gates tt` |

The last CI run of the earlier design state took 6126 s, over the 90 minutes the CI is allowed: its whole-macro decks came to some 550 CPU-minutes with six runs at once. Three changes bring them down. The macro deck kept every node at every step; it now keeps the clock alone. The macro and trim decks now take a maximum step of 4 ns in place of 1 ns, still leaving the step to the truncation-error control. On a copy of the tt macro deck cut to 300 ns, run three at once, keeping the clock alone took 8% less CPU (142.7 against 153.9 s) and the 4 ns step 9% less transient time (77.6 against 85.0 s; 669 against 848 time points); over the whole 5 us the macro deck went from 4267 to 1917 s at tt, as the quiet half-cycles after the search and the writes now take few points. The function row still gave 0 wrong bits in 48 reads at all five corners with the same search code 6, and the trim bench at tt gave 55.2 mV against 55.4 mV before. `make test` runs seven benches at once: seven copies of the macro deck held 20.9 GB together and left 3.2 GB free, and each took about 10% longer than one run alone (67 to 87 s of transient time against 72 s). A whole-macro run's memory is set by the kit's models: a deck of 500 lone nfet_01v8 devices held 408 MB, about 0.8 MB a device, and the whole macro 3.0 GB from its set-up on, whatever is saved. The time of a whole-macro run is otherwise set by its size (a run of the access deck at tt reported 20,470 circuit equations) and by its first operating point (about 56 s of the 141 s analysis of the 300 ns copy). The access and power decks keep their 1 ns step, as neither is on the CI's longest path. With these changes `.ci/run` on a clean clone of this design state took 2424 s in all, of which 2398 s was signoff's spec check with seven runs at once; its last line was SIGNOFF OPEN and its exit code 0. The margin bench now runs in the main configuration, one sample a run with its own search, and its 120 runs at about 400 s each add some 13 CPU-hours, which the CI's 90 minutes on 8 cores do not hold. doc/note_bench_cpu_time.md tells how the first decks were brought down from several hours.
