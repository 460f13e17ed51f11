# Block benches at the crossings

The locked corners pair each device corner with one supply, one temperature and one passive corner: ss at 1.35 V and 0 C with high resistors and capacitors, ff at 1.95 V and 85 C with low ones. The specification's ranges (1.35 to 1.95 V, 0 to 85 C) allow other combinations, and a block can fail at one of them while it passes at all five locked corners. We ran each block's shortest testbench once at five such crossings, and at the locked ss_cold and ff_hot for comparison. CI does not run them.

## Corners

The crossings are defined in `signoff/eggbit_crossings.toml`, which includes `signoff/eggbit.toml` and adds five corners.

| corner | devices | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold (locked) | ss | 1.35 V | 0 C | high |
| ff_hot (locked) | ff | 1.95 V | 85 C | low |
| ss_cold_low_rc | ss | 1.35 V | 0 C | low |
| ff_hot_high_rc | ff | 1.95 V | 85 C | high |
| ff_hot_low_supply | ff | 1.35 V | 85 C | low |
| fs_cold_low_rc | fs | 1.35 V | 0 C | low |
| sf_hot_high_rc | sf | 1.35 V | 85 C | high |

ss_cold_low_rc and ff_hot_high_rc set the passives against the transistors, and ff_hot_low_supply puts fast, hot devices at the low supply. The last two move the passives of the locked fs_cold and sf_hot, which are typical there, to an extreme.

Of the cells in these testbenches, only the reference holds kit passives (the res_high_po string and the 10 x 10 um MIM capacitor on VREF). The decks' wire loads are plain capacitors, and the parasitics of the extracted column do not follow the corner. The passive corner therefore moves only the reference and refc benches. The other six gave exactly the same figures at ss_cold_low_rc as at ss_cold, and at ff_hot_high_rc as at ff_hot.

## How the runs were made

- Each run is one `signoff sim` from the project's root, with one ngspice thread and at most two runs at once beside other simulations on the 8-core machine. The commands are listed with the results.
- The leaf cells are schematics. The refc bench simulates the extracted drawn column, as the configuration sets for every bench that instantiates it. The refc figures come from the committed deck, whose SAE is driven by one wordline driver.
- A figure comes from one run without mismatch unless its line says otherwise. With `--samples 0` the hold bench runs at the corner's own supply and temperature. With `--samples 40` signoff applies the hold_margin row's conditions (1.35 V, 85 C), whatever the corner.
- CPU time is the user plus system time of the whole `signoff sim` command, measured with `/usr/bin/time`.

## Block budgets

The figures are held to the budgets of the Eggbit architecture (section Blocks and budgets, and the sections on the reference window and access time) and of the design review. Most are stated at one locked corner. At a crossing we hold the block to the same number.

| bench | budget |
|---|---|
| bitcell_read | leakage of an idle cell at most 10 nA; read-current sigma at most 3% of the mean (40 samples) |
| write_time | the cell flips within 3 ns of WWL |
| precharge | RBL within 5 mV of VDD when PRE_B rises; a stored-0 RBL at most 1.5% of VDD above VDD at the sense edge |
| sense | decision within 1 ns at 20 mV; SR latch and Q driver within 0.7 ns; systematic offset at most 3 mV, offset sigma at most 4 mV. The 200 fJ energy budget holds at tt only, so the energy is printed and not judged. |
| reference | step 1.15% of VDD; time constant at most 5 ns at code 0 (design review); a one-code step settled within 0.5 mV by the end of the next 20 ns low phase; wake-up settled within 1 mV in 60 ns |
| refc | REFC at the sense edge moves at most 2 mV with the other columns' data; REFC's lift within half a step of the stored-0 lift; no wrong read |
| gates | no budget of its own (the access bench times the decoder). The flip-flop and latch must capture the right data. |
| hold | at least 300 mV for the nominal cell; the specification's row asks for 250 mV in each of 40 samples at 1.35 V, 85 C |

The reference bench prints settling to 1 mV only. A one-code step is therefore judged at 1 mV against the 20 ns low phase, which is looser than the budget.

## Results

In the command column, `sim B C` stands for `signoff sim signoff/eggbit_crossings.toml B --corner C -j 1 --out /tmp/crossings/B_C`. Further options stood before `--out`, and a folder suffix is appended to the name of the `--out` folder. The run folders are not kept.

### Bitcell, write, precharge

| bench | corner | figures | budget | command |
|---|---|---|---|---|
| bitcell_read | ss_cold | read 5.45 uA; idle cell 0.0082 nA (0.0014 nA from RBL); RBL 0.320 fF, RWL 3.33 fF a cell | met | `sim bitcell_read ss_cold` |
| bitcell_read | ff_hot | read 16.09 uA; idle cell 0.663 nA (0.0060 nA from RBL); RBL 0.253 fF, RWL 3.51 fF | met | `sim bitcell_read ff_hot` |
| bitcell_read | ss_cold_low_rc | as ss_cold | met | `sim bitcell_read ss_cold_low_rc` |
| bitcell_read | ff_hot_high_rc | as ff_hot | met | `sim bitcell_read ff_hot_high_rc` |
| bitcell_read | ff_hot_low_supply | read 6.25 uA; idle cell 0.392 nA (0.0049 nA from RBL); RBL 0.270 fF, RWL 3.38 fF | met | `sim bitcell_read ff_hot_low_supply` |
| bitcell_read | fs_cold_low_rc | read 5.80 uA; idle cell 0.0125 nA (0.0014 nA from RBL); RBL 0.336 fF, RWL 3.26 fF | met | `sim bitcell_read fs_cold_low_rc` |
| bitcell_read | sf_hot_high_rc | read 5.85 uA; idle cell 0.048 nA (0.0068 nA from RBL); RBL 0.253 fF, RWL 3.44 fF | met | `sim bitcell_read sf_hot_high_rc` |
| bitcell_read, 40 samples | ff_hot_low_supply | read 6.01 to 6.40 uA, sigma 0.079 uA (1.27% of the mean, 6.23 uA); idle cell at most 0.70 nA | met | `sim bitcell_read ff_hot_low_supply --samples 40 --seed 1`, folder suffix `_samples40` |
| bitcell_read, 40 samples | fs_cold_low_rc | read 5.54 to 5.97 uA, sigma 0.088 uA (1.53% of 5.79 uA); idle cell at most 0.019 nA | met | `sim bitcell_read fs_cold_low_rc --samples 40 --seed 1`, folder suffix `_samples40` |
| bitcell_read, 40 samples | sf_hot_high_rc | read 5.63 to 5.99 uA, sigma 0.073 uA (1.25% of 5.83 uA); idle cell at most 0.20 nA | met | `sim bitcell_read sf_hot_high_rc --samples 40 --seed 1`, folder suffix `_samples40` |
| write_time | ss_cold | writing 1 0.826 ns, writing 0 0.488 ns | met | `sim write_time ss_cold` |
| write_time | ff_hot | 0.332 ns, 0.226 ns | met | `sim write_time ff_hot` |
| write_time | ss_cold_low_rc | as ss_cold | met | `sim write_time ss_cold_low_rc` |
| write_time | ff_hot_high_rc | as ff_hot | met | `sim write_time ff_hot_high_rc` |
| write_time | ff_hot_low_supply | 0.549 ns, 0.381 ns | met | `sim write_time ff_hot_low_supply` |
| write_time | fs_cold_low_rc | 0.674 ns, 0.581 ns | met | `sim write_time fs_cold_low_rc` |
| write_time | sf_hot_high_rc | 0.697 ns, 0.337 ns | met | `sim write_time sf_hot_high_rc` |
| precharge | ss_cold | restore 4.65 ns; deficit 0.0004 mV; kick 6.2 mV; stored-0 RBL 16.6 mV above VDD (limit 20.3 mV) | met | `sim precharge ss_cold` |
| precharge | ff_hot | 1.82 ns; 0.0009 mV; 13.5 mV; 25.1 mV (limit 29.3 mV) | met | `sim precharge ff_hot` |
| precharge | ss_cold_low_rc | as ss_cold | met | `sim precharge ss_cold_low_rc` |
| precharge | ff_hot_high_rc | as ff_hot | met | `sim precharge ff_hot_high_rc` |
| precharge | ff_hot_low_supply | 2.55 ns; 0.0010 mV; 8.6 mV; 20.0 mV (limit 20.3 mV) | met, 0.3 mV to spare | `sim precharge ff_hot_low_supply` |
| precharge | fs_cold_low_rc | 2.91 ns; 0.0003 mV; 7.9 mV; 18.4 mV | met | `sim precharge fs_cold_low_rc` |
| precharge | sf_hot_high_rc | 3.95 ns; 0.0020 mV; 6.9 mV; 18.1 mV | met | `sim precharge sf_hot_high_rc` |

### Comparator, gates, hold

| bench | corner | figures | budget | command |
|---|---|---|---|---|
| sense | ss_cold | decision 0.880 ns, latch 0.612 ns; offset -0.92 mV; 151 fJ a decision | met | `sim sense ss_cold` |
| sense | ff_hot | 0.443 ns, 0.193 ns; -0.94 mV; 435 fJ | met | `sim sense ff_hot` |
| sense | ss_cold_low_rc | as ss_cold | met | `sim sense ss_cold_low_rc` |
| sense | ff_hot_high_rc | as ff_hot | met | `sim sense ff_hot_high_rc` |
| sense | ff_hot_low_supply | 0.867 ns, 0.362 ns; +1.01 mV; 200 fJ | met | `sim sense ff_hot_low_supply` |
| sense | fs_cold_low_rc | 0.751 ns, 0.485 ns; +1.01 mV; 171 fJ | met | `sim sense fs_cold_low_rc` |
| sense | sf_hot_high_rc | 0.821 ns, 0.425 ns; -0.93 mV; 170 fJ | met | `sim sense sf_hot_high_rc` |
| sense, 20 samples | ff_hot_low_supply | decision 0.836 to 0.891 ns, latch 0.351 to 0.385 ns; offset -8.6 to +6.8 mV, mean -0.56 mV, sigma 3.57 mV | met | `sim sense ff_hot_low_supply --samples 20 --seed 1`, folder suffix `_samples20` |
| sense, 20 samples | fs_cold_low_rc | 0.738 to 0.793 ns, 0.470 to 0.522 ns; -10.5 to +6.8 mV, mean -0.66 mV, sigma 3.97 mV | met, at the limit | `sim sense fs_cold_low_rc --samples 20 --seed 1`, folder suffix `_samples20` |
| sense, 20 samples | sf_hot_high_rc | 0.803 to 0.869 ns, 0.413 to 0.454 ns; -10.6 to +8.8 mV, mean -0.55 mV, sigma 4.39 mV | missed: offset sigma | `sim sense sf_hot_high_rc --samples 20 --seed 1`, folder suffix `_samples20` |
| gates | ss_cold | inverter 106 ps, NAND2 110 ps, NOR3 160 ps, clock to Q 591 ps; data captured right | works | `sim gates ss_cold` |
| gates | ff_hot | 42, 39, 66, 157 ps; right | works | `sim gates ff_hot` |
| gates | ss_cold_low_rc | as ss_cold | works | `sim gates ss_cold_low_rc` |
| gates | ff_hot_high_rc | as ff_hot | works | `sim gates ff_hot_high_rc` |
| gates | ff_hot_low_supply | 74, 60, 102, 305 ps; right | works | `sim gates ff_hot_low_supply` |
| gates | fs_cold_low_rc | 110, 78, 161, 440 ps; right | works | `sim gates fs_cold_low_rc` |
| gates | sf_hot_high_rc | 69, 82, 101, 375 ps; right | works | `sim gates sf_hot_high_rc` |
| hold | ss_cold | 576.3 mV at 1.35 V, 0 C | met | `sim hold ss_cold --samples 0` |
| hold | ff_hot | 680.9 mV at 1.95 V, 85 C | met | `sim hold ff_hot --samples 0` |
| hold | ss_cold_low_rc | as ss_cold | met | `sim hold ss_cold_low_rc --samples 0` |
| hold | ff_hot_high_rc | as ff_hot | met | `sim hold ff_hot_high_rc --samples 0` |
| hold | ff_hot_low_supply | 548.9 mV | met | `sim hold ff_hot_low_supply --samples 0` |
| hold | fs_cold_low_rc | 589.3 mV | met | `sim hold fs_cold_low_rc --samples 0` |
| hold | sf_hot_high_rc | 507.6 mV | met | `sim hold sf_hot_high_rc --samples 0` |
| hold, 40 samples at 1.35 V, 85 C | ss_cold_low_rc | 534.8 to 589.1 mV, sigma 11.9 mV | met | `sim hold ss_cold_low_rc --samples 40 --seed 1`, folder suffix `_samples40` |
| hold, 40 samples at 1.35 V, 85 C | ff_hot_low_supply | 504.1 to 560.1 mV, sigma 12.7 mV | met | `sim hold ff_hot_low_supply --samples 40 --seed 1`, folder suffix `_samples40` |
| hold, 40 samples at 1.35 V, 85 C | fs_cold_low_rc | 503.8 to 557.6 mV, sigma 13.6 mV | met | `sim hold fs_cold_low_rc --samples 40 --seed 1`, folder suffix `_samples40` |
| hold, 40 samples at 1.35 V, 85 C | sf_hot_high_rc | 459.9 to 539.6 mV, sigma 16.0 mV | met | `sim hold sf_hot_high_rc --samples 40 --seed 1`, folder suffix `_samples40` |

The sense offset is resolved by the bench's 2 mV staircase, so +1.0 and -0.9 mV both mean a threshold within about 1 mV of zero. A sigma from 20 samples is good to about 16%. At fs_cold_low_rc the inverter (110 ps) and NOR3 (161 ps) fall slightly slower than at ss_cold, because the NMOS is as slow in fs as in ss. The decoder's wordline timing is the access bench's to judge.

### Reference and column reference

For the reference, "step" is the mean of the 15 steps with the smallest and largest in parentheses (the target is 15.53 mV at 1.35 V and 22.43 mV at 1.95 V). "One step" is the slowest of the 15 one-code steps to settle within 1 mV, and "15 to 0" the settling of the full-range step, both timed from the TRIM pin. "Wake" is the time from EN to within 1 mV of the code-0 level.

| bench | corner | figures | budget | command |
|---|---|---|---|---|
| reference | ss_cold | step 15.55 mV (15.50 to 16.03); tap error 0.50 mV; string 29.6 uA; time constant 7.59 ns; one step 23.2 ns; 15 to 0 46.7 ns; wake 100.1 ns; standby 0.19 nA | missed: time constant, one step, wake | `sim reference ss_cold` |
| reference | ff_hot | 22.38 mV (21.82 to 22.42); 0.72 mV; 55.3 uA; 4.67 ns; 14.9 ns; 29.2 ns; 19.7 ns; 1224 nA | met | `sim reference ff_hot` |
| reference | ss_cold_low_rc | 15.59 mV (15.50 to 16.73); 1.21 mV; 39.2 uA; 5.85 ns; 18.4 ns; 36.3 ns; 82.0 ns; 0.18 nA | missed: time constant, wake | `sim reference ss_cold_low_rc` |
| reference | ff_hot_high_rc | 22.35 mV (21.38 to 22.42); 1.12 mV; 42.1 uA; 6.36 ns; 20.5 ns; 40.3 ns; 31.0 ns; 1231 nA | missed: time constant, one step | `sim reference ff_hot_high_rc` |
| reference | ff_hot_low_supply | 15.53 mV (15.50 to 15.93); 0.44 mV; 37.9 uA; 5.29 ns; 15.2 ns; 30.8 ns; 23.6 ns; 409 nA | missed: time constant | `sim reference ff_hot_low_supply` |
| reference | fs_cold_low_rc | 15.55 mV (15.51 to 16.03); 0.50 mV; 39.0 uA; 5.41 ns; 15.8 ns; 31.6 ns; 50.3 ns; 3.3 nA | missed: time constant | `sim reference fs_cold_low_rc` |
| reference | sf_hot_high_rc | 15.53 mV (15.51 to 15.66); 0.14 mV; 28.5 uA; 7.31 ns; 21.5 ns; 44.0 ns; 64.7 ns; 18.8 nA | missed: time constant, one step, wake | `sim reference sf_hot_high_rc` |

For the column reference, "move" is the bench's refc_move_mv, the larger spread of REFC within the three stored-0 reads and within the three stored-1 reads. "Lift difference" is REFC's lift less the stored-0 lift, taken as lift_over_zero_mv plus VDD less the printed VREF at the end of the run (vref_end), which stands in for the sampled level. "Drop" is how much lower REFC stands at the first stored-1 read (row 3) than at the last stored-0 read (row 2), beside the fall of RBL between the same two reads.

| bench | corner | figures | budget | command |
|---|---|---|---|---|
| refc | ss_cold | move 2.62 mV (stored 0 1.73, stored 1 2.62); lift difference 0.0 mV; drop 11.4 mV for an 88.0 mV RBL fall; no wrong read | missed: move | `sim refc ss_cold` |
| refc | ff_hot | 1.58 mV (0.12, 1.58); -4.9 mV; 55.3 mV for 484 mV; none | met | `sim refc ff_hot` |
| refc | ss_cold_low_rc | 2.71 mV (0.53, 2.71); 1.0 mV; 11.3 mV for 88.1 mV; none | missed: move | `sim refc ss_cold_low_rc` |
| refc | ff_hot_high_rc | 1.51 mV (0.24, 1.51); -5.4 mV; 55.3 mV for 484 mV; none | met | `sim refc ff_hot_high_rc` |
| refc | ff_hot_low_supply | 2.11 mV (0.18, 2.11); 2.0 mV; 19.3 mV for 142 mV; none | missed: move | `sim refc ff_hot_low_supply` |
| refc | fs_cold_low_rc | 1.76 mV (0.07, 1.76); 1.9 mV; 14.6 mV for 117 mV; none | met | `sim refc fs_cold_low_rc` |
| refc | sf_hot_high_rc | 2.76 mV (1.17, 2.76); 0.5 mV; 16.7 mV for 120 mV; none | missed: move | `sim refc sf_hot_high_rc` |
| refc, schematic column | ss_cold_low_rc | 5.81 mV (0.06, 5.81); -1.9 mV; 24.4 mV for 141 mV; none | missed: move | `sim refc ss_cold_low_rc --schematic`, folder suffix `_schematic` |

## Where blocks miss

Every block works at every crossing: each cell flips, holds and reads, the comparator decides both polarities, the flip-flop and latch capture, and the refc bench reads all six rows right. The reference and the column reference miss their budgets, and both already miss at the locked ss_cold. The comparator's offset sigma is over its budget at sf_hot_high_rc.

**Reference settling.** The time constant at code 0 is over 5 ns at every 1.35 V corner and at ff_hot_high_rc (7.59 ns at ss_cold, 7.31 ns at sf_hot_high_rc). A one-code step takes longer than the 20 ns low phase to come within 1 mV at ss_cold, sf_hot_high_rc and ff_hot_high_rc, so the trim search reads some codes before VREF has settled. The time constant follows the string's resistance. The high-resistance corner cuts the string current from 39.2 to 29.6 uA at ss, 1.35 V, 0 C and raises the time constant from 5.85 to 7.59 ns. At ss_cold the string drives VREF at code 0 from about 6.5 kohm (its tap at 82.75% of a 45.6 kohm string). The selected transmission gate adds about 2.0 kohm there (one-device operating point with the kit's ss models at 0 C). A copy of the ss_cold reference deck with the 16 comparators removed, run by ngspice outside signoff, gave 5.90 ns in place of 7.59 ns, so the 8/1 um input pairs load the bus with about a fifth of its capacitance while the column references sample it.

**Reference wake-up.** Wake-up takes 100.1 ns at ss_cold, 82.0 ns at ss_cold_low_rc and 64.7 ns at sf_hot_high_rc against 60 ns. A copy of the ss_cold deck with VREF's tap and two REFC nodes saved, run by ngspice outside signoff, shows why. The run starts from the standby operating point, with VREF at 0.35 V and both saved REFC nodes at 0.18 V. VREF rises to about 0.95 V by 24 ns and then stays between 0.95 and 0.98 V until 56 ns, while the 16 REFC nodes charge through their PMOS switches at about 20 mV/ns. With VREF near 0.95 V those switches are close to threshold at ss, 0 C, so the bus is held where the string can just supply them. VREF reaches 1 mV of the code-0 level at 100 ns. The same copy without the comparators took 71.7 ns.

**REFC movement with data.** REFC moves 2.1 to 2.8 mV with the other columns' data at ss_cold, ss_cold_low_rc, ff_hot_low_supply and sf_hot_high_rc, against 2 mV. The spread lies in the stored-1 reads. There the column's own RBL fall at the sense edge depends on the row's data (64 to 88 mV at ss_cold_low_rc, smallest for the all-ones row), most likely because the read gates of cells storing 1 load RWL more. REFC follows its own RBL. At every corner it stands 11% to 14% of the RBL fall lower at a stored-1 read than at a stored-0 read, against the 0.16 fF of wire coupling that the extraction gives (about 1%). A copy of the ss_cold_low_rc refc deck with the comparator's first-stage tail saved, run by ngspice outside signoff, shows REFC falling 9.3 mV while RBL falls 96 mV between the end of the lift and the sense edge of the row 3 read, and the tail following RBL from 0.751 to 0.714 V. The waveforms point to the first stage in reset. Its tail switch is off, so the shared tail floats, RBL drags it through one input device's gate capacitance, and the tail drags REFC through the other's. The schematic column shows the same (24.4 mV for a 141 mV fall). The read margin's budget allows 1.7 mV for RBL coupling into REFC, while in this testbench the path takes 11 to 19 mV from a stored-1 read at 1.35 V and 55 mV at 1.95 V.

**Comparator offset.** The offset sigma is 4.39 mV at sf_hot_high_rc against 4 mV, and 3.97 mV at fs_cold_low_rc, from 20 samples each. The note Comparator energy and offset with a private reference already gives 4.95 mV at ss_cold from 40 samples, so the crossings add no new case. The decision stays under 1 ns in every sample.

After these runs the SAE buffer became four wordline drivers wide, in the macro and in the refc testbench. The refc testbench was run again at the two conditions of the Eggbit architecture's bound: REFC moves 2.61 mV at ss_cold and 2.16 mV at ff_hot, both at 1.35 V (`signoff sim signoff/eggbit.toml refc --corner C --at vdd=1.35`), so the miss stands.

## Not run

- The testbenches at tt, which are not crossings.
- The row testbenches (macro, trim, access, power, standby, margin) at the crossings. This pass covers the block testbenches only, and the whole-macro decks take up to 32 minutes of CPU a corner (CPU time of the benches).
- Mismatch runs of the comparator at ss_cold_low_rc and ff_hot_high_rc, which would equal the locked corners, and at any corner with more than 20 samples.
- Read-current samples at ss_cold_low_rc and ff_hot_high_rc, which would equal those of the locked ss_cold and ff_hot because the bitcell holds no passives. Hold samples at ff_hot_high_rc would run at the row's 1.35 V and 85 C and equal the ff_hot_low_supply samples.
- The budgets that no block testbench prints: settling to 0.5 mV after a one-code step, the bus's recovery from the 16 reset kicks, and the decoder's and control's timing.

## CPU time

One run each, user plus system time of the `signoff sim` command.

| bench | CPU time a run | memory |
|---|---|---|
| bitcell_read | 1.2 to 1.5 s; 13.8 to 16.7 s for 40 samples | 0.1 GB |
| write_time | 2.5 to 3.4 s | 0.13 GB |
| precharge | 2.2 to 3.1 s | 0.14 GB |
| gates | 5.9 to 8.7 s | 0.1 GB |
| hold | 1.4 to 1.7 s; 22.0 to 24.2 s for 40 samples | 0.1 GB |
| sense | 40.2 to 51.2 s; 761 to 787 s for 20 samples | 0.1 GB |
| reference | 55.2 to 67.6 s | 0.75 GB |
| refc | 261 to 295 s (272 s with the schematic column) | 1.6 GB |

The runs above are of the design state before the tracking stage's capacitor grew from 1 x 1 um to 2 x 1.45 um and the reference string's units from 2.85 um to 5.13 um long. Of them, only the reference bench at ss_cold was run again on the later state: a time constant of 10.8 ns at code 0 and a wake-up of 116.9 ns (see the note on supply power).
