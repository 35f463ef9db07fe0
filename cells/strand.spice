* Strand notch filter
.subckt strand vcc gnd inp inn outp outn
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ s1 range ibias

* Wire loads come from the floor plan (make floorplan): Manhattan length
* from port to port, capacitance to substrate from the kit's nominal
* extraction figures, sheet resistance, and for line and RF wires Grover's
* partial self-inductance of each straight run. Line and RF wires are
* TopMetal2 10 um wide (0.0947 fF and 1.1 mohm a um, and 0.5 to 0.9 pH a um,
* rising with length), tails TopMetal1 5 um (0.103 fF and 3.6 mohm a um),
* vcx and vgl TopMetal1 20 um (0.188 fF a um), and the other bias nets
* Metal5 2 um (0.069 fF and 44 mohm a um). Each coil is drawn so that it and
* its two leads make the section's 0.625 or 1.25 nH, so a section below is
* its floor plan total, with the leads' inductance as wire and their
* resistance as lead. Each lead's capacitance sits at the line node that it
* leaves.

* input wires and DC blocks, 10 pF (5 ohm at 3.1 GHz)
xwinp inp inpw gnd strand_wire c=16.44f l=125.7p r=0.184          $ 167.0 um
xwinn inn innw gnd strand_wire c=16.44f l=125.7p r=0.184          $ 167.0 um
xcinp inpw ginp cap_cmim w=81.6u l=81.6u
xcinn innw ginn cap_cmim w=81.6u l=81.6u

* gate line, half sections at both ends
xlgp0 ginp gp0 strand_coil l=0.6252n wire=416.7p lead=0.604      $ drawn 0.2086 nH, one turn, leads 123.3 and 425.3 um
xlgp1 gp0 gp1 strand_coil l=1.2510n wire=432.4p lead=0.635       $ drawn 0.8186 nH, leads 224.3 and 352.8 um
xlgp2 gp1 gp2 strand_coil l=1.2492n wire=119.9p lead=0.217       $ drawn 1.1292 nH, leads 159.9 and 37.2 um
xlgp3 gp2 gtp strand_coil l=0.6252n wire=429.1p lead=0.525       $ drawn 0.1960 nH, one turn, leads 457.8 and 18.7 um
xlgn0 ginn gn0 strand_coil l=0.6252n wire=416.7p lead=0.604
xlgn1 gn0 gn1 strand_coil l=1.2510n wire=432.4p lead=0.635
xlgn2 gn1 gn2 strand_coil l=1.2492n wire=119.9p lead=0.217
xlgn3 gn2 gtn strand_coil l=0.6252n wire=429.1p lead=0.525

* drain line, output at the input end
xldp0 outp dp0 strand_coil l=0.6247n wire=454.3p lead=0.649      $ drawn 0.1704 nH, one turn, leads 237.4 and 352.3 um
xldp1 dp0 dp1 strand_coil l=1.2503n wire=236.4p lead=0.383       $ drawn 1.0139 nH, leads 113.0 and 235.9 um
xldp2 dp1 dp2 strand_coil l=1.2504n wire=309.9p lead=0.493       $ drawn 0.9405 nH, leads 288.5 and 159.7 um
xldp3 dp2 dtp strand_coil l=0.6252n wire=323.9p lead=0.443       $ drawn 0.3013 nH, one turn, leads 389.8 and 12.3 um
xldn0 outn dn0 strand_coil l=0.6247n wire=454.3p lead=0.649
xldn1 dn0 dn1 strand_coil l=1.2503n wire=236.4p lead=0.383
xldn2 dn1 dn2 strand_coil l=1.2504n wire=309.9p lead=0.493
xldn3 dn2 dtn strand_coil l=0.6252n wire=323.9p lead=0.443

* lead capacitance at the line nodes
cwginp ginp gnd 12.30f                                             $ 123.3 um
cwginn ginn gnd 12.30f
cwgp0 gp0 gnd 62.75f                                               $ 425.3 and 224.3 um
cwgn0 gn0 gnd 62.75f
cwgp1 gp1 gnd 49.80f                                               $ 352.8 and 159.9 um
cwgn1 gn1 gnd 49.80f
cwgp2 gp2 gnd 48.11f                                               $ 37.2 and 457.8 um
cwgn2 gn2 gnd 48.11f
cwgtp gtp gnd 2.40f                                                $ 18.7 um
cwgtn gtn gnd 2.40f
cwoutp outp gnd 23.10f                                             $ 237.4 um
cwoutn outn gnd 23.10f
cwdp0 dp0 gnd 45.31f                                               $ 352.3 and 113.0 um
cwdn0 dn0 gnd 45.31f
cwdp1 dp1 gnd 50.89f                                               $ 235.9 and 288.5 um
cwdn1 dn1 gnd 50.89f
cwdp2 dp2 gnd 53.28f                                               $ 159.7 and 389.8 um
cwdn2 dn2 gnd 53.28f
cwdtp dtp gnd 1.79f                                                $ 12.3 um
cwdtn dtn gnd 1.79f

* line terminations, 50 ohm rppd
xrgtp gtp vgl gnd rppd w=10u l=1.65u
xrgtn gtn vgl gnd rppd w=10u l=1.65u
xrdtp dtp vcc gnd rppd w=10u l=1.65u
xrdtn dtn vcc gnd rppd w=10u l=1.65u

* core
xcore gp0 gn0 gp1 gn1 gp2 gn2 dp0 dn0 dp1 dn1 dp2 dn2
+ vsh vsl qa1 qb1 tail0a tail0b tail1a tail1b tail2a tail2b vcx vef gnd strand_core

* tails, the DAC current through each wire's resistance
cwt0ad dtail0a gnd 31.14f                                          $ 600.9 um
rwt0a dtail0a tail0a 2.163
cwt0a tail0a gnd 31.14f
cwt0bd dtail0b gnd 30.75f                                          $ 593.5 um
rwt0b dtail0b tail0b 2.136
cwt0b tail0b gnd 30.75f
cwt1ad dtail1a gnd 33.64f                                          $ 649.6 um
rwt1a dtail1a tail1a 2.338
cwt1a tail1a gnd 33.64f
cwt1bd dtail1b gnd 34.29f                                          $ 662.2 um
rwt1b dtail1b tail1b 2.384
cwt1b tail1b gnd 34.29f
cwt2ad dtail2a gnd 43.24f                                          $ 836.0 um
rwt2a dtail2a tail2a 3.009
cwt2a tail2a gnd 43.24f
cwt2bd dtail2b gnd 43.27f                                          $ 836.6 um
rwt2b dtail2b tail2b 3.012
cwt2b tail2b gnd 43.27f

* weight DACs, replicas into the top of the string, cascodes on vsl
xdac0 dtail0a dtail0b vrep iref0 vsl c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 vcc gnd strand_dac
xdac1 dtail1a dtail1b vrep iref1 vsl c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 range vcc gnd strand_dac_centre
xdac2 dtail2a dtail2b vrep iref2 vsl c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 vcc gnd strand_dac

* quad levels, the base current through each wire's resistance
cwqa1s sqa1 gnd 18.66f                                             $ 536.8 um
rwqa1 sqa1 qa1 23.619
cwqa1 qa1 gnd 18.66f
cwqb1s sqb1 gnd 31.84f                                             $ 916.8 um
rwqb1 sqb1 qb1 40.340
cwqb1 qb1 gnd 31.84f

* centre sign
xsign sqa1 sqb1 vsh vsl s1 vcc gnd strand_sign

* bias
xbias ibias range vcx vef vrep vsh vsl vgl iref0 iref1 iref2 vcc gnd strand_bias

* bias nets, each net's wires summed
cwvcx vcx gnd 190.50f                                              $ 447.7 um to the core, 551.0 um to its cap
cwvef vef gnd 28.36f                                               $ 407.5 um
cwvsh vsh gnd 59.50f                                               $ 456.8, 178.1 and 218.6 um
cwvsl vsl gnd 95.07f                                               $ 443.5, 151.0, 351.0, 180.8, 124.5 and 111.0 um
cwvgl vgl gnd 298.35f                                              $ 134.0, 135.2 and 1296.1 um
cwvrep vrep gnd 40.87f                                             $ 246.5, 184.8 and 153.4 um
cwiref0 iref0 gnd 13.76f                                           $ 196.9 um
cwiref1 iref1 gnd 8.96f                                            $ 127.6 um
cwiref2 iref2 gnd 8.56f                                            $ 121.9 um

* decoupling
* vsh and vsl carry 15 pF each, so the charge of a disturbance at one quad
* base spreads to under 1% of its peak and the string's slow recovery
* (7 ns) stays small.
xcdvgl vgl gnd cap_cmim w=82u l=82u
xcdvsh vsh gnd cap_cmim w=100u l=100u
xcdvsl vsl gnd cap_cmim w=100u l=100u
xcdvcx vcx gnd cap_cmim w=82u l=82u
xcdvcc vcc gnd cap_cmim w=82u l=82u
.ends strand
