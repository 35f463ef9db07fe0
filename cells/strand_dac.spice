* Strand outer tail current DAC

.subckt strand_dac outa outb rep iref vcas b5 b4 b3 b2 b1 b0 vcc gnd

* A unit is 96u x 2u (80 uA at 100 uA iref), whose W/L of 48 keeps the
* saturation voltage of the earlier 9u x 6u x 32 unit at a ninth of its gate
* area. Each finger is a device of its own in the extraction, and every
* device costs simulation time, so the binary legs are built from fingers of
* two units and only bit 0 has a one-unit finger.
* Each leg is one multi-finger instance, because m= copies would share one
* mismatch draw.

* reference and trickle
xref iref iref gnd gnd sg13_hv_nmos w=120u l=2u ng=2      $ 1.25 unit, sets unit = 0.8 x iref
xtrka outa iref gnd gnd sg13_hv_nmos w=24u l=2u ng=1      $ quarter unit, keeps each half of the pair alive at code 0
xtrkb outb iref gnd gnd sg13_hv_nmos w=24u l=2u ng=1

* binary legs
* The top leg feeds half a of the tap's pair and the others half b, so the
* two halves run the codes below 32 at twice the density of the whole pair.
xm5 outa g5 gnd gnd sg13_hv_nmos w=3072u l=2u ng=16       $ 32 units
xm4 outb g4 gnd gnd sg13_hv_nmos w=1536u l=2u ng=8        $ 16 units
xm3 outb g3 gnd gnd sg13_hv_nmos w=768u l=2u ng=4         $ 8 units
xm2 outb g2 gnd gnd sg13_hv_nmos w=384u l=2u ng=2         $ 4 units
xm1 outb g1 gnd gnd sg13_hv_nmos w=192u l=2u ng=1         $ 2 units
xm0 outb g0 gnd gnd sg13_hv_nmos w=96u l=2u ng=1          $ 1 unit

* replica legs, 1/16 of each leg
* Below two units the fingers are narrowed, not cut into pieces. Their
* narrow-width error only touches the last 7% of the replica current.
xr5 rc g5 gnd gnd sg13_hv_nmos w=192u l=2u ng=1           $ 2 units
xr4 rc g4 gnd gnd sg13_hv_nmos w=96u l=2u ng=1            $ 1 unit
xr3 rc g3 gnd gnd sg13_hv_nmos w=48u l=2u ng=1            $ 1/2 unit
xr2 rc g2 gnd gnd sg13_hv_nmos w=24u l=2u ng=1            $ 1/4 unit
xr1 rc g1 gnd gnd sg13_hv_nmos w=12u l=2u ng=1            $ 1/8 unit
xr0 rc g0 gnd gnd sg13_hv_nmos w=6u l=2u ng=1             $ 1/16 unit
xrtrk rc iref gnd gnd sg13_hv_nmos w=3u l=2u ng=1         $ 1/16 of the trickle

* replica cascode
* The 2 um legs lose 3 to 9% of their current a volt of drain voltage, more
* when cold, so the replicas must sit near the tail, not at vrep 1.8 V above
* it. With its gate on vsl the cascode holds rc at the tail at 125 C and
* 0.3 V above it at -40 C, where the replica reads 3% high.
xcas rep vcas rc gnd sg13_hv_nmos w=64u l=2u ng=1         $ rc at the tail hot, 0.3 V above it cold

* gate switches
xsw5 g5 iref b5 vcc gnd strand_dac_switch
xsw4 g4 iref b4 vcc gnd strand_dac_switch
xsw3 g3 iref b3 vcc gnd strand_dac_switch
xsw2 g2 iref b2 vcc gnd strand_dac_switch
xsw1 g1 iref b1 vcc gnd strand_dac_switch
xsw0 g0 iref b0 vcc gnd strand_dac_switch

.ends strand_dac
