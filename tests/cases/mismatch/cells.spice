* wiring of the drawn inductor for the mismatch tests
.subckt fl_ind a b t0 t1 t2 vcm vcmb vbn vbnc vbp vbpc pd pdb vdd vss
c1 a vss 20f
c2 b vss 10f
c3 cp vss 50f
c4 cn vss 52f
c5 cp cn 2f
c6 a cp 1f
.ends fl_ind
