* Noise figure known answers
* Both cells take the pins of strand and pass inp and inn to outp and outn.

* 100 ohm across the port, equal to the source: F = 1 + T / 290 K
.subckt noise_shunt vcc gnd inp inn outp outn
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 s1 range ibias
rshunt inp inn 100
vwirep inp outp 0
vwiren inn outn 0
rbias ibias gnd 10k noisy=0
.ends noise_shunt

* 10 dB T attenuator matched to 100 ohm differential: F = 1 + 9 T / 290 K
.subckt noise_attenuator vcc gnd inp inn outp outn
+ c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 s1 range ibias
.param k={pwr(10, 0.5)} arm={50 * (k - 1) / (k + 1)} leg={200 * k / (k * k - 1)}
rinp inp mp {arm}
rinn inn mn {arm}
rleg mp mn {leg}
routp mp outp {arm}
routn mn outn {arm}
rbias ibias gnd 10k noisy=0
.ends noise_attenuator
