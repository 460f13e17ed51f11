* the first column has the larger coupling and mismatch
c1 a/REFC a/RBL 0.3f
c2 a/REFC b/RBL 0.02f
c3 a/RBL 0 10f
c4 a/REFC 0 9.5f
c5 b/REFC b/RBL 0.1f
c6 b/REFC a/RBL 0.01f
c7 b/RBL 0 10f
c8 b/REFC 0 10f
