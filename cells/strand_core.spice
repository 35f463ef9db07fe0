* Strand core
* Each line node carries 0.5 pF per side. The cap_cmim makes up what the
* tap's devices and the drawn wiring bring (about 16 fF at a gate node, 85 fF
* at an outer drain node and 120 fF at the centre drain node, from the
* extracted core), so delay holds over temperature.
.subckt strand_core gp0 gn0 gp1 gn1 gp2 gn2 dp0 dn0 dp1 dn1 dp2 dn2
+ vsh vsl qa1 qb1 tail0a tail0b tail1a tail1b tail2a tail2b vcx vef gnd

* taps, centre at 1.5 times the device area
* The degeneration sizes are also in the table of layout/strand_core.py.
* Each half of a pair has its own tail. In the outer taps the DAC's top leg
* feeds half a and the other legs half b, so half b runs a code below 32 at
* twice the current density that the whole pair would, and the low codes of
* the high range compress nearly as little as the high codes. The centre DAC
* feeds both halves alike in the low range and half a alone in the high
* range, at a reference that keeps its full scale at 0.6 a0.
* Tap 0 sees the tone ahead of the gate line's loss at the fast corner, so it
* carries more degeneration (15 ohm a device against 9.5 ohm in tap 2).
xtap0 gp0 gn0 dp0 dn0 vsh vsl tail0a tail0b vcx vef gnd strand_tap nq=4 rw=2u rl=3u
xtap1 gp1 gn1 dp1 dn1 qa1 qb1 tail1a tail1b vcx vef gnd strand_tap nq=6 rw=3u rl=2.2u
xtap2 gp2 gn2 dp2 dn2 vsh vsl tail2a tail2b vcx vef gnd strand_tap nq=4 rw=3u rl=2.79u

* gate line capacitors, 479 fF
xcgp0 gp0 gnd cap_cmim w=17.82u l=17.82u
xcgn0 gn0 gnd cap_cmim w=17.82u l=17.82u
xcgp1 gp1 gnd cap_cmim w=17.82u l=17.82u
xcgn1 gn1 gnd cap_cmim w=17.82u l=17.82u
xcgp2 gp2 gnd cap_cmim w=17.82u l=17.82u
xcgn2 gn2 gnd cap_cmim w=17.82u l=17.82u

* drain line capacitors, 415 fF beside the outer taps, 386 fF at the centre
xcdp0 dp0 gnd cap_cmim w=16.58u l=16.58u
xcdn0 dn0 gnd cap_cmim w=16.58u l=16.58u
xcdp1 dp1 gnd cap_cmim w=15.99u l=15.99u
xcdn1 dn1 gnd cap_cmim w=15.99u l=15.99u
xcdp2 dp2 gnd cap_cmim w=16.58u l=16.58u
xcdn2 dn2 gnd cap_cmim w=16.58u l=16.58u
.ends strand_core
