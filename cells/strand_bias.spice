* strand bias

.subckt strand_bias ibias range vcx vef vrep vsh vsl vgl iref0 iref1 iref2 vcc gnd

* ibias input and nmos mirror
xn_input ibias ibias gnd gnd sg13_hv_nmos w=20u l=4u ng=2           $ l=4u so the string sink holds its ratio while vsl moves
xn_feed pgate ibias gnd gnd sg13_hv_nmos w=19.85u l=4u ng=2         $ 1.00 x ibias into the pmos diode, w trimmed 0.75% for its higher vds
xn_string vsl ibias gnd gnd sg13_hv_nmos w=66.8u l=4u ng=4          $ w sets the string current, 3.37 x ibias

* pmos mirror and reference outputs
xp_input pgate pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=2           $ l=2u holds the outputs within 0.2% from 1.0 to 1.5 V
xp_ref0 iref0 pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=2            $ 1.00 x ibias
xp_ref2 iref2 pgate vcc vcc sg13_hv_pmos w=20u l=2u ng=2            $ 1.00 x ibias
xp_low low pgate vcc vcc sg13_hv_pmos w=32.95u l=2u ng=2            $ w alone sets the low range centre ratio, 1.64 x ibias
xp_high high pgate vcc vcc sg13_hv_pmos w=30u l=2u ng=2             $ w alone sets the high range centre ratio, 1.50 x ibias
xp_follower vef pgate vcc vcc sg13_hv_pmos w=26u l=2u ng=2          $ 1.30 x ibias

* range select
* The switches are nmos in series with the legs. A pmos switch would have its
* source near 1 V and its body at vcc, so it would barely turn on.
xi_p range_n range vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1           $ minimum inverter, static input
xi_n range_n range gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1           $ minimum inverter, static input
xs_low low range_n iref1 gnd sg13_hv_nmos w=10u l=0.45u ng=1        $ vgs 1.5 V or more, drop far inside the leg headroom
xs_high high range iref1 gnd sg13_hv_nmos w=10u l=0.45u ng=1        $ same as the low range switch

* follower sink reference
xn_follower vef vef gnd gnd sg13_hv_nmos w=2u l=1u ng=1             $ one tenth of the tap sink (20u/1u)

* replica string for vsh, vgl and vsl
* The DAC rep pins pull 1/16 of every tail out of vrep, so 440 ohm would copy
* 16 x (25 ohm plus 2.5 ohm of coil at the far tap). The replica is 2% lower
* because the quad base current (tails/beta, beta near 770 at tt) flows in it
* too. The string current is 11 uA short of 0.15 V / 430 ohm to leave room
* for the follower base current that also flows in the upper resistors.
* vsh sits 50 ohm of string below the replica, about 13 mV at -40 C, which
* lifts the quad's collector-base voltage at full codes to 0.1 V at ff and
* takes the same from the pair's, whose margin is larger there.
xr_replica vcc vrep gnd rppd w=10u l=16.29u                         $ 430 ohm, carries up to 2 mA at full codes
xr_shift vrep vsh gnd rppd w=10u l=1.65u                            $ 50 ohm, string and quad base current
xr_gate vsh vgl gnd rppd w=10u l=14.35u                             $ 380 ohm, keeps vgl where 430 ohm put it
xr_low vgl vsl gnd rppd w=10u l=28.1u                               $ 737 ohm, 0.25 V at the string current

* follower collector supply
* The drop is 0.15 V larger than the 0.3 V of string offsets below vcc, so a
* follower sits at D + Vbe - 0.15 V (PTAT) collector to emitter. With equal
* drops it reached 1.63 V at ss, 3.6 V, 125 C and all codes 63.
xr_collector vcc vcx gnd rppd w=60u l=13.11u                         $ 58 ohm, 0.45 V at 7.8 mA, w=60u for 10.4 mA at 125 C

.ends strand_bias
