* Strand taps without their lines
* The filter of cells/strand.spice with the coils, DC blocks and terminations
* taken out, for the model bench's block runs. strand_taps reaches each line
* node at AC through the a* pins and feeds its DC through a 1 mH choke from a
* copy of the lines' DC path, so the taps sit at the operating point of the
* filter. The vf* sources in the feeds step the gate DC and carry the drain
* currents. strand_blocks holds the blocks alone, for transient runs that
* drive the line nodes directly, since the 1 F couplings stall a transient.
* Blocks, their wire loads and decoupling must stay those of
* cells/strand.spice, which a test checks.
.subckt strand_taps vcc gnd
+ agp0 agn0 agp1 agn1 agp2 agn2 adp0 adn0 adp1 adn1 adp2 adn2
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ s1 range ibias

* AC couplings, 1 F
cagp0 agp0 gp0 1
cagn0 agn0 gn0 1
cagp1 agp1 gp1 1
cagn1 agn1 gn1 1
cagp2 agp2 gp2 1
cagn2 agn2 gn2 1
cadp0 adp0 dp0 1
cadn0 adn0 dn0 1
cadp1 adp1 dp1 1
cadn1 adn1 dn1 1
cadp2 adp2 dp2 1
cadn2 adn2 dn2 1

* gate line DC path, the sections' series loss of cells/strand.spice
xrgtp fgtp vgl gnd rppd w=10u l=1.65u
xrgtn fgtn vgl gnd rppd w=10u l=1.65u
rfgp2 fgtp fgp2 1.018
rfgp1 fgp2 fgp1 3.055
rfgp0 fgp1 fgp0 2.692
rfgn2 fgtn fgn2 1.018
rfgn1 fgn2 fgn1 3.055
rfgn0 fgn1 fgn0 2.692
vfgp0 fgp0 hgp0 dc 0
lfgp0 hgp0 gp0 1m
vfgn0 fgn0 hgn0 dc 0
lfgn0 hgn0 gn0 1m
vfgp1 fgp1 hgp1 dc 0
lfgp1 hgp1 gp1 1m
vfgn1 fgn1 hgn1 dc 0
lfgn1 hgn1 gn1 1m
vfgp2 fgp2 hgp2 dc 0
lfgp2 hgp2 gp2 1m
vfgn2 fgn2 hgn2 dc 0
lfgn2 hgn2 gn2 1m

* drain line DC path, load across the output end
xrdtp fdtp vcc gnd rppd w=10u l=1.65u
xrdtn fdtn vcc gnd rppd w=10u l=1.65u
rfdp2 fdtp fdp2 1.200
rfdp1 fdp2 fdp1 2.857
rfdp0 fdp1 fdp0 2.931
rfoutp fdp0 foutp 1.077
rfdn2 fdtn fdn2 1.200
rfdn1 fdn2 fdn1 2.857
rfdn0 fdn1 fdn0 2.931
rfoutn fdn0 foutn 1.077
rfload foutp foutn 100
vfdp0 fdp0 hdp0 dc 0
lfdp0 hdp0 dp0 1m
vfdn0 fdn0 hdn0 dc 0
lfdn0 hdn0 dn0 1m
vfdp1 fdp1 hdp1 dc 0
lfdp1 hdp1 dp1 1m
vfdn1 fdn1 hdn1 dc 0
lfdn1 hdn1 dn1 1m
vfdp2 fdp2 hdp2 dc 0
lfdp2 hdp2 dp2 1m
vfdn2 fdn2 hdn2 dc 0
lfdn2 hdn2 dn2 1m

* blocks
xblocks gp0 gn0 gp1 gn1 gp2 gn2 dp0 dn0 dp1 dn1 dp2 dn2
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ s1 range ibias vgl vcc gnd strand_blocks
.ends strand_taps

.subckt strand_blocks gp0 gn0 gp1 gn1 gp2 gn2 dp0 dn0 dp1 dn1 dp2 dn2
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ s1 range ibias vgl vcc gnd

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
.ends strand_blocks
