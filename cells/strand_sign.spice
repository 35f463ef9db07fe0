* Strand centre tap sign switch

* The bias levels sit 0.15 V to 1.15 V below vcc, where the n side of each
* transmission gate is nearly cut off by body effect. The p side carries the
* base current, so it is 200u wide to keep the drop under 5 mV at 40 uA
* (worst case ss, 125 C, vsl at vcc - 1.15 V). The n side is kept small.
.subckt strand_sign qa qb vsh vsl s1 vcc gnd

* s1 complement
xinvp s1n s1 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xinvn s1n s1 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* straight path, on when s1 = 0
xahp qa s1 vsh vcc sg13_hv_pmos w=200u l=0.45u ng=20
xahn qa s1n vsh gnd sg13_hv_nmos w=10u l=0.45u ng=2
xblp qb s1 vsl vcc sg13_hv_pmos w=200u l=0.45u ng=20
xbln qb s1n vsl gnd sg13_hv_nmos w=10u l=0.45u ng=2

* crossed path, on when s1 = 1
xalp qa s1n vsl vcc sg13_hv_pmos w=200u l=0.45u ng=20
xaln qa s1 vsl gnd sg13_hv_nmos w=10u l=0.45u ng=2
xbhp qb s1n vsh vcc sg13_hv_pmos w=200u l=0.45u ng=20
xbhn qb s1 vsh gnd sg13_hv_nmos w=10u l=0.45u ng=2

.ends strand_sign
