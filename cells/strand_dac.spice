* Strand tail current DAC

.subckt strand_dac out rep iref b5 b4 b3 b2 b1 b0 vcc gnd scale=1

* Mirror devices are cut from one 9u x 6u finger, 32 fingers per unit
* (80 uA at 100 uA iref), so even the 1/32 unit replica trickle has the same
* finger as the main legs. The tails of the low-range codes sit at 0.25 to
* 0.37 V at ss, 3.0 V, 125 C, where a 4.5u x 12u finger of the same area
* left saturation (4.3% low at 0.35 V, 15.6% at 0.25 V with 1.5 x iref). The
* wider, shorter finger is 3% low at 0.25 V there, and its lower output
* resistance costs 1.1% from 1 V down to 0.55 V at -40 C.
*
* Each leg is one multi-finger instance. The mismatch model scales its sigma
* with the total w x l of the instance, whereas m= copies would share one draw.
* as/ad/ps/pd are left at 0 so the PDK derives them from w and ng.
.param wf = {9u*scale}
.param lm = 6u

* reference and trickle
xref iref iref gnd gnd sg13_hv_nmos w={40*wf} l={lm} ng=40  $ 1.25 unit, sets unit = 0.8 x iref
xtrk out iref gnd gnd sg13_hv_nmos w={16*wf} l={lm} ng=16   $ 0.5 unit, keeps the quad alive at code 0
xrtrk rep iref gnd gnd sg13_hv_nmos w={wf} l={lm} ng=1      $ 1/16 of the trickle

* binary legs with replicas on the same gate
xm5 out g5 gnd gnd sg13_hv_nmos w={1024*wf} l={lm} ng=1024  $ 32 units
xr5 rep g5 gnd gnd sg13_hv_nmos w={64*wf} l={lm} ng=64      $ 2 units
xm4 out g4 gnd gnd sg13_hv_nmos w={512*wf} l={lm} ng=512    $ 16 units
xr4 rep g4 gnd gnd sg13_hv_nmos w={32*wf} l={lm} ng=32      $ 1 unit
xm3 out g3 gnd gnd sg13_hv_nmos w={256*wf} l={lm} ng=256    $ 8 units
xr3 rep g3 gnd gnd sg13_hv_nmos w={16*wf} l={lm} ng=16      $ 1/2 unit
xm2 out g2 gnd gnd sg13_hv_nmos w={128*wf} l={lm} ng=128    $ 4 units
xr2 rep g2 gnd gnd sg13_hv_nmos w={8*wf} l={lm} ng=8        $ 1/4 unit
xm1 out g1 gnd gnd sg13_hv_nmos w={64*wf} l={lm} ng=64      $ 2 units
xr1 rep g1 gnd gnd sg13_hv_nmos w={4*wf} l={lm} ng=4        $ 1/8 unit
xm0 out g0 gnd gnd sg13_hv_nmos w={32*wf} l={lm} ng=32      $ 1 unit
xr0 rep g0 gnd gnd sg13_hv_nmos w={2*wf} l={lm} ng=2        $ 1/16 unit

* gate switches
xsw5 g5 iref b5 vcc gnd strand_dac_switch
xsw4 g4 iref b4 vcc gnd strand_dac_switch
xsw3 g3 iref b3 vcc gnd strand_dac_switch
xsw2 g2 iref b2 vcc gnd strand_dac_switch
xsw1 g1 iref b1 vcc gnd strand_dac_switch
xsw0 g0 iref b0 vcc gnd strand_dac_switch

.ends strand_dac

* The switches carry no DC current and only pass the mirror gate level
* (0.8 V to 1.2 V), so they are minimum length and small.
.subckt strand_dac_switch leg mirror bit vcc gnd

* bit complement
xinvp bitn bit vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1  $ 2:1 for a near mid-rail threshold
xinvn bitn bit gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* leg gate to mirror gate
xtgn leg bit mirror gnd sg13_hv_nmos w=1u l=0.45u ng=1
xtgp leg bitn mirror vcc sg13_hv_pmos w=1u l=0.45u ng=1

* leg gate to ground
xoff leg bitn gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

.ends strand_dac_switch
