* Strand behavioural filter
* The lines, with their wire loads, are those of cells/strand.spice and
* cells/strand_core.spice. The taps are model/strand_tap.va, whose cards
* strand_tap0, strand_tap1 and strand_tap2 are written for each corner from
* the block runs.
.subckt strand_model vcc gnd inp inn outp outn
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ s1 range ibias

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

* terminations, gate line to vcc since the model taps draw no base current
xrgtp gtp vcc gnd rppd w=10u l=1.65u
xrgtn gtn vcc gnd rppd w=10u l=1.65u
xrdtp dtp vcc gnd rppd w=10u l=1.65u
xrdtn dtn vcc gnd rppd w=10u l=1.65u

* gate line capacitors
xcgp0 gp0 gnd cap_cmim w=17.82u l=17.82u
xcgn0 gn0 gnd cap_cmim w=17.82u l=17.82u
xcgp1 gp1 gnd cap_cmim w=17.82u l=17.82u
xcgn1 gn1 gnd cap_cmim w=17.82u l=17.82u
xcgp2 gp2 gnd cap_cmim w=17.82u l=17.82u
xcgn2 gn2 gnd cap_cmim w=17.82u l=17.82u

* drain line capacitors
xcdp0 dp0 gnd cap_cmim w=16.58u l=16.58u
xcdn0 dn0 gnd cap_cmim w=16.58u l=16.58u
xcdp1 dp1 gnd cap_cmim w=15.99u l=15.99u
xcdn1 dn1 gnd cap_cmim w=15.99u l=15.99u
xcdp2 dp2 gnd cap_cmim w=16.58u l=16.58u
xcdn2 dn2 gnd cap_cmim w=16.58u l=16.58u

* taps
ntap0 gp0 gn0 dp0 dn0 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 s1 range vcc gnd strand_tap0
ntap1 gp1 gn1 dp1 dn1 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 s1 range vcc gnd strand_tap1
ntap2 gp2 gn2 dp2 dn2 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 s1 range vcc gnd strand_tap2

* The model takes no bias current, so the bench's source only sees this load.
ribias ibias gnd 10k
.ends strand_model
