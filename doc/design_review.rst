Design review
=============

The plan of Strand was reviewed against the specification before design
work, by working concrete failing cases through it. A second review of the
plan added two cases (S1 and S2). The review of the first cut asked for four
repairs (L1 to L4), the review of the plan for the next stage found N1 to
N5, and the review of the stage after the specification, which draws the
rest of the IP and adds the receiver's figures, found T1 to T7, and a run
of the tone test at 5.0 GHz found T8. This table
keeps each finding, its fix and the bench or test that covers
it. Rows of the specification are named as in
``signoff/strand.limits.toml``. Where a figure is quoted, the run that made
it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With identical devices and the centre tail at 1.5 times the outer,
       re makes a1/a0 move 2% from -40 to 125 C (130 to 250 MHz of drift at
       2.2 GHz), and the centre compresses 3.4% less under the 50 mV tone.
     - high
     - The centre tap's pair and quad use two Nx 6 devices per position
       against two Nx 4 in the outer taps, so every tap runs at the same
       current density. The compression of the three taps must agree within
       0.1 dB at 50 mV. Per-tap degeneration (L1) brought the spread from
       0.544 dB to 0.140 dB at ss_3v0_m40 and 0.093 dB at ff_3v6_m40
       (CI 1300029), which is still above 0.1 dB at ss_3v0_m40, where the
       line tilt moves tap 0's current against tap 2's. It is listed in
       ``signoff/pending``.
     - drift bench, notch_drift, every corner. tone bench, tone_rejection
       and tone_rejection_tt, every corner, with compression_spread_db
       printed.
   * - R2
     - Gain at 4 GHz of -6.6 dB at the 5.0 GHz notch at ss_3v0_125 with a
       3.5 mA tail on Nx 4, once re is counted.
     - high
     - Outer full scale 5 mA on Nx 8 (two Nx 4 devices), gain computed with
       re. The drawn core's own row holds tap 2 alone at full code to -1 dB
       or more (N2).
     - notch bench, gain_4ghz, every corner (extracted core).
       ``signoff/strand_core.toml``, tap2_gain, every corner.
   * - R3
     - With vsh and vgl fixed below vcc, Q1 and Q2 sit at -21 to -28 mV
       collector-base, and the drain-line drop D reaches 0.6 V hot at all
       codes 63.
     - medium
     - vsh, vgl and vsl hang from a replica of the termination drop: every
       DAC sinks 1/16 of its tail through a 430 ohm rppd. The follower
       collectors sit on vcx, 0.45 V below vcc. vsh sits a further 50 ohm
       of string below the replica node (L2), so the least pair or quad
       collector-base voltage is 0.108 V (CI 1300029).
     - bias bench, hbt_vce, at 3.6 V, -40 and 125 C at every corner, with
       vcb_min_v and cell_vcb_min_v printed.
   * - R4
     - The 5.9 GHz target needs a1/a0 of +0.70 to +0.87 (and about 1.4 at
       ss) once the ladder's dispersion is counted, which the first ratio
       table missed.
     - high
     - The trim solves the notch equation with each tap's measured response
       and takes the scale from the first tap to reach full code, so the
       outer codes fall at the top of the high range. The sign bit changes
       within the high range.
     - notch bench, notch_depth and notch_frequency at 5.0, 5.45 and 5.9 GHz,
       every corner, and notch_depth_mismatch with 20 samples at tt.
   * - R5
     - At ff_3v6_m40 a follower with 50 to 100 pH of base wiring shows
       -12 to -24 ohm near 120 to 170 GHz, which mu cannot see.
     - medium
     - A 40 ohm rppd stopper at every follower base and at every quad device
       base, and 1 pF of decoupling on each quad base net. The quad stoppers
       were added after the outer quads oscillated near 110 GHz at
       ff_3v6_m40 with mu still at 1.007. The 50 pH of estimated wiring
       stays in the schematic core that S1 runs.
     - stability bench, stability_internal, every corner: a 1 mA, 2 ps kick
       at the P follower base of each tap, the N follower base of the centre
       tap (the P and N halves are mirrored and rang down within 0.01 dB at
       all four corners), and one device base of each quad half, all codes
       63.
   * - R6
     - The tone bench passes with no tone, with the tone in both runs, or
       with a transient that stalls.
     - medium
     - The incident tone is fitted on the difference of the two runs and
       must be 50 mV within 2%. Both runs must reach 20 ns. A residual below
       the fit's floor is an error. The trim raises an error that names the
       target on a non-finite gain or a weight outside the DAC range.
     - ``tests/test_measure.py`` (zero tone, tone in both runs, a run cut at
       12 ns, a residual below the floor, a planted 5% weight error) and
       ``tests/test_trim.py``. tone bench at every corner.
   * - R7
     - A monotonic drift reads half its size as a deviation from the 27 C
       notch.
     - high
     - drift_mhz is the spread, highest minus lowest notch over -40, 0, 27,
       85 and 125 C, for the worst target.
     - drift bench, notch_drift, every corner.
   * - R8
     - Faults and per-code AC runs push CI far past its budget.
     - medium
     - Mismatch runs at tt only. Per-code gains come from one ngspice process
       a condition that loops over codes. The layout fault reruns lvs only,
       the bias fault the bias bench and the DAC fault the model bench.
     - The CI wall time is recorded in ``README.md``.
   * - R9
     - At -40 C, Vbe of 1.0 V (2.5 mA per Nx) is outside the model's range.
     - low
     - Every HBT carries at most 0.52 mA per Nx at -40 C and
       0.87 mA per Nx at 125 C (bias bench, CI 1300029).
     - bias bench, ic_per_nx_max_ma printed at -40 and 125 C, every corner.
   * - S1
     - Once the core is drawn, the extracted netlist loses the 50 pH at each
       follower and quad base, so a stopper cut to 5 ohm would pass
       stability_internal while the silicon could oscillate.
     - high
     - The stability bench runs twice at every corner: on the extracted core
       and on ``strand_core_wired``, a copy of the schematic core with 50 pH
       at every follower and quad base and the extracted wire loads, under
       its own subcircuit names. It prints the worse result of the two.
     - stability bench, stability and stability_internal, every corner.
       ``tests/test_netlist.py`` checks that the copy holds the drawn tap's
       devices and that no deck runs it under the top's name.
   * - S2
     - The output common mode is vcc - D, not vcc - 0.3 V, and moves with
       code and temperature, which a DC-coupled correlator would see.
     - medium
     - The port table in ``README.md`` gives the measured range. No output
       DC block was added, because its size at 3.1 GHz into 100 ohm would
       cost more area than the core.
     - bias bench, which prints the output common mode at codes 1 and 63,
       -40 and 125 C, 3.6 V, at every corner.
   * - L1
     - At ff_3v6_m40 the tone bench printed 27.0 dB, with the taps
       compressing by 1.49, 1.20 and 0.94 dB and 7.7 mV of third harmonic
       at the output against 2.6 mV of residual tone.
     - high
     - Each pair device has its own rsil to the tail: 15 ohm in tap 0, which
       sees the tone ahead of the gate line's loss, 8.1 ohm in tap 1 and
       9.5 ohm in tap 2 (T8). The split came from a budget of the tap
       compressions and the runs in ``doc/design_notes.rst``. The tone bench prints the third
       harmonic (harmonic_db) and fits it beside the tone.
     - tone bench, tone_rejection (36.8 dB at ff_3v6_m40, CI 1300029),
       every corner, with harmonic_db and compression_spread_db printed.
       notch bench, gain_4ghz. ``tests/test_measure.py`` (harmonic and
       floor cases).
   * - L2
     - The least pair or quad collector-base voltage was 0.094 V at
       ff_3v6_m40, -40 C, all codes 63, against the 0.1 V of R3.
     - low
     - vsh hangs 50 ohm of string below the replica node, which moves about
       13 mV at -40 C from the pair's margin to the quad's.
     - bias bench at every corner, cell_vcb_min_v printed (0.108 V,
       CI 1300029).
   * - L3
     - Asked for 1.9 or 6.3 GHz, the trim ran a whole trim and stopped only
       when the notch window fell off the sweep, naming the window.
     - medium
     - The trim refuses a target outside 2.2 to 2.6 GHz and 5.0 to 5.9 GHz
       before any simulation, with an error that names the target and both
       ranges. ``python3 -m strand --target 1.9`` exits non-zero with it.
     - ``tests/test_trim.py``: both sides of each range edge, the command
       line, and no ngspice run before the error.
   * - L4
     - Three taps 50 ps apart tilt the passband: with the 2.4 GHz codes
       S21 runs from -6.6 dB at 3.1 GHz to +10.6 dB at 6 GHz, which the
       correlator must know.
     - low
     - The notch bench prints the gain at 3.1 and 6 GHz beside the 4 GHz
       gain for every target, and ``README.md`` states the tilt of each
       range.
     - notch bench, every corner. ``tests/test_trim.py`` checks the printed
       band-edge gains against a known response.
   * - N1
     - Plain degeneration that holds tap 0 to 0.3 dB costs tap 2 about
       5.8 dB and takes the filter gain to -6.4 dB, and buying it back with
       tail current breaks hbt_vce and the DAC headroom.
     - high
     - No per-tap compression target. Degeneration is sized tap by tap (L1)
       with no added current, for at least 32 dB of tone rejection at every
       corner and a 4 GHz gain of -4 dB or better.
     - tone bench, tone_rejection, every corner. notch bench, gain_4ghz
       (-2.99 dB at ss_3v0_125, CI 1300029). tone bench, power (88.4 mW at tt,
       CI 1300029).
   * - N2
     - A core row of at least +2 dB on tap 2 would fail a core that meets
       every row of the specification once the taps are linearized.
     - high
     - The core's row tap2_gain takes its bound from the filter budget:
       the -6 dB limit less tap 2's largest drop to a trimmed code (about
       0.9 dB) and abs(H)/a0 at the 5.0 GHz notch (about 4.1 dB) gives
       -1 dB, written beside the row.
     - ``signoff/strand_core.toml``, core_gain bench, tap2_gain, every
       corner (0.70 dB, CI 1300029).
   * - N3
     - A fault planted in the tap is not simulated once the core is drawn,
       and a model that re-measures every code learns a DAC slip.
     - medium
     - Both circuit faults are in blocks that stay schematic. The model's
       code law is the designed binary weighting, fitted at codes 63, 16
       and 3, whose bits 3 and 2 are equal, so the DAC fault with those
       legs exchanged leaves the calibration alone. It moved agreement_mhz
       from 7.5 to 168.0 MHz at tt and from 11.9 to 124.0 MHz at
       ss_3v0_125 (model bench on a patched copy of commit b30fc6a).
     - ``signoff/strand.toml``: the fault dac_exchanged_legs, which must
       fail model_agreement, and bias_wide_follower_reference, which must
       fail hbt_vce (1.59 to 1.84 V at 125 C, bias bench at each corner
       on a patched copy of commit bc6478f).
   * - N4
     - The decks included cells/strand_core.spice after the handed
       netlist, which would define a second strand_core, and built the kick
       nodes from schematic names that the flat extracted core does not
       have.
     - medium
     - No deck includes the core's file. Every probe name (the bias bench's
       HBT walk, the kick nodes) comes from a walk of the netlist that
       signoff hands the bench, which finds the taps by the line nodes and
       the quad halves by the bias nets, and fails when it finds no HBT or
       no kick node. The schematic core of S1 has its own names.
     - ``tests/test_netlist.py``: a hand-written extracted-style core, a
       missing node of each kind, no HBT at all, and the decks' includes.
   * - N5
     - The drawn core, the model bench and the faults would take CI past
       30 minutes.
     - medium
     - The targets of one condition share their trim runs (three to five
       processes, not 18 to 24), the drift bench holds one run a
       temperature, and the refinement measures seven points a round. The
       model bench takes its laws from three codes a tap and two short tone
       runs, and each circuit fault reruns one bench. The budget is in
       ``doc/design_notes.rst``.
     - ``README.md`` records the CI wall time (1404 s with the model bench
       and both circuit faults, CI 1300029).
   * - T1
     - Once a block is drawn, every bench simulates its extraction, so a
       circuit fault patched into its schematic alone is never simulated.
     - high
     - The DAC fault patches both DAC schematics and ``layout/strand_dac.py``
       together and rebuilds with ``make layout``, so LVS still matches. Its
       bit 3 then reads -4.0 LSB and bit 2 +4.0 LSB in the DAC bench. The
       bias fault patches ``cells/strand_bias.spice`` and
       ``layout/strand_bias.py`` together and rebuilds with ``make layout``
       in the same way, now that the bias block is drawn. The model bench
       seeks the transistors' notch within 500 MHz of each target, since
       with the wire loads the DAC fault put it just past the 300 MHz
       window and stopped the bench.
     - ``signoff/strand.toml``: dac_exchanged_legs must fail
       model_agreement, and bias_wide_follower_reference hbt_vce.
       ``signoff/strand_dac.toml`` and ``signoff/strand_dac_centre.toml``:
       the DAC patch must fail bit_weights. ``signoff/strand_bias.toml``:
       the bias patch must fail follower_sink. In CI 58c6fee, with every
       block drawn, the bias fault took hbt_vce to 1.8311 V and the
       follower sink 90.1% off, and the DAC fault took model_agreement to
       327.5 MHz and bits 3 and 2 of both DACs 4.0 LSB off.
   * - T2
     - At L = 2 um the replica legs, 1.8 to 2.1 V above the tails, read about
       9% high and pull vgl down.
     - high
     - A cascode on vsl in the replica branch of each DAC. The replica read
       7.7 to 10.6% high without it (DAC bench, schematic variant) and at
       most 3.80% with it (DAC bench, extracted outer DAC, ss_3v0_m40). The
       runs are in ``doc/design_notes.rst`` (Weight DACs at a ninth of the
       gate area).
     - replica_ratio of each DAC's own configuration, every corner, at the
       lowest and the highest trimmed tail; hbt_vce in
       ``signoff/strand.toml``.
   * - T3
     - One drawn DAC cannot serve the outer and the 1.5 times centre scale.
     - medium
     - strand_dac_centre is a cell of its own, with its own layout,
       configuration and rows.
     - ``signoff/strand_dac_centre.toml``: drc, lvs, pex, bit_weights and
       replica_ratio at every corner.
   * - T4
     - A notch anywhere from 2.2 to 5.9 GHz: a 4 GHz target collapses the AC
       grid, and the depth below the band's highest gain counts tilt as
       notch.
     - medium
     - The trim takes any target from 2.2 to 5.9 GHz on the 5 MHz raster
       and chooses the range from the weights. A target inside the passband
       is trimmed and judged on its cancellation depth, the sum of the
       three taps' magnitudes at the target, each alone at its code, over
       abs(H) there. A grid of one frequency is three points around it. The
       width is taken at 10 dB under the mean of the notch's own shoulders.
     - ``tests/test_trim.py``: a 4 GHz target trims on the linear tap model
       and is judged by cancellation, notches at 2.8, 3.5, 4 and 4.5 GHz
       find the deepest cancellation within 3 codes, refusals on both sides
       of 2.2 and 5.9 GHz and off the raster. ``tests/test_measure.py``:
       widths against tilted shoulders. ``signoff/strand.toml``:
       in_band_depth and in_band_frequency at 2.8, 3.5 and 4.5 GHz at every
       corner (notch bench). ``make codes`` on c7158eb: all 300 entries
       from 2.2 to 5.9 GHz met, with cancellation depths of at least
       38.5 dB inside the passband.
   * - T5
     - The noise figure moves with the corner's temperature when the source
       resistors sit at that temperature.
     - low
     - ``strand/noise.py`` puts ``noisy=0`` on the source and load
       resistors and takes the source's noise at 290 K in the arithmetic.
     - ``tests/test_noise.py``: a 100 ohm shunt and a matched 10 dB
       attenuator through the same code at 27 and 125 C, each within
       0.005 dB of 1 + T / 290 K and 1 + 9 T / 290 K, so a factor of 2 or
       a source at the circuit's temperature fails. The notch bench prints
       the noise figure at 3.1, 4 and 6 GHz at every corner; the stretch
       row noise_figure_through holds the 10 dB target at tt.
   * - T6
     - The stability bench ran up to 1552 s a corner, near signoff's
       30-minute limit on a slower machine.
     - high
     - The stability bench kicks one follower a tap and the centre tap's
       second follower as a mirror check, skips the depth refinement, and
       caps its kick transients at 2 ps steps. Every operating point goes
       to gmin stepping that ends at 1 Gohm shunts, with no nodesets. The
       core's follower sinks are one finger each and the DAC gate switch
       has no pmos pass device, 72 fewer extracted MOS devices. The model
       bench steps its tone transients at 4 ps. The locked limits start
       the stability runs first, and benches that could pass 30 minutes on
       a machine 2.5 times slower set ``minutes``.
     - The two-core run: ``taskset -c 0,1 bash .ci/run`` on a clean clone of
       bea66cc with an empty HOME (CI bea66cc) took 4134 s elapsed, 7490 s
       user and 94 s system on the 8-core Xeon at 2.0 GHz, against 4,500 s,
       with the longest run 450 s against 900 s, and ended SIGNOFF PASS.
       With every block drawn and the wire loads, the same run on 58c6fee
       (CI 58c6fee) took 4136 s, with the longest run 396 s. With the
       receiver's settings, CI d1224fb took 5094 s, over the budget, with
       the longest run 455 s, on a machine that ran unchanged work a fifth
       to a quarter slower that day, where a clean clone of 58c6fee took
       5122 s; the miss is in ``signoff/pending``.
       ``README.md`` and ``doc/design_notes.rst`` (CI time on two cores,
       CI time with every block drawn, CI time with the receiver's
       settings) record them.
   * - T7
     - The largest interferer, judged against the small-signal gain, hides
       the monocycle's loss of gain under the tone.
     - low
     - The largest-interferer record prints the monocycle's loss of gain
       under each tone beside the rejection, and the tone at which the
       monocycle has lost 1 dB.
     - ``make receiver`` (``doc/receiver.rst``), with the tests of
       ``tests/test_receiver.py`` for the monocycle's gain under a tone.
   * - T8
     - A 50 mV tone at 5.0 GHz with the monocycle: 23.8 dB at ss_3v0_m40.
     - high
     - Split-tail pairs, so low codes and the high range compress like
       high codes.
     - tone bench, tone_rejection_5ghz, every corner.
