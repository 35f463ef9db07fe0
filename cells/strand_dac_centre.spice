* Strand centre tail current DAC

.subckt strand_dac_centre outa outb rep iref vcas b5 b4 b3 b2 b1 b0 range vcc gnd

* A unit is 144u x 2u, 1.5 outer units, so the centre tail runs near the
* outer current density. Its W/L of 48 keeps the saturation voltage of the
* earlier 13.5u x 6u x 32 unit at a ninth of its gate area. Each finger is a
* device of its own in the extraction, and every device costs simulation
* time, so the binary legs are built from fingers of two units down to bit
* 2, and bits 1 and 0 have one narrower finger each.
* Each leg is one multi-finger instance, because m= copies would share one
* mismatch draw.
* Every leg is split in halves. Half a feeds half a of the tap's pair, and
* half b, which the range pin turns off in the high range, feeds half b. The
* high range then runs half a of the pair alone, at 1.8 times the current
* density that the low range gives the same code, where the whole pair ran
* at 0.3 times it.

* reference and trickle
xref iref iref gnd gnd sg13_hv_nmos w=180u l=2u ng=2      $ 1.25 unit, sets unit = 0.8 x iref
xtrka outa iref gnd gnd sg13_hv_nmos w=36u l=2u ng=1      $ quarter unit, keeps each quad half alive at code 0
xtrkb outb iref gnd gnd sg13_hv_nmos w=36u l=2u ng=1

* binary legs, half a
xm5a outa g5 gnd gnd sg13_hv_nmos w=2304u l=2u ng=8       $ 16 units
xm4a outa g4 gnd gnd sg13_hv_nmos w=1152u l=2u ng=4       $ 8 units
xm3a outa g3 gnd gnd sg13_hv_nmos w=576u l=2u ng=2        $ 4 units
xm2a outa g2 gnd gnd sg13_hv_nmos w=288u l=2u ng=1        $ 2 units
xm1a outa g1 gnd gnd sg13_hv_nmos w=144u l=2u ng=1        $ 1 unit
xm0a outa g0 gnd gnd sg13_hv_nmos w=72u l=2u ng=1         $ half unit

* binary legs, half b
xm5b outb g5b gnd gnd sg13_hv_nmos w=2304u l=2u ng=8      $ 16 units
xm4b outb g4b gnd gnd sg13_hv_nmos w=1152u l=2u ng=4      $ 8 units
xm3b outb g3b gnd gnd sg13_hv_nmos w=576u l=2u ng=2       $ 4 units
xm2b outb g2b gnd gnd sg13_hv_nmos w=288u l=2u ng=1       $ 2 units
xm1b outb g1b gnd gnd sg13_hv_nmos w=144u l=2u ng=1       $ 1 unit
xm0b outb g0b gnd gnd sg13_hv_nmos w=72u l=2u ng=1        $ half unit

* replica legs, 1/16 of each leg, in halves that follow their legs
* Below two units the fingers are narrowed, not cut into pieces. Those under
* 20 um carry 12% of the replica current.
xr5a rc g5 gnd gnd sg13_hv_nmos w=144u l=2u ng=1          $ 1 unit
xr4a rc g4 gnd gnd sg13_hv_nmos w=72u l=2u ng=1           $ 1/2 unit
xr3a rc g3 gnd gnd sg13_hv_nmos w=36u l=2u ng=1           $ 1/4 unit
xr2a rc g2 gnd gnd sg13_hv_nmos w=18u l=2u ng=1           $ 1/8 unit
xr1a rc g1 gnd gnd sg13_hv_nmos w=9u l=2u ng=1            $ 1/16 unit
xr0a rc g0 gnd gnd sg13_hv_nmos w=4.5u l=2u ng=1          $ 1/32 unit
xr5b rc g5b gnd gnd sg13_hv_nmos w=144u l=2u ng=1
xr4b rc g4b gnd gnd sg13_hv_nmos w=72u l=2u ng=1
xr3b rc g3b gnd gnd sg13_hv_nmos w=36u l=2u ng=1
xr2b rc g2b gnd gnd sg13_hv_nmos w=18u l=2u ng=1
xr1b rc g1b gnd gnd sg13_hv_nmos w=9u l=2u ng=1
xr0b rc g0b gnd gnd sg13_hv_nmos w=4.5u l=2u ng=1
xrtrk rc iref gnd gnd sg13_hv_nmos w=4.5u l=2u ng=1       $ 1/16 of both trickles

* replica cascode
* The 2 um legs lose 3 to 9% of their current a volt of drain voltage, more
* when cold, so the replicas must sit near the tail, not at vrep 1.8 V above
* it. With its gate on vsl the cascode holds rc at the tail at 125 C and
* 0.3 V above it at -40 C, where the replica reads 3% high.
xcas rep vcas rc gnd sg13_hv_nmos w=96u l=2u ng=1         $ rc at the tail hot, 0.3 V above it cold

* gate switches
xsw5 g5 iref b5 vcc gnd strand_dac_switch
xsw4 g4 iref b4 vcc gnd strand_dac_switch
xsw3 g3 iref b3 vcc gnd strand_dac_switch
xsw2 g2 iref b2 vcc gnd strand_dac_switch
xsw1 g1 iref b1 vcc gnd strand_dac_switch
xsw0 g0 iref b0 vcc gnd strand_dac_switch

* range complement
xrip rangen range vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xrin rangen range gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* half b gates, copies of half a's in the low range and off in the high range
* The gate lines carry no DC current, so a minimum pass device and a
* minimum pull-down do.
xp5 g5b rangen g5 gnd sg13_hv_nmos w=1u l=0.45u ng=1
xo5 g5b range gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp4 g4b rangen g4 gnd sg13_hv_nmos w=1u l=0.45u ng=1
xo4 g4b range gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp3 g3b rangen g3 gnd sg13_hv_nmos w=1u l=0.45u ng=1
xo3 g3b range gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp2 g2b rangen g2 gnd sg13_hv_nmos w=1u l=0.45u ng=1
xo2 g2b range gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp1 g1b rangen g1 gnd sg13_hv_nmos w=1u l=0.45u ng=1
xo1 g1b range gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1
xp0 g0b rangen g0 gnd sg13_hv_nmos w=1u l=0.45u ng=1
xo0 g0b range gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

.ends strand_dac_centre
