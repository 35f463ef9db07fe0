* Strand DAC gate switch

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
