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

The table is the printout of `tclsh scripts/shmoo.tcl build/corners` (exit status 0) after the single targets `make build/corners/NAME.txt` of its 16 filled cells were run two at a time, on the design state in which SAE is driven by four buffers (spice/eggbit_control.sp, section SENSE ENABLE).

| devices | supply | access at 0 C | macro at 0 C | access at 85 C | macro at 85 C |
|---|---|---|---|---|---|
| ss | 1.35 V | 8.4183 ns | pass | 7.6631 ns | pass |
| ss | 1.95 V | 3.5175 ns | not run | 3.7471 ns | not run |
| tt | 1.35 V | 6.5622 ns | not run | 6.1527 ns | not run |
| tt | 1.95 V | 3.0002 ns | pass | 3.1741 ns | not run |
| ff | 1.35 V | 5.2655 ns | not run | 5.0328 ns | not run |
| ff | 1.95 V | 2.6143 ns | not run | 2.7676 ns | pass |

Every access time meets the 10 ns bar. At 1.35 V every device reads faster at 85 C than at 0 C, and at 1.95 V slower, so the slowest cell is ss, 1.35 V, 0 C at 8.42 ns, with the falling edge of Q the later one (8.13 ns rising).

Every macro run that was made passes, with 0 wrong bits in 48 reads. The trim search chose code 9 or 10, its passing window never reached code 0 or 15 (trim_edge = 0), and it held no gap (trim_broken = 0). Eight macro cells were not run for lack of time: ss at 1.95 V (0 and 85 C), tt at 1.35 V (0 and 85 C), tt at 1.95 V and 85 C, ff at 1.35 V (0 and 85 C) and ff at 1.95 V and 0 C.

An earlier set of the 12 access runs, made before SAE's buffer was widened from one driver to four, gave 10.118 ns at ss, 1.35 V, 0 C (9.85 ns rising, 10.12 ns falling), over the bar. Every other cell was then 0.5 to 1.7 ns slower than in the table. The macro runs of that state at ss, 1.35 V, 0 C and ff, 1.95 V, 85 C also passed, but their trim search flagged a gap in the passing window (trim_broken = 1), and at ss, 1.35 V, 0 C the window reached code 15.

## Cost

Each run holds 3.4 GiB and one core. The runs of the table shared the 8 cores with up to eight other simulations (load average 7 to 10). CPU time is user time from `/usr/bin/time` around each make target:

| bench | runs | CPU time of one run | wall time |
|---|---|---|---|
| access | 12 | 144 to 253 s | 2.5 to 4.3 min |
| macro | 4 | 1503 to 1725 s | 25.3 to 28.9 min |

These cells are of the design state before the tracking stage's capacitor grew from 1 x 1 um to 2 x 1.45 um and the reference string's units from 2.85 um to 5.13 um long (see the notes on the read margin and on supply power). `make corners` has not been run on the later state.
