# CPU time of the benches

Times on the 8-core, 24 GiB machine, one ngspice thread a run. "CPU" is user time from `/usr/bin/time` around the whole `signoff sim` command; "wall" is elapsed time while other runs shared the machine, as in CI. `sim B C` stands for `signoff sim signoff/eggbit.toml B --corner C`. All runs below are of this design state (drawn column extracted, SAE buffer four drivers wide) unless the line says otherwise.

| bench | corner | runs in CI | time of one run | memory | run |
|---|---|---|---|---|---|
| macro | each of 5 | 5 | 1572 s CPU at tt (31.8 min wall), 1467 s at ss_cold (30.0 min), 1732 s at ff_hot (34.1 min), with up to nine other simulations at once; fs_cold and sf_hot were not timed alone | 3.5 GB | `sim macro C` |
| trim | each of 5, at 1.35 V | 5 | 667 s CPU at tt (11.8 min wall), 682 s at ss_cold, 703 s at ff_hot, 649 s at fs_cold, with up to nine other simulations at once | 3.5 GB | `sim trim C --at vdd=1.35` |
| access | ss_cold, 0 and 85 C | 2 | 386 s CPU for both (4.0 min wall, run two at once) | 3.5 GB | `sim access ss_cold --at temp=0,85 --at vdd=1.35 -j 2` |
| power | tt | 1 | 533 s CPU (9.3 min wall) | 3.5 GB | `sim power tt` |
| margin | ss_cold at 0 and 85 C, tt at 1.2 V | 120 (40 at each) | 106 s CPU a sample at ss_cold, 0 C, its own trim search included (212 s for 2 samples run two at once with about eight other simulations); 115 s a sample at tt, 1.2 V | 0.8 GB | `sim margin ss_cold --at temp=0 --at vdd=1.35 --samples 2 -j 2`; `sim margin tt --at vdd=1.2 --at temp=27 --samples 2 -j 2` |
| standby | ff_hot | 1 | 101 s CPU (2.3 min wall) | 3.5 GB | `sim standby ff_hot` |
| model | each of 5 | 5 | 50 to 58 s CPU (54.1 s at ss_cold), two runs at once | 0.96 GB | `sim model C` |
| trim_flow | none | 1 | 177 s CPU, 2 min 9 s wall, the flow at two threads | 0.66 GB | `sim trim_flow tt` |
| trim_rtl, trim_reset | none | 1 each | a few seconds (Icarus) | small | `sim trim_rtl tt`, `sim trim_reset tt` |
| hold | ss_cold and ff_hot, 1.35 V, 85 C | 80 | about 1 s CPU a sample (22 to 24 s for 40 samples) | 0.1 GB | runs of the note Block benches at the crossings |
| column (own configuration) | tt, ss_cold, ff_hot | 3 | 47 s CPU at tt | 0.5 GB | `signoff sim signoff/eggbit_column.toml column --corner tt` |
| refc | ss_cold, ff_hot at 1.35 V | outside CI | 284 s CPU at ss_cold, 278 s at ff_hot | 1.6 GB | `sim refc C --at vdd=1.35` |
| sense | each corner | outside CI | 40 to 51 s CPU | small | runs of the note Block benches at the crossings |
| reference | each corner | outside CI | 55 to 68 s CPU | 0.35 GB | runs of the note Block benches at the crossings |
| bitcell_read, write_time, precharge, gates | each corner | outside CI | 1 to 9 s CPU | 0.1 GB | runs of the note Block benches at the crossings |

The margin slice used to carry the other 15 columns' references and comparators as 15 separate instances, and a sample took 310 s of CPU (`sim margin ss_cold --at temp=0 --at vdd=1.35 --samples 2`, two samples run two at once with about eight other simulations). The bus sees those columns only through their load and kick, so the slice now holds one column reference and one comparator whose devices are each 15 wide, copied by the margin script from signoff's own cells. A sample then took 106 s. The two runs shared the machine with different loads, so the ratio is rough.

`.ci/run` on a clean clone of commit aff5aa1 took 4357 s (72.6 minutes) on the 8 cores, with exit code 0. Of that, signoff's spec check of the macro took 4283 s with six runs at once, and the drawn column's own configuration about 2 minutes. signoff starts the runs in the order of the rows. The five macro runs and the two access runs come first, and the margin samples fill the one free slot until the macro runs end after about 30 minutes. The 80 margin samples at ss_cold, the five trim runs, power, hold, the 40 samples at 1.2 V and standby then fill six slots. Six runs at once keep the whole-macro decks (3.5 GB each) within the 24 GiB. The last line of the macro's run was SIGNOFF OPEN, and of the column's SIGNOFF PASS.

doc/note_bench_cpu_time.md tells how the first decks were brought down from several hours.

## Commit 8dff989

`.ci/run` on a clean clone of commit 8dff989 (tracking capacitor 2 x 1.45 um, reference string units 5.13 um long) took 4891 s (81.5 minutes) with exit code 0, over the 80 minutes we hold CI to. Of that, signoff's spec check of the macro took 4812 s with six runs at once, and the faults check 20 s. In the first minute, two whole-macro runs of ours outside CI were still running beside it; the kernel ended both for memory, and no CI run was ended. The run folders' times show the order: the five macro runs and the two access runs started at once and ended after 26 to 32 minutes; the first margin sample at ss_cold, 0 C ended 8 minutes in, the first at 85 C 41 minutes in and the first at tt, 1.2 V 65 minutes in, and the last sample 80 minutes in; the five trim runs and power started 52 to 55 minutes in, the trim at sf_hot taking 19 minutes and the others 9 to 11; standby ran last. Neither the per-run CPU time nor the cause of the longer trim at sf_hot was measured. The CI time stays on the pending list.

On the same state, `/usr/bin/time signoff sim signoff/eggbit.toml margin --corner ss_cold --at temp=0 --at vdd=1.35 --samples 2 -j 2`, run alone on the machine after CI, gave 239.3 s of user CPU for the two samples (121.7 s wall), about 120 s a sample with its own trim search, at the 120 s we allow a sample.

## Shorter decks for the 80-minute CI

Three changes were made to cut the CPU time of the benches that CI runs most:

- The macro bench no longer reads the checkerboard in a pass of its own. Each word is read back as the old word of the inverse pass, which reads every row after all 16 writes, so the pattern still covers retention under 15 other writes. The tester now ends at 4321 ns (32 reads) instead of 4961 ns (48 reads), and the deck stops at 4.4 us instead of 5 us. `sim macro tt` on it gave 0 wrong bits, code 9 and window 5 to 13 as before, in 1559 s of CPU (27.3 min wall, with eight to ten other simulations on the machine).
- The trim bench's last read is sensed after the rising edge at 1820 ns, so the deck stops at 1.9 us instead of 2.2 us. `sim trim tt --at vdd=1.35` gave the same figures as the CI run on commit 8dff989 (code 9, window 4 to 14, swing 164.05 mV, error 2.515 mV) in 705 s of CPU (11.8 min wall, same load).
- The margin bench's search deck was given the trapezoidal rule in place of gear, and went back to gear after the CI run below. Run by hand on a copy of one sample's folder at ss_cold, 0 C, the search took 71 s of CPU against 96 s with gear, with the same code and pins. Run through the bench with two samples each, the search chose code 8 (window 3 to 14) at ss_cold, 85 C, where gear had chosen 9 (window 4 to 14) in the CI run on commit 8dff989, and code 8 (window 2 to 14) at tt, 1.2 V, as gear did. At ss_cold, 0 C it chose code 7 as gear did, but its window ran from code 0 (EDGE set) where gear's ran from code 1. The trapezoidal rule thus puts the slice's lower edge one code lower at both ss_cold conditions, within the integration error of a code boundary; the sample's reads at the chosen code are the same deck as before. Two samples at ss_cold, 0 C took 258.9 s of CPU (2 min 16 s wall, run two at once beside three whole-macro runs), about 130 s a sample. The sample's own deck keeps gear: the trapezoidal rule moved one sample's margin from 84.6 to 91.6 mV and its offset from 13.3 to 17.9 mV, too much for a millivolt measure.

## Commit eceda4c

`.ci/run` on a clean clone of commit eceda4c (the three changes above, and the model, logic and flow benches) ran for 5100 s (85 minutes) and failed. In it, signoff's spec check of the macro took 4836 s with six runs at once, and the faults check 247 s, most of it the five model runs of the track_stack_length fault. The five macro runs ended 25 to 34 minutes in, with ngspice analysis times of 1508 s (ss_cold) to 2026 s (sf_hot), no shorter than in the CI run on commit 8dff989 although their transient is 12% shorter. The trim runs again started 52 minutes in and took about 12 minutes each. A margin sample took about 120 s of wall time, 72 s of it in the trapezoidal search and 48 s in the sample's own deck (the folder of ss_cold, 85 C, sample 9).

The search on the trapezoidal rule chose code 8 at ss_cold, 85 C, and sample 10 there stopped in its offset search, whose trials crossed, so read_margin got no value. The search went back to gear, which adds about 40 s of CPU to each of the 120 samples (the search deck of one ss_cold, 0 C sample took 105 s with gear and 65 s with the trapezoidal rule, run side by side on an otherwise idle machine). The CI of commit aedff3d, with gear, is therefore expected to take longer than 85 minutes; it was started and had not finished when this was written. Run alone on the idle machine with the trapezoidal search, two samples at ss_cold, 0 C took 231.9 s of CPU (2 min 7 s wall), 116 s a sample.

## Commit d7beff5

`.ci/run` on a clean clone of commit d7beff5, whose circuits, benches and signoff configurations are those of aedff3d (it changes documents and makes CI run Python from a virtual environment of its own), ended with exit code 0 after 5486 s (91.4 minutes), with every row's figure the same as in the CI run on commit aedff3d. Making the virtual environment and installing its three packages took under a minute. Signoff's spec check of the macro took 5076 s with six runs at once, and the faults check 304 s. Times below are from the run folders (the deck's time to its log's last write) and, for the macro and standby runs, ngspice's total analysis time; the trim, access and power logs print no analysis time.

| bench | runs | started | wall time | ngspice analysis time |
|---|---|---|---|---|
| macro | 5 | at once | 24 to 31 min | 1435 s (ss_cold) to 1855 s (sf_hot) |
| access | 2 | 0 and 3 min in | 2 and 3 min | not printed |
| margin | 120 | 9 to 82 min in | not read one by one | not printed |
| trim | 5 | 52 to 53 min in | 11 to 12 min, 19 min at sf_hot | not printed |
| power | 1 | 54 min in | 10 min | not printed |
| standby | 1 | 80 min in | 1 min | 87 s |

The run was 646 s longer than the one on aedff3d. The per-check times of that run were not read, so how the extra time divides between the spec and faults checks is not known.
