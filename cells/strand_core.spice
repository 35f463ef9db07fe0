* Strand core
* Each line node carries 0.5 pF per side. The cap_cmim makes up what the
* tap does not bring itself (about 5 fF at a gate node, 48 fF at an outer
* drain node and 66 fF at the centre drain node), so delay holds over
* temperature.
.subckt strand_core gp0 gn0 gp1 gn1 gp2 gn2 dp0 dn0 dp1 dn1 dp2 dn2
+ vsh vsl qa1 qb1 tail0 tail1 tail2 vcx vef gnd

* taps, centre at 1.5 times the device area
* The degeneration resistors are also in the table of layout/strand_core.py.
* The centre tap's are 1.5 times as wide, so gm R is the same in every tap.
xtap0 gp0 gn0 dp0 dn0 vsh vsl tail0 vcx vef gnd strand_tap nq=4 rw=2u rl=1u
xtap1 gp1 gn1 dp1 dn1 qa1 qb1 tail1 vcx vef gnd strand_tap nq=6 rw=3u rl=1u
xtap2 gp2 gn2 dp2 dn2 vsh vsl tail2 vcx vef gnd strand_tap nq=4 rw=2u rl=1u

* gate line capacitors, 495 fF
xcgp0 gp0 gnd cap_cmim w=18.11u l=18.11u
xcgn0 gn0 gnd cap_cmim w=18.11u l=18.11u
xcgp1 gp1 gnd cap_cmim w=18.11u l=18.11u
xcgn1 gn1 gnd cap_cmim w=18.11u l=18.11u
xcgp2 gp2 gnd cap_cmim w=18.11u l=18.11u
xcgn2 gn2 gnd cap_cmim w=18.11u l=18.11u

* drain line capacitors, 452 fF beside the outer taps, 434 fF at the centre
xcdp0 dp0 gnd cap_cmim w=17.31u l=17.31u
xcdn0 dn0 gnd cap_cmim w=17.31u l=17.31u
xcdp1 dp1 gnd cap_cmim w=16.96u l=16.96u
xcdn1 dn1 gnd cap_cmim w=16.96u l=16.96u
xcdp2 dp2 gnd cap_cmim w=17.31u l=17.31u
xcdn2 dn2 gnd cap_cmim w=17.31u l=17.31u
.ends strand_core
