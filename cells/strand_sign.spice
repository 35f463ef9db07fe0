* Strand centre tap sign switch

* The levels sit 0.15 V (vsh at low codes) to 1.5 V (vsl at ss, 125 C) below
* vcc, where the n side of each transmission gate is nearly cut off by body
* effect. The p side carries the base current, so it is 200u wide, which gives
* drops of 3.3 mV from vsh and 7.5 mV from vsl at 46 uA (ss, 3.0 V, 125 C,
* lowest trimmed levels). The n side is kept small.
.subckt strand_sign qa qb vsh vsl s1 vcc gnd

* s1 complement
xinvp s1n s1 vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
xinvn s1n s1 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1

* straight path, on when s1 = 0
xahp qa s1 vsh vcc sg13_hv_pmos w=200u l=0.45u ng=2     $ two 100u fingers, since every extracted finger slows each filter bench
xahn qa s1n vsh gnd sg13_hv_nmos w=10u l=0.45u ng=1     $ one finger, likewise
xblp qb s1 vsl vcc sg13_hv_pmos w=200u l=0.45u ng=2
xbln qb s1n vsl gnd sg13_hv_nmos w=10u l=0.45u ng=1

* crossed path, on when s1 = 1
xalp qa s1n vsl vcc sg13_hv_pmos w=200u l=0.45u ng=2
xaln qa s1 vsl gnd sg13_hv_nmos w=10u l=0.45u ng=1
xbhp qb s1n vsh vcc sg13_hv_pmos w=200u l=0.45u ng=2
xbhn qb s1 vsh gnd sg13_hv_nmos w=10u l=0.45u ng=1

.ends strand_sign
