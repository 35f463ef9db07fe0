* Strand notch filter
.subckt strand vcc gnd inp inn outp outn
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0
+ c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ c1_5 c1_4 c1_3 c1_2 c1_1 c1_0
+ s1 range ibias

* input DC blocks, 10 pF (5 ohm at 3.1 GHz)
xcinp inp ginp cap_cmim w=81.6u l=81.6u
xcinn inn ginn cap_cmim w=81.6u l=81.6u

* gate line, half coils at both ends
xlgp0 ginp gp0 strand_coil l=0.625n
xlgp1 gp0 gp1 strand_coil l=1.25n
xlgp2 gp1 gp2 strand_coil l=1.25n
xlgp3 gp2 gtp strand_coil l=0.625n
xlgn0 ginn gn0 strand_coil l=0.625n
xlgn1 gn0 gn1 strand_coil l=1.25n
xlgn2 gn1 gn2 strand_coil l=1.25n
xlgn3 gn2 gtn strand_coil l=0.625n

* drain line, output at the input end
xldp0 outp dp0 strand_coil l=0.625n
xldp1 dp0 dp1 strand_coil l=1.25n
xldp2 dp1 dp2 strand_coil l=1.25n
xldp3 dp2 dtp strand_coil l=0.625n
xldn0 outn dn0 strand_coil l=0.625n
xldn1 dn0 dn1 strand_coil l=1.25n
xldn2 dn1 dn2 strand_coil l=1.25n
xldn3 dn2 dtn strand_coil l=0.625n

* line terminations, 50 ohm rppd
xrgtp gtp vgl gnd rppd w=10u l=1.65u
xrgtn gtn vgl gnd rppd w=10u l=1.65u
xrdtp dtp vcc gnd rppd w=10u l=1.65u
xrdtn dtn vcc gnd rppd w=10u l=1.65u

* core
xcore gp0 gn0 gp1 gn1 gp2 gn2 dp0 dn0 dp1 dn1 dp2 dn2
+ vsh vsl qa1 qb1 tail0 tail1 tail2 vcx vef gnd strand_core

* weight DACs, replicas into the top of the string, cascodes on vsl
xdac0 tail0 vrep iref0 vsl c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 vcc gnd strand_dac
xdac1 tail1 vrep iref1 vsl c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 vcc gnd strand_dac_centre
xdac2 tail2 vrep iref2 vsl c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 vcc gnd strand_dac

* centre sign
xsign qa1 qb1 vsh vsl s1 vcc gnd strand_sign

* bias
xbias ibias range vcx vef vrep vsh vsl vgl iref0 iref1 iref2 vcc gnd strand_bias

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
