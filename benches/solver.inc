* Solver options of the transient benches that drive the whole macro.
* KLU solves the same matrix as Sparse 1.3 in about 0.8 of the time, to the same printed figures;
* with KLU some mismatch samples find no operating point unless every node has 1 Tohm to ground,
* which moves no figure by more than its last printed digit or two. hyst keeps Sparse 1.3 (one
* of its runs found no operating point with KLU), and ipd has no shunt (it would add about 7 nA
* to the power-down current).
.option num_threads=1 klu method=gear reltol=1e-4 rshunt=1e12
