Design review
=============

The plan of Strand was reviewed against the specification before design
work, by working concrete failing cases through it. A second review of the
plan added two cases (S1 and S2). This table keeps each finding, its fix and
the bench or test that covers it. Rows of the specification are named as in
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
       0.1 dB at 50 mV. This is not met. The tone bench printed
       ``compression_spread_db`` of 0.195 dB at tt and 0.544 dB at
       ff_3v6_m40 (CI 9eaf3d9), because tap 2 runs at a higher code than tap
       0 to make up the line loss and sees a smaller signal. It is listed in
       ``signoff/pending``. tone_rejection is met with 27.0 dB at ff_3v6_m40.
     - drift bench, notch_drift, every corner. tone bench, tone_rejection
       and tone_rejection_tt, every corner, with compression_spread_db
       printed.
   * - R2
     - Gain at 4 GHz of -6.6 dB at the 5.0 GHz notch at ss_3v0_125 with a
       3.5 mA tail on Nx 4, once re is counted.
     - high
     - Outer full scale 5 mA on Nx 8 (two Nx 4 devices), gain computed with
       re. The drawn core's own row on tap 2 (at least +2 dB) waits for the
       layout.
     - notch bench, gain_4ghz, every corner (schematic). The core's row is
       listed in ``signoff/pending``.
   * - R3
     - With vsh and vgl fixed below vcc, Q1 and Q2 sit at -21 to -28 mV
       collector-base, and the drain-line drop D reaches 0.6 V hot at all
       codes 63.
     - medium
     - vsh, vgl and vsl hang from a replica of the termination drop: every
       DAC sinks 1/16 of its tail from vsh through a 430 ohm rppd. The
       follower collectors sit on vcx, 0.45 V below vcc. The least pair or
       quad VCB is 0.094 V at ff_3v6_m40, -40 C, all codes 63 (CI 9eaf3d9),
       just short of the 0.1 V budget, because the string current moves
       with the rppd corner while ibias does not. It is listed in
       ``signoff/pending``.
     - bias bench, hbt_vce, at 3.6 V, -40 and 125 C at every corner, with
       vcb_min_v printed and the least pair or quad VCB in its log.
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
       base, 1 pF of decoupling on each quad base net, and 50 pH of estimated
       wiring at every follower and quad base net in the schematic. The quad
       stoppers were added after the outer quads oscillated near 110 GHz at
       ff_3v6_m40 with mu still at 1.007.
     - stability bench, stability_internal, every corner: a 1 mA, 2 ps kick
       at each follower base and at one device base of each quad half, all
       codes 63.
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
       a condition that loops over codes. Faults are not built yet and must
       aim at short benches.
     - The CI wall time is recorded in ``README.md``.
   * - R9
     - At -40 C, Vbe of 1.0 V (2.5 mA per Nx) is outside the model's range.
     - low
     - Every HBT carries at most 0.52 mA per Nx at -40 C and 0.87 mA per Nx
       at 125 C (bias bench, CI 9eaf3d9).
     - bias bench, ic_per_nx_max_ma printed at -40 and 125 C, every corner.
   * - S1
     - Once the core is drawn, the extracted netlist loses the 50 pH at each
       follower and quad base, so a stopper cut to 5 ohm would pass
       stability_internal while the silicon could oscillate.
     - high
     - Not built yet. When the core is drawn, the stability bench must also
       run the schematic core with its 50 pH and estimated wire capacitance
       at every corner and print the worse of the two results. The rule is
       in the pending row of the drawn core.
     - ``signoff/pending``, strand_core.
   * - S2
     - The output common mode is vcc - D, not vcc - 0.3 V, and moves with
       code and temperature, which a DC-coupled correlator would see.
     - medium
     - The port table in ``README.md`` gives the measured range. No output
       DC block was added, because its size at 3.1 GHz into 100 ohm would
       cost more area than the core.
     - bias bench, which prints the output common mode at codes 1 and 63,
       -40 and 125 C, 3.6 V, at every corner.
