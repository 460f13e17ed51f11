* only one column, so no neighbour
C0 left/RBL left/REFC 0.2f
C1 left/RBL 0 10f
C2 left/REFC 0 10f
