* run at ff, 1.08 V, 105 C, res bcs, cap bcs, hbt bcs
.end
