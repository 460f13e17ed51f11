# Eggbit

Eggbit is a 256-bit SRAM hard macro for SKY130, organised as 16 words of 16 bits, built from 8T cells. It is the packet and coefficient buffer of a low-power radio and runs from one supply between 1.35 V and 1.95 V, 0 C to 85 C. Each row is one word, so no cell is ever half-selected. A read discharges one single-ended read bitline (RBL) per bit, and a clocked double-tail comparator in every column resolves it against one reference (VREF) taken from a trimmed res_high_po string. A trim search in SystemVerilog finds the reference code in test mode, and the tester programs it back into the TRIM pins.

```
            CLK CE WE A[3:0]           D[15:0]          TRIM[3:0]
               |    |                    |                  |
   +-----------v----v--+       +---------v--------+   +-----v---------------+
   | control           |       | write drivers x16|   | reference string    |
   | input registers   |       | (cross-coupled)  |   | 4-to-16 TG select   |
   | clock gate, SAE   |       +---------+--------+   | VREF decoupling     |
   +---+-----------+---+                 | WBL/WBLB   +-----+---------------+
       |           |                     |                  | VREF
   +---v-------+   |   +-----------------v------------------v--+
   | row       |   |   | 16 columns, each: 16 bitcells (8T),   |
   | decoder   +---+-->| RBL precharge, double-tail comparator,|
   | NAND-NOR  | RWL   | SR latch and Q driver                 |
   | + drivers | WWL   +------------------+--------------------+
   +-----------+                          | Q[15:0]
```

## Results

Every figure below comes from the schematic (xschem leaf cells, hand-written SPICE above them, estimated wire loads); nothing is drawn or extracted yet. Each names the run that made it: `sim B C` stands for `signoff sim signoff/eggbit.toml B --corner C`, and "CI" for the `signoff run signoff/eggbit.toml -j 7` and `make untrimmed` inside `.ci/run` on a clean clone of this design state, which ended with SIGNOFF OPEN and exit code 0 after 2424 s (see `doc/cpu_time.md`). The design-centre code, used for the error before trim, is 9.

| row | specification | figure | run |
|---|---|---|---|
| function_tt | 0 wrong bits, tt, 25 MHz | 0 wrong bits in 48 reads; search code 6, window 0 to 13 with EDGE (met) | CI; `sim macro tt` |
| function | 0 wrong bits at every corner | 0 wrong bits in 48 reads at each of tt, ss_cold, ff_hot, fs_cold and sf_hot, each with code 6 (met) | CI; `sim macro C` for each corner |
| access | at most 10 ns, ss, 1.35 V, 0 and 85 C | 6.34 ns at 0 C, 6.02 ns at 85 C (met) | CI |
| read_margin | at least 40 mV in each of 40 samples, ss, 1.35 V, 0 and 85 C | -8.0 mV, the worse of 2 samples at 0 C (not met; the other 78 not run) | `signoff sim signoff/sweeps/eggbit_margin.toml margin --corner ss_cold --at temp=0 --samples 2` |
| reference_error | at most 20 mV at 1.35 V, every corner | 75.1 mV at ff_hot, the worst; 55.2 (tt), 36.7 (ss_cold), 58.1 (fs_cold), 57.9 mV (sf_hot), each with code 6 from a window that starts at code 0 (not met); before trim, at code 9: 31.1 (tt), 12.9 (ss_cold), 51.4 (ff_hot), 33.9 (fs_cold), 33.7 mV (sf_hot) | CI |
| hold_margin | at least 250 mV, 40 samples, ss and ff, 1.35 V, 85 C | 532.7 mV (ss), 501.9 mV (ff) (met) | CI |
| power | at most 0.3 mW, tt, 25 MHz | 0.290 mW (met) | CI; `sim power tt` |
| low_voltage_margin, low_voltage_reads (stretch) | margin above 0 and no wrong read, tt, 1.2 V, 40 samples | not run | `make mc` |
| standby_leakage (stretch) | at most 5 uA, ff, 1.95 V, 85 C | 13.2 uA (missed) | CI; `sim standby ff_hot` |
| model_agreement | within 15% | not built | |
| trim_bench, trim_reset, trim_routed, trim_* slack and derate | logic bench, reset test, OpenROAD flow | not built | |

Rows that are not met or not built yet stand in `signoff/pending` with their best figure and reason. Block figures (comparator, reference, bitcell, precharge, write time) are in `doc/block_benches.md`, and the CPU time of each bench in `doc/cpu_time.md`.

## Set-up

```
make macro    # the whole macro at tt through signoff: search, checkerboard, standby, inverse
make test     # netlists, testers, pytest, signoff run on every configuration, error before trim, pending list
```

`make trim` runs the trim bench at tt and prints the chosen code, the lowest and highest passing codes, the flags, the swing at the sense edge, both bitline levels, REFC for each row and the reference error. `make untrimmed` prints the error before trim (`trim.untrimmed_error_mv`, at the design-centre code) from the trim bench's run at each of the specification's corners and fails where one is missing; `make test` runs it after `signoff run`, as no row bounds this figure. `make mc` runs the margin bench with 200 fixed-seed mismatch samples at each condition of its rows (read_margin and the two low-voltage stretch rows); it takes far longer than CI and is not part of `make test`. `make corners` runs the access and macro benches at ss, tt and ff devices, 1.35 and 1.95 V, 0 and 85 C, outside CI, and writes the shmoo table to `doc/shmoo.md`.

`make column` draws the column with Magic (`layout/eggbit_column.tcl`), has signoff judge it (`signoff run signoff/eggbit_column.toml`: DRC, LVS against `spice/eggbit_column.sp`, extraction and the row column_read_margin on the drawn column), writes the extracted netlist, and extracts two columns side by side at the macro's pitch once to report the coupling into REFC. Every bench of the main configuration that instantiates the column then simulates its extraction. The crossings of corners that the specification's ranges allow are in `signoff/eggbit_crossings.toml`, run by hand and recorded in `doc/crossings.md`.

The project needs `signoff`, the project's sign-off command, with ngspice, xschem, Magic, netgen, Icarus Verilog, Tcl with tcllib and the sky130A PDK under `$PDK_ROOT`; `.ci/run` installs Tcl and pytest where they are missing and then runs `make test`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is the state of this design.

## Area

The drawn column is 16.0 um wide and 88.8 um tall, 1420.5 um2 (figure `eggbit_column.area_um2` of `signoff run signoff/eggbit_column.toml`). Sixteen columns at that pitch take 256 um by 88.8 um, 0.0227 mm2. The decoder, control, write drivers, input registers and reference are not drawn. Assuming that they add a strip of about 30 um beside the array and one of about 20 um below it, the macro comes to about 286 um by 109 um, some 0.031 mm2. This is an estimate from that assumption, not a drawn figure.

## Layout of the sources

| folder | holds |
|---|---|
| cells/ | xschem leaf cells, one block a file, with the reason for each size beside the device |
| spice/ | column, decoder, control and macro as SPICE; `gen_arrays.tcl` types out the regular netlists beside them |
| rtl/ | the trim search |
| tb/ | the bench tester run through ngspice's d_cosim with Icarus |
| benches/ | ngspice decks, one for each row and one for each block |
| scripts/ | Tcl measurement code (butterfly noise margin, read margin, margin bench, coupling into REFC, shmoo table) |
| tests/ | pytest checks of the measurement code on known waveforms and of the tester against a behavioural memory, and the planted faults |
| signoff/ | the sign-off configurations of the macro and of the drawn column, the crossings configuration, the copies of the locked limits, and the pending list |
| layout/ | the Magic script that draws the column |
| doc/ | design review, design notes, crossings, shmoo, CPU times and the layout plot |
