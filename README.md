# Strand

Strand is a tunable three-tap distributed transversal notch filter for the receiver of an impulse-radio UWB localization chip on IHP SG13G2. It sits between the LNA and the correlator, passes 3.1 to 6 GHz, and places one notch of at least 25 dB on a narrow-band interferer in a low range (2.2 to 2.6 GHz) or a high range (5.0 to 5.9 GHz). Each tap is an emitter-follower buffer driving an npn13G2 Gilbert cell with emitter degeneration, whose tail comes from a 6-bit DAC. The input pair of each tap is split into two halves with tails of their own: in the outer taps the DAC's top leg feeds one half and its other legs the other, and in the centre tap the range pin turns one half's legs off in the high range, so that neither a low code nor the high range leaves a tap at the low current density where it compresses most. The taps sit between two lumped LC lines of 25 ps a section, so the response is H = a0 + a1 e^-jωτ + a2 e^-j2ωτ with τ = 50 ps, and the notch falls where a1/a0 = -2 cos(ωτ). The codes are trimmed per part by Python from the tap responses measured at the operating condition.

```
           gate line (25 ps a section, 50 ohm a side)
 in ->[Cdc]-> L/2 --G0-- L --G1-- L --G2-- L/2 -> 50 ohm rppd -> vgl
               |        |        |
             tap0     tap1     tap2      followers + Gilbert cell, two tails from a DAC   [strand_core, drawn]
               |        |        |
 out <-------- L/2 --D0-- L --D1-- L --D2-- L/2 -> 50 ohm rppd -> vcc
           drain line (contra-directional: output at the input end)

 ibias -> strand_bias [drawn] -> follower bias, DAC references (range pin), vcx, vsh, vgl, vsl
 c0[5:0] c2[5:0] -> strand_dac [drawn]   c1[5:0], range -> strand_dac_centre [drawn]   s1 -> strand_sign [drawn]
 coils, terminations, DC blocks, decoupling and wiring: top schematic with wire loads, placed by the floor plan
```

Every active block is drawn: the core (the three taps and the line capacitors), the three weight DACs, the bias block and the sign switch. The coils, terminations, DC blocks and decoupling stay in the top schematic `cells/strand.spice`, which carries the estimated wire loads of the floor plan (`make floorplan`). The floor plan places every block and gives the IP's outline, 1461.8 um by 1001.7 um (1.464 mm2). That area is an estimate of the outline, because the floor plan is no sign-off view: nothing in it is routed, and the coils, sized by a published expression since the kit has no inductor model, have no model of their own.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 1f21d2c with an empty HOME, named CI 1f21d2c in the tables. The run was held to two cores, as on a two-core machine (`taskset -c 0,1 /usr/bin/time -f "%e s elapsed, %U s user, %S s system" bash .ci/run` on the 8-core AMD EPYC machine); it took 2517 s elapsed, 4575 s user and 69 s system, then ran `make rules`, which found no place that breaks M1.e, M1.f, Mn.e, Mn.f or LU.b in the five cells, and ended with `SIGNOFF PASS` for `signoff/strand.toml`, `signoff/strand_bias.toml`, `signoff/strand_core.toml`, `signoff/strand_dac.toml`, `signoff/strand_dac_centre.toml` and `signoff/strand_sign.toml`. Every active block (`strand_core`, `strand_dac` twice, `strand_dac_centre`, `strand_bias` and `strand_sign`) is simulated from its extraction (Magic, capacitance only) in every bench, inside the top schematic with the floor plan's wire loads, so every row of the filter comes from the extracted blocks, and signoff's table calls none of them "met on the schematic". Rows are judged at tt, ss_3v0_m40, ss_3v0_125 and ff_3v6_m40 unless they name fewer corners, and notch_depth_mismatch is judged at tt with 20 fixed-seed samples. The rows marked as the project's own are in `signoff/strand.toml`, outside the locked limits. The datasheet (`doc/datasheet.rst`) gives every row of the filter at every corner.

| Row | Limit | Worst | Corner | From | Run |
|---|---|---|---|---|---|
| notch_depth | at least 25 dB | 41.23 dB | ss_3v0_125 | extracted blocks with wire loads | CI 1f21d2c |
| notch_depth_mismatch | at least 25 dB | 40.01 dB | tt, sample 14 of 20 | extracted blocks with wire loads | CI 1f21d2c |
| notch_frequency | at most 50 MHz | 9.90 MHz | ss_3v0_m40 | extracted blocks with wire loads | CI 1f21d2c |
| notch_drift | at most 100 MHz | 51.77 MHz | ss_3v0_m40 and ss_3v0_125 (one 27 C trim), 5.9 GHz | extracted blocks with wire loads | CI 1f21d2c |
| gain_4ghz | at least -6 dB | -3.75 dB | ss_3v0_125 | extracted blocks with wire loads | CI 1f21d2c |
| s11 | at most -8 dB | -15.24 dB | ss_3v0_125 | extracted blocks with wire loads | CI 1f21d2c |
| tone_rejection | at least 25 dB | 40.58 dB | ss_3v0_m40 | extracted blocks with wire loads | CI 1f21d2c |
| tone_rejection_tt | at least 25 dB | 58.46 dB, the fit floor's bound | tt | extracted blocks with wire loads | CI 1f21d2c |
| power | at most 110 mW | 84.60 mW | tt | extracted blocks with wire loads | CI 1f21d2c |
| hbt_vce | at most 1.5 V | 1.3890 V | ss_3v0_m40 at 3.6 V, 125 C | extracted blocks with wire loads | CI 1f21d2c |
| stability | at least 1.0 | 1.0034 | tt | extracted blocks with wire loads, and schematic core with 50 pH | CI 1f21d2c |
| stability_internal | at most -40 dB | -49.59 dB | ss_3v0_125 | extracted blocks with wire loads, and schematic core with 50 pH | CI 1f21d2c |
| model_agreement | at most 40 MHz | 11.20 MHz | ss_3v0_125 | model against the extracted blocks with wire loads | CI 1f21d2c |
| notch_depth_stretch | at least 35 dB (stretch) | 42.38 dB | tt | extracted blocks with wire loads | CI 1f21d2c |
| tone_rejection_5ghz (project's own) | at least 25 dB | 28.03 dB | ff_3v6_m40 | extracted blocks with wire loads | CI 1f21d2c |
| through_ripple (project's own) | at most 1.5 dB | 0.38 dB | tt | extracted blocks with wire loads | CI 1f21d2c |
| through_gain_4ghz (project's own) | at least 0 dB | 1.54 dB | ss_3v0_125 | extracted blocks with wire loads | CI 1f21d2c |
| through_s11 (project's own) | at most -8 dB | -15.23 dB | ss_3v0_125 | extracted blocks with wire loads | CI 1f21d2c |
| in_band_depth (project's own, 2.8, 3.5 and 4.5 GHz) | at least 25 dB cancellation depth | 40.38 dB | ff_3v6_m40 | extracted blocks with wire loads | CI 1f21d2c |
| in_band_frequency (project's own) | at most 50 MHz | 25.29 MHz | ff_3v6_m40 | extracted blocks with wire loads | CI 1f21d2c |
| noise_figure_through (project's own) | at most 10 dB (stretch) | 12.80 dB, missed | tt, 3.1 GHz | extracted blocks with wire loads | CI 1f21d2c |
| tap2_gain (`strand_core.toml`) | at least -1 dB | 0.17 dB | ss_3v0_125 | extracted core with wire loads | CI 1f21d2c |
| bit_weights (`strand_dac.toml`) | at most 0.1 LSB | 0.016 LSB | ss_3v0_m40 | extracted outer DAC | CI 1f21d2c |
| replica_ratio (`strand_dac.toml`) | at most 5% | 3.78% | ss_3v0_m40 | extracted outer DAC | CI 1f21d2c |
| bit_weights (`strand_dac_centre.toml`) | at most 0.1 LSB | 0.030 LSB | ss_3v0_m40 | extracted centre DAC | CI 1f21d2c |
| replica_ratio (`strand_dac_centre.toml`) | at most 5% | 4.81% | ss_3v0_m40 | extracted centre DAC | CI 1f21d2c |
| centre_low_ratio (`strand_bias.toml`) | at most 1.8% | 1.20% | ss_3v0_125 | extracted bias block | CI 1f21d2c |
| centre_high_ratio (`strand_bias.toml`) | at most 3.5% | 1.14% | ss_3v0_125 | extracted bias block | CI 1f21d2c |
| follower_sink (`strand_bias.toml`) | at most 14% | 12.77% | ss_3v0_m40 | extracted bias block | CI 1f21d2c |
| base_drop (`strand_sign.toml`) | at most 10 mV | 7.46 mV | ss_3v0_125 | extracted sign switch | CI 1f21d2c |

The bounds of the bias block's and the sign switch's rows are derived beside the rows in their configurations. The follower sink reference reads up to 12.8% under its designed 13 x ibias at -40 C, in the schematic as in the layout, and its bound comes from hbt_vce (`doc/design_notes.rst`, Bias block drawn).

The tone test at 2.4 GHz at tt left a residual tone under the fit floor (56.1 uV against 60.7 uV), so its figure is the rejection that the floor proves. The tone bench takes that bound only after the incident tone, the length of both runs and the monocycle at the output have been checked, so a missing tone or a dead output still stops it.

The four planted faults were caught in the same run: bias_wide_follower_reference took hbt_vce to 1.8334 V (ss_3v0_m40 at 3.6 V, 125 C, outside the limit at 125 C at all four corners) and put the bias block's follower sink 89.4 to 90.1% off, dac_exchanged_legs took model_agreement to 204.7 MHz (ss_3v0_m40, 54.7 to 204.7 MHz at the four corners) and put bits 3 and 2 of both DACs 4.0 LSB off their weights, and layout_crossed_emitter failed lvs of the core.

The stability bench runs twice at every corner: on the extracted blocks, and on the schematic core with 50 pH of estimated wiring at every follower and quad base (`benches/strand_core_wired.spice`), because extraction gives no inductance. It prints the worse of the two. It kicks the P follower of each tap, the N follower of the centre tap and one base of each quad half, because the mirrored P and N followers rang down within 0.008 dB of each other at all four corners, and it takes the trim's codes before the depth refinement, which serves only the notch depth.

The benches also print figures that no row judges:

| Figure | Bench | Meaning | Worst | Corner | Run |
|---|---|---|---|---|---|
| nf_through_3100mhz_db and eight more | notch | noise figure of the through setting and of the 2.4 and 5.45 GHz codes at 3.1, 4 and 6 GHz, source at 290 K, load noiseless; every corner is in the datasheet | 27.38 dB (2.4 GHz codes, 3.1 GHz); through 15.04 dB | ss_3v0_125 | CI 1f21d2c |
| harmonic_db | tone | third harmonic of the tone at the output against the incident tone times the 4 GHz gain | -26.56 dB | ff_3v6_m40 | CI 1f21d2c |
| harmonic_5ghz_db | tone | the same with the 5.0 GHz tone and codes | -35.51 dB | ff_3v6_m40 | CI 1f21d2c |
| compression_spread_db | tone | largest difference of the taps' compression under the 50 mV tone, each alone at its 2.4 GHz code | 0.139 dB | ss_3v0_m40 | CI 1f21d2c |
| cell_vcb_min_v | bias | least collector-base voltage of a pair or quad device | 0.1051 V | ff_3v6_m40, -40 C | CI 1f21d2c |
| vcb_min_v | bias | least collector-base voltage of any biased HBT (a follower) | -0.1970 V | tt, 125 C | CI 1f21d2c |
| ic_per_nx_max_ma | bias | highest collector current per emitter | 0.898 mA at 125 C | ff_3v6_m40 | CI 1f21d2c |
| path_difference_mv | sign | drop of the straight path less that of the crossed path from the same level | 0.0000 mV | every corner | CI 1f21d2c |
| strand_core.area_um2 | signoff lvs | area of the drawn core, 380 um by 80 um, pictured in `doc/strand_core_layout.png` | 30400 um2 | | CI 1f21d2c |
| strand_dac.area_um2 | signoff lvs | area of an outer DAC, 137.9 um by 207.1 um, pictured in `doc/strand_dac_layout.png`, against the project's goal of 30000 um2 | 28559 um2 | | CI 1f21d2c |
| strand_dac_centre.area_um2 | signoff lvs | area of the centre DAC, 127.5 um by 307.8 um, pictured in `doc/strand_dac_centre_layout.png`, against the project's goal of 40000 um2 | 39232 um2 | | CI 1f21d2c |
| strand_bias.area_um2 | signoff lvs | area of the bias block, 65.4 um by 109.4 um, pictured in `doc/strand_bias_layout.png` | 7158 um2 | | CI 1f21d2c |
| strand_sign.area_um2 | signoff lvs | area of the sign switch, 28.2 um by 116.1 um, pictured in `doc/strand_sign_layout.png` | 3274 um2 | | CI 1f21d2c |

The IP's outline is 1502.4 um by 1001.7 um (1.505 mm2) by the floor plan (`layout/strand_floorplan.py` on the layouts of commit 4046552, `doc/strand_floorplan.png`). No configuration judges that figure, because the floor plan is no sign-off view: nothing in it is routed, and its coils are sized by the current-sheet expression for the kit's inductor PCells, which have no model.

The benches took 63 CPU-minutes in that run by their own clocks (summed over their runs: notch 26 over 24 runs, tone 17, stability 10, drift 5, model 4, bias 1). The longest single run was the tone bench at ss_3v0_125, 274 s, against 900 s. Side by side on the same machine, a clean clone of ab585e6 (before the DACs' tie columns) took 2973 s elapsed and a clean clone of 4046552 (with them) 3097 s, with the benches' own clocks equal within 5%: the 124 s come from extracting the larger DACs, and no cut that keeps every check's coverage was found (`doc/design_notes.rst`, CI time with the tie columns). The machine's speed varied through the day (CI 4046552 alone took 3440 s). The budget of 4,500 s is set on the 8-core Xeon at 2.0 GHz, which this run did not use (`signoff/pending`).

### Passband tilt

The three taps lie 50 ps apart, so the passband tilts with the codes. The notch bench prints the gain at 3.1 and 6 GHz beside the 4 GHz gain for every target. At tt (extracted blocks with wire loads, CI 1f21d2c) it gave:

| Target | 3.1 GHz | 4 GHz | 6 GHz |
|---|---|---|---|
| 2.2 GHz | -6.13 dB | 1.01 dB | 9.24 dB |
| 2.4 GHz | -8.05 dB | 0.15 dB | 8.85 dB |
| 2.6 GHz | -10.52 dB | -0.61 dB | 8.68 dB |
| 5.0 GHz | 3.45 dB | -1.47 dB | -1.01 dB |
| 5.45 GHz | 4.67 dB | 1.05 dB | -6.97 dB |
| 5.9 GHz | 2.80 dB | -0.06 dB | -25.65 dB |

In the low range the gain therefore rises by 15 to 19 dB from 3.1 to 6 GHz. In the high range it falls from 3.1 GHz toward the notch, by 4 dB at the 5.0 GHz codes and by 28 dB at the 5.9 GHz codes, whose notch lies just below 6 GHz. A correlator should equalize the band for the range in use.

## Setting up

Strand needs ngspice with the IHP SG13G2 PDK under `PDK_ROOT`, OpenVAF for the tap model, Python 3 with the packages in `requirements.txt` (gdstk draws the blocks and the floor plan, the klayout module makes the kit's PCells, and matplotlib draws the datasheet's plots), and the sign-off command `signoff`, which is installed on the project's machines with KLayout, Magic and Netgen and is not part of this repository. On a fresh Debian machine:

```
apt-get install -y ngspice make
python3 -m pip install -r requirements.txt
```

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make` | Trims for a 2.4 GHz notch at the typical corner, prints the codes, notch frequency, depth and 4 GHz gain, and writes the response to `build/response.csv` and a plot of it to `build/response.png`. `python3 -m strand --target 3.5` trims for any other target from 2.2 to 5.9 GHz on the 5 MHz raster, and `python3 -m strand --through` sets the through setting and prints its codes, ripple, 4 GHz gain and S11. |
| `make check` | Runs the unit tests, then `signoff run` on each configuration in `signoff/`, then `make rules`, then prints `signoff/pending`. This is the CI's test command. |
| `make sim BENCH=notch CORNER=ss_3v0_125` | Runs one bench at one corner without mismatch samples. |
| `make layout` | Draws the core, the two DAC cells, the bias block and the sign switch into `build/gds/`. `make check` does this first. |
| `make rules` | Measures M1.e, Mn.e, M1.f and Mn.f (the spacing beside a wide line) and LU.b (each part of n+ active within 20 um of a substrate tie) on every part of the five cells in `build/gds/`, which the kit's deck as `signoff` runs it does not, and fails at any place that breaks one. Run it after `make layout`. |
| `make floorplan` | Places every block of the IP with the kit's inductor PCells for the coils, writes `build/gds/strand_floorplan.gds`, `doc/strand_floorplan.png` and the wire tables in `build/floorplan/`, and prints the IP's width, height and area and the length and load of every connection between blocks. It is not part of CI. |
| `make picture` | Renders the block layouts to `doc/strand_core_layout.png`, `doc/strand_dac_layout.png`, `doc/strand_dac_centre_layout.png`, `doc/strand_bias_layout.png` and `doc/strand_sign_layout.png`. |
| `make crossed` | Runs the core gain, bias and notch benches, and the tone bench at the cold crossings, at six corners outside the locked ones (`tools/crossed_corners.toml`). It takes about 8 minutes on four workers and is not part of CI. |
| `make tables` | Prints the npn13G2 bias and fT tables that the HBTs were sized from. |
| `make model` | Compiles the Verilog-A tap model. `make check` does this first. |
| `make codes` | Trims the transistors for every 50 MHz from 2.2 to 5.9 GHz at the four corners and writes `doc/codes.csv` and `doc/codes.rst`. On commit b9b5110 it took 1100 s on four workers of the 8-core AMD EPYC machine, with the records and receiver runs sharing it, and it is not part of CI. |
| `make records` | Runs the tone records that are too long for CI on the model and writes `doc/records.csv` and `doc/records.rst`. On commit b9b5110 it took 198 s, the time of its ff_3v6_m40 run, and it is not part of CI. |
| `make receiver` | Measures the input 1 dB compression, the IIP3, the largest 2.4 GHz interferer with the monocycle's loss under it, and the pulse fidelity on the extracted IP at tt and ff_3v6_m40, and writes `doc/receiver.csv` and `doc/receiver.rst`. On commit b9b5110 it took 744 s, both corners side by side on the 8-core AMD EPYC machine with the code tables' and records' runs sharing it, and it is not part of CI. |
| `make datasheet` | Makes the datasheet's plots and tables from the last whole sign-off run in `build/signoff`. |

## Ports of strand

| Pin | Direction | Level | Function |
|---|---|---|---|
| vcc, gnd | supply | 3.0 to 3.6 V | single supply |
| inp, inn | input | 100 ohm differential, DC-blocked on chip (10 pF) | RF input from the LNA |
| outp, outn | output | 100 ohm differential, DC-coupled, common mode vcc - 0.006 V to vcc - 0.718 V | RF output to the correlator |
| c0[5:0], c2[5:0] | input | CMOS, vcc and gnd | outer tap weights (a0, a2) |
| c1[5:0] | input | CMOS, vcc and gnd | centre tap weight (abs(a1)) |
| s1 | input | CMOS | centre tap sign, 1 makes a1 negative |
| range | input | CMOS | 0 selects the low range (centre full scale 1.6 a0), 1 the high range (0.6 a0) |
| ibias | input | 100 uA at 27 C into the pin, proportional to absolute temperature | reference current |

The output common mode is vcc minus the drop D of the drain-line termination, which carries half of every tail. D grows with the codes and with temperature. The bias bench (CI 1300029) measured vcc - 0.006 V at all codes 1 and vcc - 0.718 V at all codes 63 and 125 C at the ss corners, so a DC-coupled load must accept that whole range.

## Trim

`strand/trim.py` refuses a target outside 2.2 to 5.9 GHz or off the 5 MHz raster before any simulation, with an error that names the target. A target of the specification's ranges (2.2 to 2.6 GHz and 5.0 to 5.9 GHz) takes that range; a target between them, inside the passband, takes the range whose weights fit with the outer taps highest and the centre weight under 0.9 of its full scale, and is judged by its cancellation depth (below). It then measures each tap alone at the operating condition on six codes, solves the notch equation for real weights, scales them until the first tap reaches full code, maps the weights to codes through the measured curves, and measures seven codes around each estimate. It picks the code set with the deepest modelled notch relative to the 4 GHz gain, checks it with all taps on, and takes one correction step when the notch misses the target by more than 10 MHz.

A notch that is still shallower than 40 dB at its target is then refined on the whole circuit, because the taps load each other and the model that adds them up can miss the deepest set by several codes. Each round measures the filter at the set and one code either side on every tap, keeps the deepest set measured, and fits each tap's step from the same points to propose the next set within four codes. At most three rounds run, and a set that moved is swept once more at the end.

A notch inside the passband has no fixed reference, since three taps tilt the band, so the trim minimises abs(H) at the target over the sum of the three taps' magnitudes there, each measured alone at its code, and reports that ratio as the cancellation depth. Its width is taken at 10 dB under the mean of its shoulders, the largest gain within 300 MHz on each side (`doc/design_notes.rst`, A notch anywhere from 2.2 to 5.9 GHz).

The through setting holds the centre tap at full code in the low range with s1 = 1 and sets both outer taps to one code that flattens the passband, since with a0 = a2 against a1 the response is abs(H) = a1 - 2 a0 cos(wt). The trim sweeps the outer codes 0 and 16, predicts the ripple of every outer code from them, and sweeps the flattest once more (`doc/design_notes.rst`, Through setting). With s1 = 1 the through setting inverts the output at every corner.

The targets of one condition share their simulations, because the coarse points of every target in a range are the same operating points. One ngspice process measures the coarse codes of every range in use, one the codes around every estimate, one checks every target whole, one takes the correction steps, and one each refinement round. Each point runs one AC sweep on a linear grid that holds the targets of its range and 4 GHz exactly. Targets on a 5 MHz raster always fit, and a set of targets whose grid would need more than 401 points is refused before any simulation. Every operating point of the filter goes straight to gmin stepping, which ends at shunts of 1 Gohm from every node to ground, because the last steps below 1 nS a node took most of the iterations, and with 0.1 nS two settings of 156 failed to converge (`doc/design_notes.rst`, Operating points on two cores). The shunts move the bias levels by less than 0.7 mV. A target that no code set reaches, a non-finite gain or a weight outside the DAC range stops the trim with an error that names the target.

## Model

`model/strand_tap.va` is a behavioural tap for OpenVAF (`make model` compiles it to `build/model/strand_tap.osdi`, which `signoff/strand.toml` loads). It has the drawn tap's signal ports (gp, gn, dp, dn) and takes the tap's code, the sign and the range as pins, because it stands for the tap together with its DAC, bias and sign switch. It reads the code through the designed binary weights, x = code + 0.5 (the trickle), and sets:

- the transconductance of a degenerated pair whose tail follows x, g = gain x (full + knee) / (full (x + knee)), negated by the sign on the centre tap. An outer tap is two such half pairs, at x_a = 32 b5 + 0.25 and x_b = (code mod 32) + 0.25 with full = 31.75, and the centre tap one pair at x with full = 63.5, since its high range runs one half of its pair alone;
- a delay network (1 - s tau_zero) / (1 + s tau_pole), written with ddt of charges, whose time constants follow fixed + first / x + second / x^2 of the whole tap's x because the devices charge slower at low current and both halves feed one quad;
- compression as limit x / full times tanh of the small-signal current over that limit, for each half;
- port capacitances at the gate and drain nodes, the drain's linear in x.

Each law has one set of values for each range. `model/strand_model.spice` places the three taps between the same coils, wire loads, line capacitors, terminations and DC blocks as `cells/strand.spice`, with the ports of `strand`, so the trim runs it as it runs the transistors. A test holds the model's lines to the filter's.

The model bench (`benches/model.py`) takes the parameters at each corner from block runs of the extracted core with its DACs, bias and sign switches (`benches/strand_taps.spice`, the filter without its lines, each line node reached through a 1 F coupling and fed its DC through a 1 mH choke). One ngspice process steps each tap through the calibration codes 63, 16 and 3 in both ranges with the other taps held at code 40 and drives the tap's gate pair and drain pair in turn from 1 to 6 GHz. A second drives each tap at full code with a 2.4 GHz tone of 5 mV and of 50 mV at its gate pair, the line nodes held at their operating levels, in transients of 1.25 ns with steps of at most 4 ps. The gain and delay laws are fitted through the calibration codes, the port capacitances less the kit line capacitor of the same run, and the tanh limit from the fall of the fundamental at 50 mV. The bench then trims the model for the six targets of the notch bench, runs the transistors at the model's codes, and prints agreement_mhz, the largest difference of the two notch frequencies. It also sweeps every centre code with both signs in both ranges on the model, the outer taps at their 2.4 and 5.45 GHz codes, and writes `sweep.csv` and `agreement.csv` into its run folder for the datasheet. It took 106 s at tt on one core of the 8-core machine (`doc/design_notes.rst`, Transient steps).

The model keeps the designed binary weights between the calibration codes, so a DAC that does not follow them moves agreement_mhz (see the planted faults). It also assumes that every tail follows its own code, which is why the hot corner, where the tails sit closest to the DAC's compliance, shows the largest difference (`doc/design_notes.rst`).

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. Strand has no logic, because the codes, sign and range are static pins, so no OpenROAD flow or logic fault applies.

| Fault | Patch | Slip | Caught by |
|---|---|---|---|
| layout_crossed_emitter | `tests/faults/layout_crossed_emitter.patch` | both follower emitter risers drawn for the P side, so one pair device of every tap has an open base | lvs of `strand_core` |
| bias_wide_follower_reference | `tests/faults/bias_wide_follower_reference.patch`, rebuilt with `make layout` | the follower sink reference drawn as wide as a whole tap sink, in the schematic and the layout script alike, so the tap sinks copy it one to one, the followers lose most of their current and vcx rises | hbt_vce (bias bench), at 125 C at every corner, and follower_sink of `signoff/strand_bias.toml` |
| dac_exchanged_legs | `tests/faults/dac_exchanged_legs.patch`, rebuilt with `make layout` | the gates of the 8-unit and 4-unit legs of both DACs exchanged (in both halves of the centre DAC), in the schematics and the layout script alike | model_agreement (model bench), which the model's designed weights expose, and bit_weights of each DAC's own configuration |

## Files

| Folder | Contents |
|---|---|
| `cells/` | the blocks as hand-written SPICE subcircuits: `strand_tap`, `strand_core`, `strand_dac`, `strand_dac_centre` with their gate switch `strand_dac_switch`, `strand_bias`, `strand_sign`, the line section `strand_coil`, the wire load `strand_wire` and the top `strand` |
| `layout/` | the gdstk scripts that draw `strand_core`, both DACs, `strand_bias` and `strand_sign` (`make layout`), the check of the spacing beside wide lines (M1.e, Mn.e, M1.f, Mn.f) and of the substrate ties' reach (LU.b) on every part of a shape (`make rules`, which `make check` runs after the sign-off, because the kit's deck as `signoff` runs it lets some parts pass), the floor plan (`make floorplan`), the kit PCell export they call, and the picture script (`make picture`) |
| `model/` | the Verilog-A tap and the behavioural filter around it |
| `strand/` | the trim, the measurements, the noise figure, the receiver's figures, the model fits, the ngspice runner and the netlist walk, which takes every probe name from the netlist that a bench is handed |
| `benches/` | the command benches notch, drift, tone, bias, stability, model, core_gain, dac, bias_block and sign, the codes, records and receiver benches of `make codes`, `make records` and `make receiver`, the schematic core with estimated wiring that only the stability bench uses, and the taps without their lines that the model bench calibrates on |
| `signoff/` | `strand.toml`, the locked limits it includes, `strand_core.toml` for the drawn core with its tap 2 gain row and layout fault, `strand_dac.toml` and `strand_dac_centre.toml` for the drawn DACs with their bit and replica rows and the DAC fault, `strand_bias.toml` for the drawn bias block with its reference rows and the bias fault, `strand_sign.toml` for the drawn sign switch with its drop row, and `pending` |
| `tests/` | unit tests of the measurements, the trim, the model fits and the model's lines, the netlist walk, the floor plan's inductance, coupling and wire figures, the layout rule check and the table tools, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `tools/` | the generator of the HBT bias and fT tables, the crossed corners run, and the generators of the code tables, the records, the receiver figures and the datasheet's plots and tables |
| `doc/` | the datasheet, the design review table, the design notes, the generated code tables, records and receiver figures, and the pictures made by `make picture` and `make datasheet` |
