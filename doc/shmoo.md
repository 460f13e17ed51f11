# Corner shmoo

Eggbit is specified at ss, 1.35 V for its access time and at the five corners of signoff/eggbit.limits.toml for its function. To see both over the whole supply and temperature range, we run the access bench (benches/access.sp, clock edge to Q, worse of the rising and falling edge) and the macro bench (benches/macro.sp, trim search, then checkerboard and inverse on all 256 bits at 25 MHz) at ss, tt and ff devices, 1.35 and 1.95 V, and 0 and 85 C.

Each run takes the configuration's corner for its devices, with the supply and temperature set by `--at`:

| devices | corner | resistors and capacitors |
|---|---|---|
| ss | ss_cold | high |
| tt | tt | typical |
| ff | ff_hot | low |

The ss runs at 85 C and the ff runs at 0 C therefore keep the parasitics of their corner. The column is simulated from its extraction (build/layout/eggbit_column.gds), and the cells outside it from their schematics.

## Running

`make corners` removes the old printouts, runs all 24 cells (`JOBS` at once) and writes the table to build/corners/shmoo.md. It is not part of CI. A single cell is run with its own target, such as `make build/corners/access_ss_1v35_0c.txt`, which leaves the printout of `signoff sim` in that file and the run folder next to it. `tclsh scripts/shmoo.tcl build/corners` then reads every printout and prints the table:

| cell | meaning |
|---|---|
| 8.4183 ns | `access.t_access_ns` as printed |
| pass | `macro.errors` is 0 |
| fail, N wrong bits | `macro.errors` is N |
| run failed (exit N) | `signoff sim` exited with status N, because a row missed its bar (access over 10 ns, any wrong bit) or the run gave no figure |
| garbled printout | the printout is empty, cut short or unreadable |
| not run | there is no printout |

The script names each failed run and each garbled printout, with the reason, and exits non-zero after the whole table if there is any. Cells that were not run are counted but do not fail it. A printout that is still being written reads as garbled, so the script must be run after the runs have ended.

## Results

The table is the printout of `tclsh scripts/shmoo.tcl build/corners` (exit status 0) after `make corners JOBS=3` in a copy of the project on the design state of commit b907784 (tracking capacitor 2 x 1.45 um, reference string units 5.13 um long, and the macro bench reading each checkerboard word in its inverse pass). The make was stopped after it had started 21 of its 24 cells, and the last three (ff at 1.35 V and 85 C, and at 1.95 V) were run with their own targets, `make -j 3 build/corners/macro_ff_1v35_85c.txt build/corners/macro_ff_1v95_0c.txt build/corners/macro_ff_1v95_85c.txt`, so that three more could run at once.

| devices | supply | access at 0 C | macro at 0 C | access at 85 C | macro at 85 C |
|---|---|---|---|---|---|
| ss | 1.35 V | 8.55 ns | pass | 7.8003 ns | pass |
| ss | 1.95 V | 3.5287 ns | pass | 3.8356 ns | pass |
| tt | 1.35 V | 6.754 ns | pass | 6.2744 ns | pass |
| tt | 1.95 V | 3.0308 ns | pass | 3.2373 ns | pass |
| ff | 1.35 V | 5.3497 ns | pass | 5.0654 ns | pass |
| ff | 1.95 V | 2.651 ns | pass | 2.8053 ns | pass |

Every access time meets the specification's 10 ns. At 1.35 V every device reads faster at 85 C than at 0 C, and at 1.95 V slower, so the slowest cell is ss, 1.35 V, 0 C at 8.55 ns, the same figure as the access row in CI.

Every macro run passes, with 0 wrong bits in 32 reads. The trim search's windows and codes were:

| devices | supply | window and code at 0 C | window and code at 85 C |
|---|---|---|---|
| ss | 1.35 V | 3 to 14, code 8 | 5 to 13, code 9 |
| ss | 1.95 V | 4 to 14, code 9 | 5 to 14, code 9 |
| tt | 1.35 V | 4 to 13, code 8 | 5 to 13, code 9 |
| tt | 1.95 V | 4 to 14, code 9 | 5 to 13, code 9 |
| ff | 1.35 V | 5 to 13, code 9 | 6 to 13, code 9 |
| ff | 1.95 V | 5 to 14, code 9 | 6 to 14, code 10 |

No window reached code 0 or 15 (trim_edge = 0) or held a gap (trim_broken = 0).

The table of the design state before (SAE driven by four buffers, 1 x 1 um tracking capacitor, 2.85 um string units) held 16 of the 24 cells, all passing, with 8.42 ns at ss, 1.35 V, 0 C. An earlier set of the 12 access runs, made before SAE's buffer was widened from one driver to four, gave 10.118 ns at ss, 1.35 V, 0 C, over the limit.

## Cost

Each run holds 3.4 GiB and one core. The runs shared the 8 cores with up to nine other simulations (load average 5 to 10). Times are the ngspice analysis time of each macro run and the wall time between the start of each run's deck and its printout:

| bench | runs | CPU time of one run | wall time |
|---|---|---|---|
| access | 12 | not read | 2 to 6 min |
| macro | 12 | 1441 to 1796 s | 24 to 30 min |
