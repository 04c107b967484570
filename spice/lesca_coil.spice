* ============================================================================
* lesca_coil.spice  differential coil pi model, center tap
* ============================================================================
* The kit has no inductor model, so this file alone uses ideal L, R, C and K.
* Q is 10 at 3.2 GHz across OUTP-OUTN. It is not a leaf cell and stays outside
* the drawn block.
.subckt lesca_coil OUTP OUTN CT

* ---------------------------------------------------------------- windings
* 2 x 0.5 nH at k 0.5 gives 1.5 nH differential
L1    OUTP  n1    0.5n
R1    n1    CT    1.49
R2    CT    n2    1.49
L2    n2    OUTN  0.5n
K12   L1    L2    0.5

* ---------------------------------------------------------------- substrate
C1    OUTP  0     20f
C2    OUTN  0     20f
.ends lesca_coil
