# Read stack length

We first drew both read devices with L 3 (W 0.42). Their read-current sigma was 1.0% of the mean at ss, 1.35 V, 0 C, but a one-column transient at that corner, run outside the benches (16 cells, the precharge, 25 fF on RBL, RWL driven through 1 kohm into 150 fF), put the stored-0 and stored-1 RBL levels 200 mV apart only 2.4 ns after RWL crossed half VDD. That uses the whole RWL-to-SAE step of the access budget (2.5 ns), because the stack gave only 3.7 uA into about 30 fF.

With L 2 the levels are 200 mV apart about 1.5 ns after RWL at the same corner. The bitcell_read bench gives 5.45 uA with a sigma of 1.3% of the mean over 40 samples, and each cell loads its RWL with 3.3 fF.
