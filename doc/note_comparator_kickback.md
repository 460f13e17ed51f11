# Comparator kickback on the shared reference

The first sense testbench (benches/sense.sp, 16 comparators on one reference at code 9, each RBL on 25 fF) could not resolve 20 mV at tt. The comparator then had an 8/1 um input pair and a 0.84/0.5 um tail switch. When SAE rose, the tail node fell from about VREF - Vt to ground and the input devices went into strong inversion, so each drew its channel charge (about 80 fC) from its own input. Each RBL fell by about 0.7 V and VREF by about as much, but not at the same rate, because VREF holds 16 gates on a 200 fF capacitor while an RBL holds one gate on 25 fF. During the decision the difference reached 10 to 20 mV, more than the input signal. Reset kicked both nodes back up by as much again.

We ran the same 16 columns outside the benches at tt with edges at -20, +20, -8, +8, -4, +4, -2 and +2 mV, adding capacitance on VREF to see how closely the two sides must match. With the 8/1 pair, OUTN won every edge with nothing added and OUTP won every edge with 800 fF added. With a 4/1 pair and the same tail, 200 fF more on VREF again moved the threshold by more than 30 mV. Matching the capacitance of VREF to 16 bitlines cannot hold to a femtofarad across corners, so the fix has to shrink the kick itself.

We cut the input pair to 4/1 um and the tail to 0.42/1 um. The starved tail keeps the pair at low overdrive until the latch has fired, so the tail node falls little during the decision, the gate charge moved is small, and the first stage has more gain. At tt the threshold then sat between +1.3 and +5.3 mV (RBL above VREF), and each edge of 5.3 mV or more resolved correctly. A systematic offset of this kind is the same in all 16 columns, so the trim search takes it out of the read margin, but it still adds to the reference error after trim.
