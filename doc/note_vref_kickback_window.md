# The trim window reaches code 0

In the trim bench at tt, 1.35 V (run `signoff run signoff/eggbit.toml -j 6` on this design state, stopped before its end), the search found every code from 0 to 13 passing, raised EDGE and chose code 6. The reference then lay 55.4 mV from the midpoint of the bitline levels, against the specification's 20 mV. The same bench at the other four corners (`signoff sim signoff/eggbit.toml trim --corner C`) found windows of 0 to 12 or 13, chose code 6 each time and missed by 37.0 mV (ss_cold) to 74.8 mV (ff_hot). The margin bench at ss, 1.35 V, 0 C found the same kind of window on the slice (0 to 12, code 6) and margins of +3.3 and -8.0 mV in two samples.

Code 0 is 82.75% of VDD, 1.117 V at 1.35 V, and a stored 1 leaves its bitline at about 1.20 V at the sense edge, so code 0 should fail every stored 1. The trim bench's own records show that VREF moves with the data read. At code 6 VREF stood at 1.212 V at the sense edge while row 0 (all zeros) was read, but at 1.252 V while row 15 (all ones) was read: 40 mV higher. At the design-centre code 9 the two reads differed by 7 mV only (1.259 and 1.252 V). The runs so far do not show the mechanism; the likely one, not yet checked by a run of its own, is the comparators' kick on the shared node. With all 16 bitlines close to VREF, the 16 first stages stay balanced for longer and their drains swing further, and the charge that each cycle's decision and reset couple through the input devices' gate-drain and gate-source capacitance is left on VREF at the next sense edge. The closer the bitlines sit to VREF, the larger that charge, so a low code can read ones correctly that it should not, and the passing window runs down to code 0.

Not fixed yet. The kick has to be taken off the shared node (a switch or a small preamplifier between VREF and each comparator, or a comparator whose input pair does not see its drains fall before the decision), or the reference range moved down far enough that the window has a lower edge in spite of it. The rows reference_error and read_margin stay pending on this.
