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

Each figure names the run that made it. "CI aedff3d" is `.ci/run` on a clean clone of commit aedff3d, which ended with exit code 0 after 4840 s (80.7 minutes, just over the 80 minutes we hold CI to): SIGNOFF OPEN for the macro, whose every failed item (the two listed fault misses) stands in `signoff/pending`, and SIGNOFF PASS for the drawn column. "CI eceda4c" is the run before it, on commit eceda4c, which took 5100 s (85 minutes) and failed because one read-margin sample gave no value while the margin bench's search ran on the trapezoidal rule (`doc/note_margin_search_method.md`). In that run the faults check ended OPEN with its two listed misses, and the column's configuration, run by hand on the same clone, passed. Commit aedff3d differs from eceda4c only in that search, which is back on gear, and every row that does not use the margin bench has the same figures in both runs. `.ci/run` on a clean clone of commit d7beff5, whose circuits and benches are those of aedff3d, ended with exit code 0 after 5486 s (91.4 minutes) with the same verdicts and every row's figure the same as in CI aedff3d. CI takes longer than the 80 minutes we hold it to (`doc/cpu_time.md`). In the netlist column, "column extracted" means that the drawn column is simulated from its extraction while the decoder, control, reference, write drivers and registers stay schematic; signoff's table labels these rows "on the schematic" because only the column is drawn. The datasheet (`doc/datasheet.md`) carries the figures of the eceda4c run with their margins and plots.

| row | specification | figure | netlist | run |
|---|---|---|---|---|
| function_tt | 0 wrong bits, tt, 25 MHz | 0 wrong bits in 32 reads; search code 9, window 5 to 13 (met) | column extracted | CI aedff3d, CI eceda4c |
| function | 0 wrong bits at every corner | 0 wrong bits in 32 reads at each of the five corners; search code 9 at tt and sf_hot, 8 at ss_cold, 10 at ff_hot and fs_cold (met) | column extracted | CI aedff3d, CI eceda4c |
| access | at most 10 ns, ss, 1.35 V, 0 and 85 C | 8.55 ns at 0 C, 7.80 ns at 85 C (met) | column extracted | CI aedff3d, CI eceda4c |
| read_margin | at least 40 mV in each of 40 samples, ss, 1.35 V, 0 and 85 C | 59.34 mV, the worst of 80 samples (85 C, sample 3); 66.04 to 92.11 mV at 0 C with code 7, 59.34 to 76.52 mV at 85 C with code 9; no read wrong (met). These codes come from the margin slice's own search, not from the search on the whole macro. The macro bench's search chose code 8 at 0 C (CI aedff3d), a code at which none of these runs read a sample, and code 9 (window 5 to 13) at 85 C (make corners on commit b907784, whose circuits and macro deck are those of aedff3d). The macro deck takes a 4 ns maximum time step, at which a window edge near a code boundary can land one code away. At code 8 at 85 C, CI eceda4c (slice search on the trapezoidal rule) gave 46.62 to 74.51 mV over 39 samples, and sample 10 gave no value | column extracted | CI aedff3d; make corners on b907784; CI eceda4c |
| reference_error | at most 20 mV at 1.35 V, every corner | 2.5 (tt), 7.2 (ss_cold), 9.0 (ff_hot), 0.6 (fs_cold), 6.2 mV (sf_hot) (met), each the distance from the mean of column 0's REFC in its stored-0 and stored-1 reads to the midpoint of the two RBL levels. REFC itself moves with its own bitline's data between those reads, as the datasheet's two REFC columns show (section Trim windows), so one read's REFC lies further from the midpoint by half that difference; windows 4 to 14, 3 to 14, 6 to 13, 6 to 14 and 5 to 13, no EDGE or BROKEN; swing at the sense edge 164.1, 189.3, 130.9, 149.3 and 170.7 mV | column extracted | CI aedff3d, CI eceda4c |
| hold_margin | at least 250 mV, 40 samples, ss and ff, 1.35 V, 85 C | 501.9 mV, the smallest of 80 samples (ff) (met) | schematic | CI aedff3d, CI eceda4c |
| power | at most 0.3 mW, tt, 25 MHz | 0.294 mW (met, 2% to spare) | column extracted | CI aedff3d, CI eceda4c |
| low_voltage_margin, low_voltage_reads (stretch) | margin above 0 and no wrong read, tt, 1.2 V, 40 samples | 44.98 to 74.15 mV, no wrong read (met) | column extracted | CI aedff3d, CI eceda4c |
| standby_leakage (stretch) | at most 5 uA, ff, 1.95 V, 85 C | 13.5 uA (missed); three high-threshold attempts in `doc/note_standby_leakage.md` | column extracted | CI aedff3d, CI eceda4c |
| model_agreement | model's access time within 15% of the schematic's, every corner | 0.42 (tt), 2.76 (ss_cold), 1.83 (ff_hot), 1.62 (fs_cold), 0.42% (sf_hot) (met) | model against column extracted | CI aedff3d, CI eceda4c |
| trim_bench | 0 failures of the trim search's own testbench | 0 of 10 cases (met) | RTL and model (Icarus) | CI aedff3d, CI eceda4c |
| trim_reset | no unknown output after reset | 0 (met) | RTL (Icarus) | CI aedff3d, CI eceda4c |
| trim_routed | no violation after detailed routing | 0 (met) | standard cells (OpenROAD, sky130hd) | CI aedff3d, CI eceda4c |
| trim_setup_slow, trim_hold_slow | slack at least 0 at the slow corner, 5% derate | 0.898 ns, 1.440 ns (met) | standard cells (OpenROAD, sky130hd) | CI aedff3d, CI eceda4c |
| trim_setup_fast, trim_hold_fast | slack at least 0 at the fast corner, 5% derate | 8.623 ns, 0.202 ns (met) | standard cells (OpenROAD, sky130hd) | CI aedff3d, CI eceda4c |
| trim_derate | at least 5% | 5% (met) | standard cells (OpenROAD, sky130hd) | CI aedff3d, CI eceda4c |
| column_read_margin | at least 40 mV, drawn column alone, tt, ss_cold, ff_hot | 99.6 (tt), 91.1 (ss_cold), 93.4 mV (ff_hot) (met) | layout | column configuration on the clone of eceda4c |

Of the four planted faults, the layout fault (a missing read-wordline contact) is caught by LVS in the column's configuration and the logic fault (the trim search's midpoint rounded up) by trim_bench. The two circuit faults are listed misses with their figures in `signoff/pending`: a diode-connected pull-up that the hold row does not see, and a tracking-stage read stack at the wrong length that moves the model's fitted t_sae_ns and slew_v_per_ns but which the model follows, so model_agreement stays met.

The drawn column passes DRC and LVS against `spice/eggbit_column.sp`. `make column` extracted two columns side by side at the macro's pitch: 0.158 fF couple into REFC from the column's own RBL and 0.000 fF from the neighbour's, and RBL (14.7 fF) and REFC (14.8 fF) match within 0.65%. `make corners` on this design passed all 24 cells, with the slowest access 8.55 ns at ss, 1.35 V, 0 C (`doc/shmoo.md`). `make mc` ran 66 samples at ss, 1.35 V, 0 C before it was stopped, none under 40 mV (worst 53.1 mV). The block benches at the crossings of the specification's ranges are in `doc/crossings.md`, of an earlier design state.

Rows that are not met, and the block budgets still missed, stand in `signoff/pending` with their best figure and reason. The CPU time of each bench is in `doc/cpu_time.md`.

## Set-up

```
make macro    # the whole macro at tt through signoff: search, checkerboard, standby, inverse
make test     # netlists, testers, pytest, signoff run on every configuration, error before trim, pending list
```

`make trim` runs the trim bench at tt and prints the chosen code, the lowest and highest passing codes, the flags, the swing at the sense edge, both bitline levels, REFC for each row and the reference error. `make untrimmed` prints the error before trim (`trim.untrimmed_error_mv`, at the design-centre code) from the trim bench's run at each of the specification's corners and fails where one is missing; `make test` runs it after `signoff run`, as no row bounds this figure. `make mc` runs the margin bench with 200 fixed-seed mismatch samples at each condition of its rows (read_margin and the two low-voltage stretch rows); it takes far longer than CI and is not part of `make test`. `make corners` runs the access and macro benches at ss, tt and ff devices, 1.35 and 1.95 V, 0 and 85 C, outside CI, and writes the shmoo table to `doc/shmoo.md`.

`make model` runs the model bench at tt: block decks of the control, reference, column and comparator fit the parameters of the real-number model (`model/eggbit_model.sv`), the model runs the access bench's pattern in Icarus, and a one-column slice runs the same pattern on transistors; it prints every fitted parameter and both access times. `make logic` runs the trim search's own testbench around that model (`trim_rtl`, windows in the middle, at code 0 and 15, empty, with a gap, of one code, a reset during a search and the code programmed back) and its reset test (`trim_reset`). `make flow` runs the trim search through the kit's stock OpenROAD flow on sky130hd at the slow and fast corners with a 5% derate, and prints the route violations and the four slacks. `make record RUN="CI on commit abc1234"` copies the figures of the last `signoff run` (and of `make corners` and `make mc`, when their folders are there) into `doc/records/`, and `make datasheet` rebuilds the tables and plots of `doc/datasheet.md` from those records.

`make column` draws the column with Magic (`layout/eggbit_column.tcl`), has signoff judge it (`signoff run signoff/eggbit_column.toml`: DRC, LVS against `spice/eggbit_column.sp`, extraction and the row column_read_margin on the drawn column), writes the extracted netlist, and extracts two columns side by side at the macro's pitch once to report the coupling into REFC. Every bench of the main configuration that instantiates the column then simulates its extraction. The crossings of corners that the specification's ranges allow are in `signoff/eggbit_crossings.toml`, run by hand and recorded in `doc/crossings.md`.

The project needs `signoff`, the project's sign-off command, with ngspice, xschem, Magic, netgen, Icarus Verilog, Tcl with tcllib, Python 3, the sky130A PDK under `$PDK_ROOT`, and OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD for the trim search's flow; the Python packages the project imports (matplotlib and Pillow for `make datasheet` and the tests of its plots, pytest for the tests) are pinned in `requirements.txt`, which `make datasheet` installs where matplotlib is missing. `.ci/run` installs Tcl and tcllib where they are missing, makes a Python virtual environment in `build/venv` with the packages of `requirements.txt` and runs every `python3` from it, and then runs `make test`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is the state of this design.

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
