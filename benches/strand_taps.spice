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
+ vsh vsl qa1 qb1 tail0 tail1 tail2 vcx vef gnd strand_core

* tails, the DAC current through each wire's resistance
cwt0d dtail0 gnd 29.81f                                            $ 575.1 um
rwt0 dtail0 tail0 2.070
cwt0 tail0 gnd 29.81f
cwt1d dtail1 gnd 32.33f                                            $ 624.1 um
rwt1 dtail1 tail1 2.247
cwt1 tail1 gnd 32.33f
cwt2d dtail2 gnd 43.07f                                            $ 832.5 um
rwt2 dtail2 tail2 2.997
cwt2 tail2 gnd 43.07f

* weight DACs, replicas into the top of the string, cascodes on vsl
xdac0 dtail0 vrep iref0 vsl c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 vcc gnd strand_dac
xdac1 dtail1 vrep iref1 vsl c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 vcc gnd strand_dac_centre
xdac2 dtail2 vrep iref2 vsl c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 vcc gnd strand_dac

* quad levels, the base current through each wire's resistance
cwqa1s sqa1 gnd 18.65f                                             $ 536.3 um
rwqa1 sqa1 qa1 23.597
cwqa1 qa1 gnd 18.65f
cwqb1s sqb1 gnd 31.85f                                             $ 917.3 um
rwqb1 sqb1 qb1 40.362
cwqb1 qb1 gnd 31.85f

* centre sign
xsign sqa1 sqb1 vsh vsl s1 vcc gnd strand_sign

* bias
xbias ibias range vcx vef vrep vsh vsl vgl iref0 iref1 iref2 vcc gnd strand_bias

* bias nets, each net's wires summed
cwvcx vcx gnd 186.31f                                              $ 447.7 um to the core, 528.7 um to its cap
cwvef vef gnd 28.36f                                               $ 407.5 um
cwvsh vsh gnd 59.46f                                               $ 456.3, 178.1 and 218.6 um
cwvsl vsl gnd 91.99f                                               $ 444.0, 151.0, 351.0, 150.4, 101.8 and 119.1 um
cwvgl vgl gnd 298.35f                                              $ 134.0, 135.2 and 1296.1 um
cwvrep vrep gnd 37.75f                                             $ 216.1, 162.1 and 161.5 um
cwiref0 iref0 gnd 11.65f                                           $ 166.5 um
cwiref1 iref1 gnd 7.38f                                            $ 104.9 um
cwiref2 iref2 gnd 9.12f                                            $ 130.0 um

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
