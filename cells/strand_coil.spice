* Strand line coil
* The kit has no inductor model, so a line section is its inductance, the
* drawn coil and its leads together (wire is the leads' share), with the
* series loss that gives the drawn coil Q = 10 at 4 GHz plus the leads'
* resistance. The loss also carries the DC of the drain line.
.subckt strand_coil a b l=1.25n wire=0 lead=0
lcoil a mid {l}
rloss mid b {2*3.14159265*4e9*(l-wire)/10 + lead}
.ends strand_coil
