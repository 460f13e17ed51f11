# CPU time of the benches

Times of this first cut on the 8-core, 24 GiB machine, one ngspice thread a run. "CPU" is user time from `/usr/bin/time`; "wall" is elapsed time while other runs shared the machine, as in CI. Each line names its run; `sim B C` stands for `signoff sim signoff/eggbit.toml B --corner C`.

| bench | corner | runs | time of one run | memory | run |
|---|---|---|---|---|---|
| macro | each of 5 | 1 | 4267 s CPU at tt (71 min wall), 3828 s CPU at ss_cold (64 min wall), 3780 s at fs_cold (63 min wall), 3527 s at sf_hot (59 min wall), with four to six runs at once; in a `signoff run` that started more whole-macro runs than memory held, none finished (four were stopped by the kernel after an hour, one by the 80-minute limit) | 3.0 GB | `sim macro C` at those corners; `signoff run signoff/eggbit.toml -j 6` on this design state |
| trim | each of 5, at 1.35 V | 1 | 1813 s CPU at ss_cold, 1625 s at fs_cold, 1565 s at sf_hot, 1540 s at ff_hot (26 to 30 min wall with three to six runs at once); about 38 min wall at tt | 3.0 to 3.6 GB | `sim trim C`; same `signoff run` (tt) |
| access | ss_cold, 0 and 85 C | 2 | about 20 min wall each; 650 s CPU at tt, 0 C | 3.0 to 3.4 GB | same `signoff run`; `sim access tt --at temp=0` |
| power | tt | 1 | 1349 s CPU (22.5 min wall with four to six runs at once) | 3.0 GB | `sim power tt` |
| standby | ff_hot | 1 | 185 s CPU | 3.0 GB | `sim standby ff_hot` |
| hold | ss_cold and ff_hot, 1.35 V, 85 C | 80 | about 1 s CPU a sample (51 s for 40 samples) | 0.1 GB | `sim hold ff_hot --at vdd=1.35 --at temp=85` |
| margin, search | ss_cold, 0 C | once a corner and condition | 412 s CPU alone, about 8 min wall loaded | 1.3 GB | the search deck run by ngspice alone; `signoff sim signoff/sweeps/eggbit_margin.toml margin --corner ss_cold --at temp=0 --samples 2` |
| margin, sample | ss_cold, 0 C | 120 in all | about 8.4 min wall loaded | 1.3 GB | same sweep run |
| reference | tt | 1 | 65 s CPU | 0.35 GB | `sim reference tt` |
| sense | tt | 1 | 305 s CPU | small | `sim sense tt` |
| bitcell_read | ss_cold | 40 | 31 s CPU for 40 | 0.1 GB | `sim bitcell_read ss_cold --samples 40` |
| write_time | fs_cold | 1 | 4 s CPU | 0.1 GB | `sim write_time fs_cold` |
| precharge | sf_hot | 1 | 3 s CPU | 0.1 GB | `sim precharge sf_hot` |
| gates | tt | 1 | 10 s CPU | 0.1 GB | `sim gates tt` |

The whole CI does not fit the 90 minutes it is allowed. The whole-macro decks alone (macro at five corners, trim at five, access at two, power) come to some 550 CPU-minutes, and memory allows only six of them at once, and six at once run about 1.4 times slower each than one alone, so `signoff run` needs two hours or more; the margin bench's 120 sample runs would add some 16 hours, which is why they run by `make mc` instead. No full `signoff run` of this design state has finished yet. The time of a whole-macro run is set by its size (a run of the access deck at tt reported 20,470 circuit equations, and the kit's set-up gives each device its own model card) and by some 130 time points a clock cycle (1331 points for the access deck's 10 cycles); doc/note_bench_cpu_time.md tells how the first decks were brought down from several hours.
