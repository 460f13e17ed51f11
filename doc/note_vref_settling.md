# VREF settling at ss_cold

The first ss_cold run of the reference testbench (benches/reference.sp) gave a time constant of 5.85 ns at code 0 after the 15-to-0 code step, against a budget of 5 ns, and 32.9 ns to settle within 1 mV. VREF then carried a 14 x 14 um MIM capacitor (400 fF nominal), sized as the whole capacitance of 16 read bitlines on its own.

The capacitor is not alone on the node. The 16 pass gates, the string behind the selected tap, the 16 comparator inputs and the route add about 300 fF, and the high capacitor corner of ss_cold raises the MIM by 13%. The node held about 750 fF behind 8.5 kohm.

We cut the MIM to 10 x 10 um (200 fF nominal). The node total is now about 510 fF at tt and 530 fF at ss_cold, which is still about 16 bitlines, and the time constant at ss_cold is 4.15 ns.

That figure is from the first cut. With the column references and the resized comparator, whose 8/1 um input pairs load the bus, the same testbench gives 7.59 ns at ss_cold (`signoff sim signoff/eggbit_crossings.toml reference --corner ss_cold`, recorded in the note Block benches at the crossings), so the 5 ns budget is open again in the pending list. A copy of that deck without the comparator inputs gave 5.90 ns.
