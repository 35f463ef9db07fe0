# Strand

Strand is a tunable three-tap distributed transversal notch filter for the receiver of an impulse-radio UWB localization chip on IHP SG13G2. It sits between the LNA and the correlator, passes 3.1 to 6 GHz, and places one notch of at least 25 dB on a narrow-band interferer in a low range (2.2 to 2.6 GHz) or a high range (5.0 to 5.9 GHz). Each tap is an emitter-follower buffer driving an npn13G2 Gilbert cell whose tail comes from a 6-bit DAC. The taps sit between two lumped LC lines of 25 ps a section, so the response is H = a0 + a1 e^-jωτ + a2 e^-j2ωτ with τ = 50 ps, and the notch falls where a1/a0 = -2 cos(ωτ). The codes are trimmed per part by Python from the tap responses measured at the operating condition.

```
           gate line (25 ps a section, 50 ohm a side)
 in ->[Cdc]-> L/2 --G0-- L --G1-- L --G2-- L/2 -> 50 ohm rppd -> vgl
               |        |        |
             tap0     tap1     tap2      followers + Gilbert cell, tail from a DAC
               |        |        |
 out <-------- L/2 --D0-- L --D1-- L --D2-- L/2 -> 50 ohm rppd -> vcc
           drain line (contra-directional: output at the input end)

 ibias -> strand_bias -> follower bias, DAC references (range pin), vcx, vsh, vgl, vsl
 c0[5:0] c2[5:0] -> strand_dac (outer)   c1[5:0] -> strand_dac (centre)   s1 -> strand_sign
```

## Results

RESULTS_TABLE

## Setting up

Strand needs ngspice with the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository. On a fresh Debian machine:

```
apt-get install -y ngspice make
python3 -m pip install -r requirements.txt
```

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make` | Trims for a 2.4 GHz notch at the typical corner, prints the codes, notch frequency, depth and 4 GHz gain, and writes the response to `build/response.csv`. `python3 -m strand --target 5.45` trims for another target. |
| `make check` | Runs the unit tests, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. This is the CI's test command. |
| `make sim BENCH=notch CORNER=ss_3v0_125` | Runs one bench at one corner without mismatch samples. |
| `make tables` | Prints the npn13G2 bias and fT tables that the HBTs were sized from. |

## Ports of strand

| Pin | Direction | Level | Function |
|---|---|---|---|
| vcc, gnd | supply | 3.0 to 3.6 V | single supply |
| inp, inn | input | 100 ohm differential, DC-blocked on chip (10 pF) | RF input from the LNA |
| outp, outn | output | 100 ohm differential, DC-coupled, common mode OUTPUT_CM | RF output to the correlator |
| c0[5:0], c2[5:0] | input | CMOS, vcc and gnd | outer tap weights (a0, a2) |
| c1[5:0] | input | CMOS, vcc and gnd | centre tap weight (abs(a1)) |
| s1 | input | CMOS | centre tap sign, 1 makes a1 negative |
| range | input | CMOS | 0 selects the low range (centre full scale 1.6 a0), 1 the high range (0.6 a0) |
| ibias | input | 100 uA at 27 C into the pin, proportional to absolute temperature | reference current |

The output common mode is vcc minus the drop D of the drain-line termination, which carries half of every tail. D grows with the codes and with temperature, so a DC-coupled load must accept the whole range above.

## Trim

`strand/trim.py` measures each tap alone at the operating condition on six codes, solves the notch equation for real weights, scales them until the first tap reaches full code, maps the weights to codes through the measured curves, and measures seven codes around each estimate. It then picks the code set with the deepest modelled notch relative to the 4 GHz gain, checks it with all taps on, and takes one correction step when the notch misses the target by more than 10 MHz. Every operating point of one condition runs in one ngspice process. A target that no code set reaches, a non-finite gain or a weight outside the DAC range stops the trim with an error that names the target.

## Files

| Folder | Contents |
|---|---|
| `cells/` | the blocks as hand-written SPICE subcircuits: `strand_tap`, `strand_core`, `strand_dac`, `strand_bias`, `strand_sign`, `strand_coil` and the top `strand` |
| `strand/` | the trim, the measurements, the ngspice runner and the netlist walk |
| `benches/` | the command benches notch, drift, tone, bias and stability |
| `signoff/` | `strand.toml`, the locked limits it includes, and `pending` |
| `tests/` | unit tests of the measurements, the trim and the netlist walk, with their inputs in `tests/cases/` |
| `tools/` | the generator of the HBT bias and fT tables |
| `doc/` | the design review table and the design notes |
