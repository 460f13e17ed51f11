* a capacitor whose value is not a number
C0 left/RBL left/REFC 0.2f
C1 left/REFC right/RBL many
C2 right/RBL right/REFC 0.1f
