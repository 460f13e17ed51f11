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

Each figure names the run that made it. "CI" is the `signoff run` of `signoff/eggbit.toml` (with `-j 6`) and of `signoff/eggbit_column.toml`, and `make untrimmed`, inside `.ci/run` on a clean clone of commit 8dff989. That run ended with exit code 0 after 4891 s (81.5 minutes, over the 80 minutes we aim for; see `doc/cpu_time.md`): SIGNOFF OPEN for the macro, whose every failed item stands in `signoff/pending`, and SIGNOFF PASS for the drawn column. In the netlist column, "column extracted" means that the drawn column is simulated from its extraction while the decoder, control, reference, write drivers and registers stay schematic, as only the column is drawn; signoff's table labels these rows "on the schematic" for that reason. "Schematic" means that no drawn cell is in the bench, and "layout" that the bench holds the drawn column alone. The design-centre code, used for the error before trim, is 9.

| row | specification | figure | netlist | run |
|---|---|---|---|---|
| function_tt | 0 wrong bits, tt, 25 MHz | 0 wrong bits in 48 reads; search code 9, window 5 to 13 (met) | column extracted | CI |
| function | 0 wrong bits at every corner | 0 wrong bits in 48 reads at each of the five corners; search code 9 at tt and sf_hot, 8 at ss_cold, 10 at ff_hot and fs_cold, each at its corner's own supply (met) | column extracted | CI |
| access | at most 10 ns, ss, 1.35 V, 0 and 85 C | 8.55 ns at 0 C, 7.80 ns at 85 C (met) | column extracted | CI |
| read_margin | at least 40 mV in each of 40 samples, ss, 1.35 V, 0 and 85 C | 59.34 mV, the worst of 80 samples (85 C, sample 3); 66.04 to 92.11 mV at 0 C with code 7, 59.34 to 76.52 mV at 85 C with code 9; no read wrong (met) | column extracted | CI |
| reference_error | at most 20 mV at 1.35 V, every corner | 2.5 (tt), 7.2 (ss_cold), 9.0 (ff_hot), 0.6 (fs_cold), 6.2 mV (sf_hot) (met); windows 4 to 14, 3 to 14, 6 to 13, 6 to 14 and 5 to 13 with neither EDGE nor BROKEN; swing at the sense edge 164.1, 189.3, 130.9, 149.3 and 170.7 mV; before trim, at code 9: 2.8, 2.8, 9.4, 8.2 and 6.2 mV (`make untrimmed`, worst 9.4 mV at ff_hot) | column extracted | CI; `make untrimmed` |
| hold_margin | at least 250 mV, 40 samples, ss and ff, 1.35 V, 85 C | 501.9 mV, the smallest of 80 samples (ff) (met) | schematic | CI |
| power | at most 0.3 mW, tt, 25 MHz | 0.294 mW (met, 2% to spare) | column extracted | CI |
| low_voltage_margin, low_voltage_reads (stretch) | margin above 0 and no wrong read, tt, 1.2 V, 40 samples | 44.99 to 74.15 mV, no wrong read (met) | column extracted | CI |
| standby_leakage (stretch) | at most 5 uA, ff, 1.95 V, 85 C | 13.5 uA (missed) | column extracted | CI |
| column_read_margin | at least 40 mV, drawn column alone, tt, ss_cold, ff_hot | 99.6 (tt), 91.1 (ss_cold), 93.4 mV (ff_hot) (met) | layout | CI |
| model_agreement | within 15% | not built | | |
| trim_bench, trim_reset, trim_routed, trim_* slack and derate | logic bench, reset test, OpenROAD flow | not built | | |

The drawn column passes DRC, LVS against `spice/eggbit_column.sp` and its planted layout fault (a missing read-wordline contact, caught by LVS). `make column` extracted two columns side by side at the macro's pitch: 0.158 fF couple into REFC from the column's own RBL and 0.000 fF from the neighbour's, and RBL (14.7 fF) and REFC (14.8 fF) match within 0.65%. The access and macro shmoo over supply, temperature and device corner is in `doc/shmoo.md`, and the block benches at the crossings of the specification's ranges are in `doc/crossings.md`.

Two changes since the CI run on commit aff5aa1 met the last two unmet rows: a larger capacitor in the tracking stage widens the bitline swing (read_margin, `doc/note_read_margin_offset.md`), and reference string units 1.8 times as long cut its current (power, `doc/note_power_extracted.md`). The slower string moves REFC more with the other columns' data, which stays on the pending list.

Rows that are not met or not built yet stand in `signoff/pending` with their best figure and reason, as do the block budgets still missed. Block figures of the first cut are in `doc/block_benches.md`, and the CPU time of each bench in `doc/cpu_time.md`.

## Set-up

```
make macro    # the whole macro at tt through signoff: search, checkerboard, standby, inverse
make test     # netlists, testers, pytest, signoff run on every configuration, error before trim, pending list
```

`make trim` runs the trim bench at tt and prints the chosen code, the lowest and highest passing codes, the flags, the swing at the sense edge, both bitline levels, REFC for each row and the reference error. `make untrimmed` prints the error before trim (`trim.untrimmed_error_mv`, at the design-centre code) from the trim bench's run at each of the specification's corners and fails where one is missing; `make test` runs it after `signoff run`, as no row bounds this figure. `make mc` runs the margin bench with 200 fixed-seed mismatch samples at each condition of its rows (read_margin and the two low-voltage stretch rows); it takes far longer than CI and is not part of `make test`. `make corners` runs the access and macro benches at ss, tt and ff devices, 1.35 and 1.95 V, 0 and 85 C, outside CI, and writes the shmoo table to `doc/shmoo.md`.

`make model` runs the model bench at tt: block decks of the control, reference, column and comparator fit the parameters of the real-number model (`model/eggbit_model.sv`), the model runs the access bench's pattern in Icarus, and a one-column slice runs the same pattern on transistors; it prints every fitted parameter and both access times. `make logic` runs the trim search's own testbench around that model (`trim_rtl`, windows in the middle, at code 0 and 15, empty, with a gap, of one code, a reset during a search and the code programmed back) and its reset test (`trim_reset`). `make flow` runs the trim search through the kit's stock OpenROAD flow on sky130hd at the slow and fast corners with a 5% derate, and prints the route violations and the four slacks. `make record RUN="CI on commit abc1234"` copies the figures of the last `signoff run` (and of `make corners` and `make mc`, when their folders are there) into `doc/records/`, and `make datasheet` rebuilds the tables and plots of `doc/datasheet.md` from those records.

`make column` draws the column with Magic (`layout/eggbit_column.tcl`), has signoff judge it (`signoff run signoff/eggbit_column.toml`: DRC, LVS against `spice/eggbit_column.sp`, extraction and the row column_read_margin on the drawn column), writes the extracted netlist, and extracts two columns side by side at the macro's pitch once to report the coupling into REFC. Every bench of the main configuration that instantiates the column then simulates its extraction. The crossings of corners that the specification's ranges allow are in `signoff/eggbit_crossings.toml`, run by hand and recorded in `doc/crossings.md`.

The project needs `signoff`, the project's sign-off command, with ngspice, xschem, Magic, netgen, Icarus Verilog, Tcl with tcllib, Python 3, the sky130A PDK under `$PDK_ROOT`, and OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD for the trim search's flow; `make datasheet` also uses matplotlib. `.ci/run` installs Tcl and pytest where they are missing and then runs `make test`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is the state of this design.

## Area

The drawn column is 16.0 um wide and 88.8 um tall, 1420.5 um2 (figure `eggbit_column.area_um2` of `signoff run signoff/eggbit_column.toml`). Sixteen columns at that pitch take 256 um by 88.8 um, 0.0227 mm2. The decoder, control, write drivers, input registers and reference are not drawn. Assuming that they add a strip of about 30 um beside the array and one of about 20 um below it, the macro comes to about 286 um by 109 um, some 0.031 mm2. This is an estimate from that assumption, not a drawn figure.

## Layout of the sources

| folder | holds |
|---|---|
| cells/ | xschem leaf cells, one block a file, with the reason for each size beside the device |
| spice/ | column, decoder, control and macro as SPICE; `gen_arrays.tcl` types out the regular netlists beside them |
| rtl/ | the trim search |
| model/ | the real-number SystemVerilog model of the macro |
| tb/ | the bench tester run through ngspice's d_cosim with Icarus, and the testbenches of the trim search and of the model |
| flow/ | the OpenROAD flow script, configuration and constraints of the trim search |
| benches/ | ngspice decks, one for each row and one for each block |
| scripts/ | measurement code (butterfly noise margin, read margin, margin bench, coupling into REFC, shmoo table, model fit, logic benches, records and datasheet) |
| tests/ | pytest checks of the measurement code on known waveforms and of the tester against a behavioural memory, and the planted faults |
| signoff/ | the sign-off configurations of the macro and of the drawn column, the crossings configuration, the copies of the locked limits, and the pending list |
| layout/ | the Magic script that draws the column |
| doc/ | datasheet with its records and plots, design review, design notes, crossings, shmoo, CPU times and the layout plot |
