* Strand line coil
* The kit has no inductor model, so the coil is an inductance with the
* series loss that gives Q = 10 at 4 GHz. The loss also carries the DC of
* the drain line.
.subckt strand_coil a b l=1.25n
lcoil a mid {l}
rloss mid b {2*3.14159265*4e9*l/10}
.ends strand_coil
