# Eggbit datasheet

Eggbit is a 256-bit SRAM hard macro for SKY130, organised as 16 words of 16 bits and built from 8T cells. It is the packet and coefficient buffer of a low-power radio and runs from one supply between 1.35 V and 1.95 V, at 0 C to 85 C. Each row holds one word, so no cell is ever half-selected.

A read discharges one single-ended read bitline (RBL) in each column. A clocked double-tail comparator in the column compares RBL with the column's own reference capacitor (REFC), which samples a common reference (VREF) taken from a res_high_po string. The string's tap is chosen by the TRIM pins, and the code is found by a trim search on the tester.

## Ports

| port | direction | function |
|---|---|---|
| CLK | input | clock; a cycle starts on its rising edge |
| CE | input | chip enable, through a latch that is open while CLK is low; with CE low the clock is gated off and the reference string is switched off |
| WE | input | write enable, 1 for a write and 0 for a read, captured on the rising edge of CLK |
| A[3:0] | input | word address, captured on the rising edge of CLK |
| D[15:0] | input | write data, captured on the rising edge of CLK |
| TRIM[3:0] | input | reference code, not registered |
| Q[15:0] | output | read data, held from one read to the next |
| VDD | supply | 1.35 V to 1.95 V |
| VSS | supply | ground |

## Operation

A cycle starts on the rising edge of CLK. CE passes through a clock-gate latch that is open while CLK is low, so the gated clock never carries a partial pulse and CE must be settled before the rising edge. A, D and WE are captured by rising-edge flip-flops on the gated clock. The tester changes every input at the falling edge of CLK, half a cycle away from the capturing edge.

While the gated clock is low, every RBL is precharged to VDD and each REFC samples VREF. The rising edge ends both and isolates REFC. The wordline enable is then held back by a chain of eight inverters until the registered address has passed the predecoder.

In a read, the selected read wordline (RWL) lets each cell storing a 1 discharge its RBL. A dummy row drives a tracking stage built from copies of the read stack, and when it trips it ends every read wordline. The sense enable (SAE) follows once the dummy wordline has fallen, so the bitlines are static when the comparators decide. Each comparator sets an SR latch, and the latch drives Q. The latch holds while the comparator is reset, so Q keeps the last word read through writes, deselected cycles and the precharge, until the next read.

In a write, the write drivers drive the write bitline pair of each column and the write wordline (WWL) of the addressed row. WWL and the write drive end together, from the wordline enable at the falling edge of the gated clock.

The reference string is enabled by the latched CE and draws no current while CE is low. VREF needs time to wake up after CE rises, so the first cycle after CE rises must be a write. The macro testbench follows that rule.

### Reference and TRIM

TRIM selects one tap of the string through a 4-to-16 decoder and one transmission gate. Code 15 passes VDD itself, and the lower codes step down the string to code 0 at 72/87 of VDD. TRIM is not registered, so it must be held steady while the macro is in use, and a new code must settle on VREF before the next read.

## Trim procedure

The trim search (rtl/eggbit_trim.sv) runs on the tester in test mode and drives the macro's inputs in place of the tester's own:

1. Row 0 is written with zeros and row 15 with ones.
2. For each code from 0 to 15, TRIM is set to the code, then row 0 and row 15 are read. The code passes when row 0 reads all zeros and row 15 reads all ones.
3. The chosen code is the midpoint of the lowest and highest passing codes, rounded down. When no code passes, the search keeps the design-centre code 9.
4. The tester programs the chosen code into TRIM and leaves test mode.

The search raises three flags:

| flag | set when |
|---|---|
| EMPTY | no code passes |
| EDGE | the window reaches code 0 or code 15 |
| BROKEN | the passing codes do not form one unbroken window |

The search overwrites rows 0 and 15. The trim testbench also prints the reference error at the design-centre code, which is reported below as the error before trim.

## Results

Every table and plot below is written by scripts/datasheet.py from the records in doc/records, and each names the run that made its figures. The records are written by scripts/record.py from the last `signoff run` of both configurations, from the printouts of `make corners` and from the sample folders of `make mc`. Each figure is one of:

- model: from the real-number model
- schematic: no drawn cell is in the testbench
- column extracted: the drawn column is simulated from its extraction, while the decoder, control, reference, write drivers and registers stay schematic (signoff's own table calls these "on the schematic", because only the column is drawn)
- layout: the testbench holds the drawn column alone
- model against column extracted: the real-number model, fitted from block testbenches at the same corner, compared with a one-column slice that holds the extracted column
- RTL and model (Icarus), RTL (Icarus): the trim search's own testbenches, with no process corner
- standard cells (OpenROAD): the trim search after the kit's stock flow on sky130hd, timed at its slow and fast corners

A row with no figure is shown as not run, and it is never counted as met. The margin is the distance from the figure to the specification's limit, positive where the limit is met.

### Specification

<!-- generated by scripts/datasheet.py: rows -->
Sign-off verdicts of CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards): eggbit FAIL, eggbit_column PASS.

| row | about and conditions | limit | figure | margin to the limit | status | netlist | run |
|---|---|---|---|---|---|---|---|
| function_tt | checkerboard and inverse on all 256 bits at 25 MHz, with the code the trim search chose in the same run (transistors, whole macro). At tt. | at most 0 bits | 0 bits at tt | +0 bits | met | column extracted | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| function | checkerboard and inverse on all 256 bits at 25 MHz, with the code the trim search chose at that corner (transistors, whole macro). At every corner (tt, ss_cold, ff_hot, fs_cold, sf_hot). | at most 0 bits | 0 bits at tt, worst of 5 | +0 bits | met | column extracted | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| access | clock edge to valid data, worse of 0 and 85 C (extracted column, rest of the macro as loads). At ss_cold, 0 and 85 C. | at most 10 ns | 8.550 ns at ss_cold, 0 C, worst of 2 | +1.450 ns | met | column extracted | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| read_margin | bitline-to-reference difference at the sense edge, net of the sample's comparator offset, worse of stored 0 and 1, code from the search on the nominal macro (extracted column). At ss_cold, 0 and 85 C, 40 samples. | at least 40 mV | no value: a run of the row failed |  | not judged |  | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| reference_error | trimmed reference against the midpoint of the stored-0 and stored-1 bitline levels at the sense edge, at 1.35 V (transistors). At every corner (tt, ss_cold, ff_hot, fs_cold, sf_hot), 1.35 V. | at most 20 mV | 8.966 mV at ff_hot, 1.35 V, worst of 5 | +11.03 mV | met | column extracted | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| hold_margin | hold static noise margin, smaller lobe of the butterfly (schematic cell). At ss_cold and ff_hot, 1.35 V, 85 C, 40 samples. | at least 250 mV | 501.9 mV at ff_hot, 85 C, 1.35 V, sample 18, worst of 80 | +251.9 mV | met | schematic | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| power | supply power at 25 MHz with alternating checkerboard reads and writes (transistors, whole macro). At tt. | at most 0.3 mW | 0.2939 mW at tt | +0.006101 mW | met | column extracted | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| low_voltage_margin | read margin of each of 40 samples at 1.2 V (extracted column). At tt, 1.2 V, 40 samples. | at least 0 mV | 44.98 mV at tt, 1.2 V, sample 18, worst of 40 | +44.98 mV | met (stretch) | column extracted | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| low_voltage_reads | wrong reads of each of 40 samples at 1.2 V (extracted column). At tt, 1.2 V, 40 samples. | at most 0 bits | 0 bits at tt, 1.2 V, sample 1, worst of 40 | +0 bits | met (stretch) | column extracted | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| standby_leakage | supply current with the clock stopped and the macro deselected (transistors, whole macro). At ff_hot. | at most 5 uA | 13.50 uA at ff_hot | -8.504 uA | missed (stretch) | column extracted | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| model_agreement | read access time of the real-number model against the schematic's, from block benches at the same corner. At every corner (tt, ss_cold, ff_hot, fs_cold, sf_hot). | at most 15% | 2.763% at ss_cold, worst of 5 | +12.24% | met | model against column extracted | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| trim_bench | self-checking bench of the trim search around the model (Icarus). At tt. | at most 0 | 0 at tt | +0 | met | RTL and model (Icarus) | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| trim_reset | outputs that are unknown after reset (Icarus). At tt. | at most 0 | 0 at tt | +0 | met | RTL (Icarus) | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| trim_routed | violations after detailed routing in the kit's stock OpenROAD flow. At tt. | at most 0 | 0 at tt | +0 | met | standard cells (OpenROAD) | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| trim_setup_slow | worst setup slack at the slow corner with a 5% derate. At tt. | at least 0 ns | 0.8981 ns at tt | +0.8981 ns | met | standard cells (OpenROAD) | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| trim_hold_slow | worst hold slack at the slow corner with a 5% derate. At tt. | at least 0 ns | 1.440 ns at tt | +1.440 ns | met | standard cells (OpenROAD) | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| trim_setup_fast | worst setup slack at the fast corner with a 5% derate. At tt. | at least 0 ns | 8.623 ns at tt | +8.623 ns | met | standard cells (OpenROAD) | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| trim_hold_fast | worst hold slack at the fast corner with a 5% derate. At tt. | at least 0 ns | 0.2024 ns at tt | +0.2024 ns | met | standard cells (OpenROAD) | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| trim_derate | on-chip variation derate applied early and late in the flow's timing. At tt. | at least 5% | 5% at tt | +0% | met | standard cells (OpenROAD) | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| column_read_margin | bitline-to-reference difference at the sense edge on the drawn column alone, without mismatch, worse of stored 0 and 1, at the code centred between the column's own window edges (extracted column). At every corner (tt, ss_cold, ff_hot). | at least 40 mV | 91.13 mV at ss_cold, worst of 3 | +51.13 mV | met | layout | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |

Runs that gave no value in CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards), with the bench's message:

- margin ss_cold_temp_85_sample_10: margin: a trial read 1 at -23.66 mV over REFC, above one that read 0 at -38.36 mV

Rows without a figure in CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards), with the reason that the report of CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) gives:

- read_margin: 1 of 80 runs gave no value: at ss_cold temp=85 sample 10, the command of bench margin exited with 1: margin: a trial read 1 at -23.66 mV over REFC, above one that read 0 at -38.36 mV; see build/signoff/eggbit/spec/margin/ss_cold_temp_85_sample_10/command.log

Other open items of CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards):

| configuration | check | item | status | signoff's text | pending |
|---|---|---|---|---|---|
| eggbit | faults | bitcell_pullup_gate | fail | no item of spec:hold_margin went from pass to fail; see build/signoff/eggbit/faults/bitcell_pullup_gate | listed miss: a diode-connected Q-side pull-up (gate on its own drain) leaves the hold butterfly at 337.2 mV (ss, 1.35 V, 85 C) and 319.7 mV (ff, 1.35 V, 85 C), above the specification's 250 mV (row hold_margin), so the hold row does not see this slip (signoff sim signoff/eggbit.toml hold --corner C --samples 0 --at vdd=1.35 --at temp=85 on the patched copy) |
| eggbit | faults | track_stack_length | fail | no item of spec:model_agreement went from pass to fail; see build/signoff/eggbit/faults/track_stack_length | listed miss: a read-stack copy in the tracking stage drawn at L 0.15 instead of 2 moves the model's fitted t_sae_ns from 2.406 to 2.298 and slew_v_per_ns from 0.1857 to 0.1654 at tt (6.00 to 5.82 ns and 0.0699 to 0.0657 at ss_cold), and the swing at the sense edge from 222 to 179 mV at tt, but the model follows the change, so model_agreement stays met (1.1% at tt, 3.2% at ss_cold); no row of the specification bounds the swing alone (signoff sim signoff/eggbit.toml model --corner C on the patched copy) |
<!-- end of rows -->

### Read margin

<!-- generated by scripts/datasheet.py: margin -->
| condition | rows | samples | search code | margin, least to greatest | offset sigma | wrong reads |
|---|---|---|---|---|---|---|
| ss_cold, 0 C | none with a value in this run | 40 | 7 | 66.04 to 92.11 mV | 9.576 mV | 0 |
| ss_cold, 85 C | none with a value in this run | 39 | 8 | 46.62 to 74.51 mV | 6.999 mV | 0 |
| tt, 1.2 V | low_voltage_margin, low_voltage_reads | 40 | 8 | 44.98 to 74.15 mV | 7.952 mV | 0 |

![Read margin of every sample](plots/read_margin.png)

Read margin of every margin-bench sample, from doc/records/margin_samples.csv (CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards)). The offset sigma is the sample standard deviation of the offsets that the bench found.
<!-- end of margin -->

### Read margin with more samples

`make mc` runs the same margin bench outside CI, with `MC_SAMPLES` fixed-seed samples (200 unless set) at ss_cold, 1.35 V and 0 C, at ss_cold, 1.35 V and 85 C, and at tt and 1.2 V. A run can be stopped before every sample has finished. A sample has no result when its folder holds no log, or a log that ends before the margin lines (a sample stopped, still running or never started). Such samples are counted in the table and left out of the statistics and the plot. `make record` prints the first line of any such log that holds other text, such as an error of the bench.

Every condition is counted against the specification's read margin limit, although the read_margin row applies at ss_cold only. At tt and 1.2 V the specification's own limit is at least 0 mV (row low_voltage_margin, a stretch goal), and the count there is for comparison.

<!-- generated by scripts/datasheet.py: mc -->
ss_cold, 0 C, 1.35 V:

| figure | value |
|---|---|
| samples done | 66 |
| samples without a result | 3 |
| worst margin | 53.12 mV at sample 51 |
| mean margin | 81.15 mV |
| margin sigma | 8.042 mV |
| mean offset | 6.060 mV |
| offset sigma | 10.29 mV |
| samples below the specification's 40 mV | 0 |
| samples with wrong reads | 0 |

![Read margin of every finished make mc sample](plots/mc_margin.png)

From doc/records/mc_samples.csv (make mc on commit 661a600 at ss_cold 0 C only, stopped after 69 of 200 samples had started). Each sigma is the sample standard deviation over the finished samples.
<!-- end of mc -->

### Trim windows

The error after trim is taken on column 0 at the sense edge of a read of row 0 (stored 0) and a read of row 15 (stored 1) at the chosen code: it is the distance from the mean of REFC in the two reads to the midpoint of the two RBL levels, |(REFC0 + REFC1)/2 - (RBL0 + RBL1)/2|. The error before trim is taken in the same way at the design-centre code 9. REFC itself moves with its own bitline's data, so it is not the same in the two reads, as the two REFC columns of the levels table below show. One of the two reads therefore sees its REFC further from the midpoint than the error says, by half the difference of those columns.

<!-- generated by scripts/datasheet.py: trim -->
Searches of the trim bench at 1.35 V and of the macro bench at each corner's own supply (CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards)). Each window holds the codes at which the search on the nominal macro read all 16 bits of row 0 as 0 and of row 15 as 1, and the levels in the second table are those of column 0. Both decks take a 4 ns maximum time step. With a finer step an edge that lies a few millivolts from a code boundary can move by one code, and the chosen code, the rounded-down midpoint of the edges, with it. A change of integration method alone moved the lower edge of the margin bench's search by one code (the note Margin search on the trapezoidal rule). Neither deck has been run here at a finer step.

| trim bench | code | window | flags | macro bench | code | window | flags | wrong bits |
|---|---|---|---|---|---|---|---|---|
| tt, 1.35 V | 9 | 4 to 14 | none | 1.8 V, 27 C | 9 | 5 to 13 | none | 0 in 32 reads |
| ss_cold, 1.35 V | 8 | 3 to 14 | none | 1.35 V, 0 C | 8 | 3 to 14 | none | 0 in 32 reads |
| ff_hot, 1.35 V | 9 | 6 to 13 | none | 1.95 V, 85 C | 10 | 6 to 14 | none | 0 in 32 reads |
| fs_cold, 1.35 V | 10 | 6 to 14 | none | 1.35 V, 0 C | 10 | 6 to 14 | none | 0 in 32 reads |
| sf_hot, 1.35 V | 9 | 5 to 13 | none | 1.35 V, 85 C | 9 | 5 to 13 | none | 0 in 32 reads |

Levels at the sense edge in the trim bench (CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards)):

| corner | swing | stored-0 lift | RBL, stored 0 | RBL, stored 1 | REFC, stored 0 | REFC, stored 1 | error after trim | error before trim |
|---|---|---|---|---|---|---|---|---|
| tt, 1.35 V | 164.1 mV | 25.95 mV | 1.376 V | 1.212 V | 1.297 V | 1.286 V | 2.515 mV | 2.756 mV |
| ss_cold, 1.35 V | 189.3 mV | 24.24 mV | 1.374 V | 1.185 V | 1.271 V | 1.274 V | 7.221 mV | 2.790 mV |
| ff_hot, 1.35 V | 130.9 mV | 27.55 mV | 1.378 V | 1.247 V | 1.308 V | 1.298 V | 8.966 mV | 9.364 mV |
| fs_cold, 1.35 V | 149.3 mV | 28.09 mV | 1.378 V | 1.229 V | 1.317 V | 1.291 V | 0.6480 mV | 8.159 mV |
| sf_hot, 1.35 V | 170.7 mV | 30.10 mV | 1.380 V | 1.209 V | 1.298 V | 1.279 V | 6.184 mV | 6.234 mV |

![Trim window and chosen code at each corner](plots/trim_window.png)

Passing window and chosen code at each corner, from doc/records/trim_windows.csv and doc/records/macro_search.csv (CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards)).
<!-- end of trim -->

### Supply, temperature and devices

`make corners` runs the access and macro testbenches at ss, tt and ff devices, 1.35 and 1.95 V, and 0 and 85 C, outside CI. The devices take the passives of their configuration's corner (high at ss_cold, low at ff_hot). A cell is green when its figure meets the specification's limit for the access or function row and red when it does not or its run failed.

<!-- generated by scripts/datasheet.py: shmoo -->
The table holds 24 of 24 cells, from make corners on the design of commit b907784.

| devices | supply | access at 0 C | macro at 0 C | access at 85 C | macro at 85 C |
|---|---|---|---|---|---|
| ss | 1.35 V | 8.550 ns | pass | 7.800 ns | pass |
| ss | 1.95 V | 3.529 ns | pass | 3.836 ns | pass |
| tt | 1.35 V | 6.754 ns | pass | 6.274 ns | pass |
| tt | 1.95 V | 3.031 ns | pass | 3.237 ns | pass |
| ff | 1.35 V | 5.350 ns | pass | 5.065 ns | pass |
| ff | 1.95 V | 2.651 ns | pass | 2.805 ns | pass |

![Shmoo of supply against temperature and devices](plots/shmoo.png)

![Access time at each corner and supply](plots/access.png)

Both plots from doc/records/corners.csv (make corners on the design of commit b907784).
<!-- end of shmoo -->

### Drawn column

The column layout below is drawn by layout/eggbit_column.tcl and plotted by scripts/layout_png.py, with wells, diffusion, poly, li and the three metals shown.

![Layout of the drawn column](column_layout.png)

<!-- generated by scripts/datasheet.py: layout -->
| figure | value | configuration | run |
|---|---|---|---|
| area of the drawn column | 1420 um2 | eggbit_column | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
| wiring capacitance extracted from the drawn column | 307.9 fF | eggbit_column | CI on commit eceda4c (one read_margin sample gave no value, column configuration run by hand on the same clone afterwards) |
<!-- end of layout -->

## Regenerating

The records and plots are committed with their generators. After a `signoff run` of both configurations:

```
make record RUN="CI on commit abc1234"
make datasheet
```

`make record` refuses to run without RUN and stops with the name of any missing report, figure or log line. It reads build/signoff by default (`SIGNOFF_BUILD`). When build/corners exists (`CORNERS_BUILD`) it also records the corners, which need their own run name in `CORNERS_RUN`, because they are seldom run on the state of the sign-off run. Without that folder the corners record is kept as it was. In the same way, build/mc (`MC_BUILD`) is recorded when it exists, with its run name in `MC_RUN` (for example `MC_RUN="make mc on commit abc1234, stopped after 120 samples"`), and the mc record is kept as it was when the folder is missing. A sample folder whose log holds some but not all of the figure lines stops the record, unless the log holds the five trim search lines and nothing else, which is what a sample stopped during its second ngspice run leaves. `make datasheet` reads only doc/records and the two limits files. It stops with the name of any missing or garbled record before it writes anything, and it rewrites only the text between the markers in this file.
