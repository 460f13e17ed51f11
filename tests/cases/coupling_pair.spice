* two columns, left and right
C0 left/RBL left/REFC 0.2f
C1 left/REFC right/RBL 0.05f
C2 left/RBL VSUBS 9.8f
C3 left/REFC VSUBS 9.75f
C4 right/RBL right/REFC 0.1f
C5 right/RBL VSUBS 9.9f
C6 right/REFC VSUBS 9.9f
C7 right/REFC left/WBL 1e-16
