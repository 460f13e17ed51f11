# Standby leakage at ff_hot

The stretch row standby_leakage asks for at most 5 uA with CE low and the clock stopped, at ff, 1.95 V and 85 C. The design draws 13.5 uA there. With the string header already high-threshold (see the note Reference header leakage at ff_hot), what remains is subthreshold leakage of minimum-length devices.

## Where it goes

We split the macro's supply in a copy of the project, with a 0 V source in front of each block in spice/eggbit_macro.sp and an average of each source's current over the last 200 ns of the standby bench (`signoff sim signoff/eggbit.toml standby --corner ff_hot` on that copy, extracted column).

| block | current at ff_hot |
|---|---|
| row decoder | 4.52 uA |
| 16 columns (cells, precharge, column reference, comparator, latch) | 3.28 uA |
| control | 2.58 uA |
| 16 data registers | 2.14 uA |
| reference (header off) | 0.98 uA |
| write drivers | 0.01 uA |
| total | 13.50 uA |

In standby every wordline is low, so each of the 32 wordline drivers holds its 3 um PMOS off at full VDD, and that is most of the decoder's share. The registers and the clock-gate logic leak through their PMOS in the same way.

## Attempts

Each attempt changes the PMOS of whole leaf cells to pfet_01v8_hvt at the same size, on the copy with the split supply. The access time is from `signoff sim signoff/eggbit.toml access --corner ss_cold --at temp=0 --at vdd=1.35` on the same copy without the split, against 8.55 ns on the design as it stands.

| attempt | cells with high-threshold PMOS | standby at ff_hot | access at ss, 1.35 V, 0 C |
|---|---|---|---|
| 1 | wordline driver (eggbit_wl_driver) | 8.24 uA (decoder 0.41, control 1.42) | not measured: the run was stopped after 24 minutes without a result |
| 2 | as 1, and the flip-flop (eggbit_dff) | 5.44 uA (registers below 0.01) | 9.59 ns |
| 3 | as 2, and the NAND2, NOR3 and inverter cells | 3.56 uA (all blocks but the columns below 0.3) | 10.47 ns, over the specification's 10 ns |

None was taken. Attempt 3 meets the stretch row but misses the access row, and attempt 2 misses the stretch row while leaving 0.41 ns of the 1.45 ns of access margin. The other rows (function, reference_error, read_margin, power) were not run on any attempt. The high-threshold devices slow the decoder and the registers, which lie on the access path, and the wordline driver's rising edge sets when the bitline starts to fall.

What is left after attempt 3 is the columns' 3.28 uA, most of it the 256 bitcells and the comparators, which are drawn. A next step would give the reference's own decoder gates high-threshold PMOS (0.98 uA, off the access path) together with attempt 2, which we estimate at about 4.5 uA, at the access time of attempt 2. It needs cell copies of its own and a full run of every row, and was not tried.
