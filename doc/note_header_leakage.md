# Reference header leakage at ff_hot

The ff_hot run of the reference testbench (benches/reference.sp) drew 2.6 uA from VDD in standby. Almost all of it flowed through the string header, a 40 um pfet_01v8 at minimum length, because that device leaks about 35 nA per um at ff, 1.95 V and 85 C.

We changed the header to pfet_01v8_hvt, which leaks 0.6 nA at 120 um in the same corner. It was widened from 40 to 120 um at the same time, so that its on-resistance (35 to 75 ohm) stays a small and steady share of the string and the shortened top unit can absorb it. Standby current at ff_hot is now 1.2 uA, and all of that is leakage of the decoder's gate cells.
