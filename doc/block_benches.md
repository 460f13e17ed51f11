# Block benches

Block benches are the decks used while designing each leaf; they print figures that no specification row judges. Every figure below comes from the schematic and names its run, `signoff sim signoff/eggbit.toml BENCH --corner CORNER` (with `--samples 40` where a spread is given). Runs of the first cut, December 2026.

| bench | what it shows | corner | figures | run |
|---|---|---|---|---|
| bitcell_read | read current of one cell and its spread; leakage of an unselected cell; cell loads on RBL, RWL and WWL | ss_cold, 40 samples | read current 5.33 to 5.66 uA, sigma 0.070 uA (1.3% of the mean); an idle cell storing 1 draws 1.4 pA from RBL and 8.2 pA in all; RWL load 3.31 to 3.34 fF, WWL load 0.73 to 0.74 fF, RBL load 0.32 fF a cell | `bitcell_read --corner ss_cold --samples 40` |
| write_time | WWL edge to the cell's flip, from the write driver | fs_cold | 0.67 ns writing 1, 0.58 ns writing 0 | `write_time --corner fs_cold` |
| precharge | RBL restore after a full discharge; kick above VDD at the end of precharge and at the wordline edge | sf_hot | restore to within 5 mV in 3.95 ns; kick 6.9 mV; stored-0 RBL 18.1 mV above VDD at the sense edge | `precharge --corner sf_hot` |
| sense | 16 comparators on one reference: decision and latch delay, energy a decision, input offset from a 2 mV staircase | tt | decision 0.935 ns, latch 0.238 ns after SAE; 755 fJ a decision (150.9 uW for 16 columns at 25 MHz); threshold +0.25 mV (RBL above VREF) | `sense --corner tt` |
| reference | string current, tap steps, settling after a code step and after wake-up, standby current, with 16 comparators as the VREF load | tt | 44.3 uA (79.7 uW); steps 20.1 to 20.7 mV (largest tap error 0.65 mV); time constant 2.78 ns; settled within 1 mV 17.3 ns after a 15-to-0 step; wake-up 18.1 ns; 11.0 nA in standby | `reference --corner tt` |
| gates | delays of the gate cells and the flip-flop into a fan-out of four | tt | inverter 56 ps, NAND2 50 ps, NOR3 80 ps, flip-flop clock to Q 222 ps | `gates --corner tt` |

The sense figures come from a run of the same comparator made before this page was written (305 s of CPU); the others were run for it. Energy a decision is well above the budget of the Eggbit architecture (section Blocks and budgets, Power at tt, 1.8 V, 27 C, 25 MHz: 35 uW for the 16 comparators and latches, about 175 fJ a decision): the second stage's switches (MS1, MS2, driven by the first stage's drains) and its latch conduct at once while those drains fall slowly through the starved tail. The whole-macro power row carries it (see the power figure in the README).
