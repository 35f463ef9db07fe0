* Strand behavioural filter
* The lines are those of cells/strand.spice and cells/strand_core.spice. The
* taps are model/strand_tap.va, whose cards strand_tap0, strand_tap1 and
* strand_tap2 are written for each corner from the block runs.
.subckt strand_model vcc gnd inp inn outp outn
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ s1 range ibias

* input DC blocks
xcinp inp ginp cap_cmim w=81.6u l=81.6u
xcinn inn ginn cap_cmim w=81.6u l=81.6u

* gate line
xlgp0 ginp gp0 strand_coil l=0.625n
xlgp1 gp0 gp1 strand_coil l=1.25n
xlgp2 gp1 gp2 strand_coil l=1.25n
xlgp3 gp2 gtp strand_coil l=0.625n
xlgn0 ginn gn0 strand_coil l=0.625n
xlgn1 gn0 gn1 strand_coil l=1.25n
xlgn2 gn1 gn2 strand_coil l=1.25n
xlgn3 gn2 gtn strand_coil l=0.625n

* drain line
xldp0 outp dp0 strand_coil l=0.625n
xldp1 dp0 dp1 strand_coil l=1.25n
xldp2 dp1 dp2 strand_coil l=1.25n
xldp3 dp2 dtp strand_coil l=0.625n
xldn0 outn dn0 strand_coil l=0.625n
xldn1 dn0 dn1 strand_coil l=1.25n
xldn2 dn1 dn2 strand_coil l=1.25n
xldn3 dn2 dtn strand_coil l=0.625n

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
