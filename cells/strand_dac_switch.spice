* Strand DAC gate switch

* The switches carry no DC current and only pass the mirror gate level
* (0.8 V to 1.2 V), so they are minimum length and small. At that level a
* pmos pass device would sit below its threshold, so the leg gate has an nmos
* pass device alone.
.subckt strand_dac_switch leg mirror bit vcc gnd

* bit complement
xinvp bitn bit vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1  $ 2:1 for a near mid-rail threshold
xinvn bitn bit gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* leg gate to mirror gate
xpass leg bit mirror gnd sg13_hv_nmos w=1u l=0.45u ng=1  $ 1.3 V over threshold at 3.0 V, 1.8 to 3.4 kohm

* leg gate to ground
xoff leg bitn gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

.ends strand_dac_switch
