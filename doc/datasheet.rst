Strand datasheet
================

Strand is a tunable three-tap transversal notch filter for the receiver of
an impulse-radio UWB localization chip on IHP SG13G2. It sits between the LNA
and the correlator, passes 3.1 to 6 GHz into 100 ohm differential, and places
one notch of at least 25 dB on a narrow-band interferer in the low range
(2.2 to 2.6 GHz) or the high range (5.0 to 5.9 GHz). The notch frequency is
set by three 6-bit tap codes, a sign bit and a range pin, which you trim per
part at the operating condition.

Each tap is an emitter-follower buffer driving an npn13G2 Gilbert cell with
emitter degeneration. The input pair of each tap is split into two halves
with tails of their own. In the outer taps the top bit's leg feeds one half
and the other legs the other, and in the centre tap the high range runs one
half alone, so that neither a low code nor the high range leaves a tap at
the low current density where it compresses most. The taps sit between two
lumped LC lines of 25 ps a
section, and the drain line runs the other way, so the output is taken at the
input end. The response is

.. math::

   H = a_0 + a_1 e^{-j\omega\tau} + a_2 e^{-j2\omega\tau}, \qquad \tau = 50\ \mathrm{ps},

and the trim sets a0 and a2 near equal, so the notch falls where
a1/a0 = -2 cos(ωτ). The centre tap's sign bit gives a negative a1 in the
low range, and the range pin sets the centre tap's full scale to 1.6 a0
(low range) or 0.6 a0 (high range).

Block diagram
-------------

::

              gate line (25 ps a section, 50 ohm a side)
    in ->[Cdc]-> L/2 --G0-- L --G1-- L --G2-- L/2 -> 50 ohm -> vgl
                  |        |        |
                tap0     tap1     tap2      follower + Gilbert cell
                  |        |        |       two tails from a 6-bit DAC
    out <-------- L/2 --D0-- L --D1-- L --D2-- L/2 -> 50 ohm -> vcc
              drain line (output at the input end)

    ibias -> bias: follower sinks, DAC references (range), vcx, vsh, vgl, vsl
    c0, c2 -> outer DACs      c1, range -> centre DAC      s1 -> centre sign switch

Every active block is drawn. The core (three taps with their followers and
the line capacitors) measures 380 um by 80 um. The three weight DACs are two
cells, strand_dac for the outer taps (137.9 um by 207.1 um) and
strand_dac_centre for the centre tap (127.5 um by 307.8 um). The bias block
measures 65.4 um by 109.4 um and the sign switch 28.2 um by 116.1 um. The
coils, terminations, DC blocks and decoupling are placed by the floor plan,
and the top schematic carries the floor plan's wire loads, so every figure
of the tables comes from the extracted blocks with those loads.

.. image:: strand_core_layout.png
   :alt: Layout of the drawn core
   :width: 100%

.. image:: strand_dac_layout.png
   :alt: Layout of the outer weight DAC
   :width: 30%

.. image:: strand_dac_centre_layout.png
   :alt: Layout of the centre weight DAC
   :width: 30%

.. image:: strand_bias_layout.png
   :alt: Layout of the bias block
   :width: 30%

.. image:: strand_sign_layout.png
   :alt: Layout of the sign switch
   :width: 15%

The floor plan places every block with the kit's inductor PCells for the
coils. Each coil is drawn so that it and its leads make its line section,
because the leads from the core to the coils run 200 to 590 um. The outline
is 1502.4 um by 1001.7 um (1.505 mm2). It is an estimate of the IP's area,
not a sign-off view: nothing is routed, and the coils' inductance comes from
the current-sheet expression, since the kit has no inductor model.

.. image:: strand_floorplan.png
   :alt: Floor plan of the IP
   :width: 100%

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vcc, gnd
     - supply
     - 3.0 to 3.6 V
     - single supply
   * - inp, inn
     - input
     - 100 ohm differential, DC-blocked on chip (10 pF)
     - RF input from the LNA
   * - outp, outn
     - output
     - 100 ohm differential, DC-coupled, common mode vcc - 0.006 V to
       vcc - 0.72 V
     - RF output to the correlator
   * - c0[5:0], c2[5:0]
     - input
     - CMOS, vcc and gnd
     - outer tap weights (a0, a2)
   * - c1[5:0]
     - input
     - CMOS, vcc and gnd
     - centre tap weight (abs(a1))
   * - s1
     - input
     - CMOS
     - centre tap sign, 1 makes a1 negative
   * - range
     - input
     - CMOS
     - 0 selects the low range, 1 the high range
   * - ibias
     - input
     - 100 uA at 27 C into the pin, proportional to absolute temperature
     - reference current

The output common mode is vcc less the drop in the drain-line termination,
which carries half of every tail, so it moves with the codes and with
temperature. A DC-coupled load must accept the whole range given above.

Using Strand
------------

Trim every part at its operating condition. The trim in ``strand/trim.py``
measures each tap alone on six codes, solves the notch equation for real
weights, maps them to codes through the measured curves and checks the code
set on the whole filter. A notch shallower than 40 dB is then refined on the
whole filter. For a typical part at 3.3 V and 27 C:

::

   python3 -m strand --target 2.4

prints the codes, the sign, the range, the notch frequency, its depth and the
4 GHz gain, and writes the response to ``build/response.csv`` and a plot of
it to ``build/response.png``. Any target from 2.2 to 5.9 GHz on the 5 MHz
raster is taken, and any other is refused before a simulation. A target
inside the passband (2.65 to 4.95 GHz) is trimmed on its cancellation depth,
and the trim chooses its range. ``python3 -m strand --through`` sets the
through setting, which has no notch.

Hold the codes static while the filter is in use. A code change settled in
about 10 us with the DAC gates of an earlier cut, nine times larger than the
drawn ones. The settling of the drawn DACs has not been measured. The notch drifts by at most
the notch_drift figure below from -40 to 125 C with the 27 C codes held, so
retrim when the temperature moves far from the trim's.

Electrical characteristics
--------------------------

The tables below are generated by ``tools/datasheet.py`` (``make datasheet``)
from one whole sign-off run, which the first line of each table names. The
filter's rows come from the extracted blocks inside the top schematic with
its wire loads. model_agreement compares the model with the same
transistors, and tap2_gain is the drawn core's own row. The rows of the
through setting, the notches inside the passband and the noise figure are
the project's own, beyond the specification.

.. include:: datasheet_tables.rst

Tuning curves
-------------

The notch frequency against the centre code comes from the Verilog-A model
(``model/strand_tap.va``), whose parameters are fitted at the same corner
from block runs of the extracted core, DACs, bias block and sign switch. The
outer taps stay at their codes for 2.4 GHz (low range) and 5.45 GHz (high
range). Negative codes stand for s1 = 1. The points mark the notches of the
transistors at the six codes that the model trim found, from the same run.

.. image:: datasheet/tuning.png
   :alt: Notch frequency against centre code from the model, with transistor notches

.. image:: datasheet/tuning_corners.png
   :alt: Notch frequency against centre code at each corner from the model

Across a range, the outer codes should follow the centre code as the code
tables give, because a0 and a2 set the notch depth. The curves therefore show
where the notch moves, and the code tables give the codes to use.

.. include:: codes.rst

Frequency response
------------------

S21 and S11 of the filter at the trimmed codes for 2.4 and 5.45 GHz at the
typical corner, on the extracted blocks. The three taps lie 50 ps apart, so the
passband tilts with the codes. In the low range the gain rises from 3.1 to
6 GHz, and in the high range it falls toward the notch. A correlator should
equalize the band for the range in use. The tilt figures are in the tables
above.

.. image:: datasheet/response.png
   :alt: S21 and S11 at the 2.4 and 5.45 GHz codes

Interferer rejection
--------------------

The tone test drives a Gaussian monocycle of 100 mV peak every 4 ns plus a
2.4 GHz tone of 50 mV peak through a 100 ohm source, with the 2.4 GHz codes.
The residual tone at the output is fitted after a run without the tone is
subtracted. Rejection is the input tone times the 4 GHz gain over that
residual. The plot shows the waveforms at the typical corner on the extracted
blocks. The same test with a 5.0 GHz tone and the 5.0 GHz codes, the row
tone_rejection_5ghz, rejects a 50 mV interferer by at least 28.0 dB at every
corner on the extracted IP (ff_3v6_m40, CI 1f21d2c). Tones of 50 mV at 5.45
and 5.9 GHz with their own codes, run once at ss_3v0_m40 and ff_3v6_m40,
were rejected by 27.5 to 36.8 dB (``doc/design_notes.rst``, Interferer at
5.0 GHz). At tt the 2.4 GHz tone leaves less at the output than the fit can
resolve, so the tables give the rejection that the fit floor proves there.

.. image:: datasheet/tone.png
   :alt: Tone test waveforms at the typical corner

The same bench fits the third harmonic of the tone at the output against the
incident tone times the 4 GHz gain. It was -34.3 dB at tt, -30.8 dB at
ss_3v0_m40, -42.7 dB at ss_3v0_125 and -26.6 dB at ff_3v6_m40 (extracted
blocks with wire loads, CI 1f21d2c). The 7.2 GHz harmonic lies outside the
band and is not judged. The records below sweep the tone
level and move the tone to the other targets, on the model. The model
follows the transistors' trend but not always their level: at 2.4 GHz and
50 mV it gives 44.4 dB at tt and 44.3 dB at ff_3v6_m40 (records made on
commit b9b5110), where the transistors give at least 58.5 dB and 41.5 dB
(CI 1f21d2c).

.. include:: records.rst

Through setting
---------------

The through setting passes the whole band with no notch, for a receiver
that sees no interferer. The centre tap runs at code 63 in the low range with
s1 = 1, and both outer taps take the one code that makes the passband
flattest, which the trim finds from two sweeps at the operating condition.
At the hot corner the line's loss and the taps' roll-off tilt the centre tap
alone by 2 dB from 3.1 to 6 GHz, and the outer taps, against the centre's
sign, lift the top of the band. With s1 = 1 the through setting inverts the
output at every corner, so a correlator takes its template inverted in this
setting. The tables above give its ripple, its 4 GHz
gain and its S11 at each corner, with the ripple of the centre tap alone
beside it, and the plot shows its response at each corner.

Notches inside the passband
---------------------------

A notch between 2.65 and 4.95 GHz removes an interferer inside the band at
the cost of the band around it. Such a notch has no fixed reference, since
the three taps tilt the band, so its depth is given as the cancellation
depth, the sum of the three taps' magnitudes at the target, each alone at its
code, over the filter's gain there. Its width is taken at 10 dB under the
mean of its shoulders, the largest gain within 300 MHz on each side. A deep
notch of a three-tap filter is about 190 MHz wide by that measure at every
target, since the gain rises linearly with the distance from the null. The
code tables above give the codes, cancellation depth and width of every
50 MHz at every corner, and the plot shows the notches at 2.8, 3.5 and
4.5 GHz at the typical corner.

.. image:: datasheet/settings.png
   :alt: Through setting at each corner and notches inside the passband

Noise figure
------------

The noise figure is taken from a 100 ohm differential source whose noise is
taken at 290 K, with the load noiseless, so it is the filter's own. The
tables above give it at 3.1, 4 and 6 GHz at each corner for the through
setting and the 2.4 and 5.45 GHz codes, and the plot shows it over the band.

.. image:: datasheet/noise.png
   :alt: Noise figure against frequency for each setting

The filter comes after the LNA, so its noise figure is divided by the LNA's
gain. Behind an LNA of 15 dB gain and 2 dB noise figure, the through setting
at tt (12.5 dB at 4 GHz) raises the receiver's noise figure from 2.0 to
3.2 dB. With the 2.4 GHz codes the filter's own figure is 18.1 dB at 4 GHz
and 26.3 dB at 3.1 GHz, which raise the receiver's figure to 5.5 and
11.8 dB. The notch cancels signal while the taps' noise adds in power, so the
cost is largest where the notch codes cost gain, at the low edge of the band
for the low range and the high edge for the high range. An LNA of more gain
hides more of it. The noise figure of the centre tap alone is set mostly by
the followers' base resistance and their 40 ohm base stoppers, which keep the
followers stable.

.. include:: receiver.rst

Power and area
--------------

The filter draws the power given in the tables above from 3.3 V at the
typical corner with the 2.4 GHz codes. The tails are proportional to absolute
temperature, so the current rises by about a third at 125 C. The drawn core
is 380 um by 80 um (30400 um2). The three DACs take 96,350 um2 as drawn
(28,559 um2 for each outer cell and 39,232 um2 for the centre cell), with
2 um long legs that lose 6.3% of their current at a 0.25 V tail at 125 C.
The bias block takes 7,158 um2 and the sign switch 3,274 um2. The IP's
outline from the floor plan is 1.505 mm2, of which the sixteen coils and
their spacing take most.
