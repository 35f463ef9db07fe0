Design notes
============

Each entry is a failure met while Strand was built, first on the schematic
and then with the drawn core, with its cause and the fix. Figures name the run
that made them and say whether the schematic or the extracted core was
simulated. Runs named as variants were made on copies of the cells with the
one change described, and those copies were not kept.

Follower collector-emitter voltage at the hot corner
----------------------------------------------------

With the follower collectors on vcx = vcc - 0.3 V, the bias bench at
ss_3v0_125 with 3.6 V, 125 C and all codes 63 printed ``vce_max_v = 1.626``
on the centre tap's follower, above the 1.5 V limit of the hbt_vce row
(``signoff sim signoff/strand.toml bias --corner ss_3v0_125``).

Cause: a follower sits at D + Vbe from collector to emitter when the vcx drop
equals the 0.3 V of string offsets. D reaches 0.67 V at ss, 125 C and all
codes 63, because the rppd terminations are 10% high there and every tail is
PTAT.

Fix: the vcx resistor was raised to 58 ohm (0.45 V at 7.8 mA), so the
follower sits 0.15 V (PTAT) lower. The same run then printed 1.416 V. The
follower's collector-base voltage falls to -0.17 V at codes 1 and 125 C,
which leaves the collector junction far from conduction.

Ring-down at the quad bases
---------------------------

The stability bench at tt printed ``kick_decay_db = -40.436`` with 5 pF of
decoupling on vsh and vsl, at the centre tap's quad base
(``signoff sim signoff/strand.toml stability --corner tt``).

Cause: the late window does not hold ringing. The kick's 2 pC spreads over
the local and top-level decoupling of the bias net (about 11 pF, 0.18 mV) and
decays with the string's time constant of about 7 ns, against an early peak
of about 19 mV at the quad base itself.

Fix: vsh and vsl carry 15 pF each. The same bench then printed
``kick_decay_db = -45.945`` at tt, again at the centre tap's quad base.

Quad oscillation at the fast cold corner
----------------------------------------

The whole CI run of commit 9b2d166 printed ``kick_decay_db = 3.9318`` at
ff_3v6_m40. The ringing after a kick at the outer taps' quad bases grew
instead of decaying, a sustained oscillation near 110 GHz of about 150 mV. The centre tap decayed
by 43 dB. mu stayed at 1.007 through it, as design review R5 predicted,
because the port factor only sees the output reflection.

Cause: each quad is a common-base stage whose bases see the 50 pH of
estimated wiring ahead of their 1 pF decoupling, which gives a negative
resistance at the fT of the ff corner. The centre tap's bases are fed through
the sign switches, whose on-resistance damped it.

Fix: every quad device has its own 40 ohm rppd base stopper behind the
wiring. Kicks at the quad device bases then decayed by 52.6 dB at
ff_3v6_m40, all codes 63 (CI 9eaf3d9). The stoppers add about 1.7 ohm to the quad's
emitter impedance at 6 GHz.

Operating point convergence
---------------------------

Every operating point of the whole filter fell back to dynamic gmin stepping
after plain Newton iteration failed, about 170 iterations and 0.4 s a point.
A single hv nmos diode fed by a current source does the same, so the cause is
in the kit's hv MOS model and not in the circuit. Seeding the mirror gates
with ``.nodeset`` helped only for codes near the seed, because the
gate-switched DAC legs then start far from the new solution. The bench decks
now set ``.option noopiter`` and go straight to gmin stepping (about 80
iterations), which halved the trim time.

Two-point AC sweep
------------------

``ac lin 2 f1 f2`` returns no data in this ngspice, so a per-code gain grid
of two points (one target and 4 GHz) is widened to three, and the first and
the last are read.

Echoed values carry six significant digits whatever ``numdgt`` is set to.
The per-code gain runs therefore print each frequency beside its gain and
match it to the grid within 10 ppm.

DAC compliance and area
-----------------------

The output of each weight DAC must hold its current while the tail node
moves with the codes. The first legs were 4.5 um by 12 um fingers, which held
the output within 1% from 1 V down to 0.35 V at -40 C (0.9908 in standalone
runs at the four corners) with about 0.12 mm2 of gate in the outer DAC and
0.18 mm2 in the centre DAC. The large gates put about 2.8 pF on the tail
node and slow a code change to about 10 us, which the static codes allow.

That finger failed at the hot corner, which the model bench found (see
"Model agreement at the hot corner" below). The fingers are now 9 um by 6 um,
with the same gate area. A standalone run of the centre DAC at all codes 63
with 1.5 times iref gave these losses against the current at 1 V:

.. list-table::
   :header-rows: 1

   * - Finger
     - ss, 3.0 V, 125 C, 0.25 V
     - ss, 3.0 V, 125 C, 0.35 V
     - ss, 3.0 V, -40 C, 0.35 V
     - ff, 3.6 V, -40 C, 0.55 V
   * - 4.5 um by 12 um
     - 15.6%
     - 4.3%
     - 0.9%
     - 0.5%
   * - 9 um by 6 um
     - 3.1%
     - 1.4%
     - 1.8%
     - 1.1%
   * - 13.5 um by 4 um
     - 2.9%
     - 1.9%
     - 3.0%
     - 1.9%

The 9 um by 6 um finger trades 1% of output resistance at the cold corners
for the hot corner. A shared cascode on the summed drains would give both and
make the replica ratio near exact. It is not built in this cut.

Base-current sag of the bias levels
-----------------------------------

The quad and follower base currents flow through the replica string, about
430 ohm at vsh. A standalone run of the bias block with stand-in loads showed
66 mV of sag at ss_3v0_125 (84 uA of quad base current) against 14 mV at tt.
vsh and vsl cannot be buffered by a follower, because they sit within 0.2 V
of vcc at the lowest codes. The sag is open and is seen in the bias bench's
collector-base figures.

Linearity of the taps
---------------------

In the first cut the tone bench at ff_3v6_m40 printed
``rejection_db = 27.01`` (schematic, CI 9eaf3d9), 2 dB above the limit. Each
tap alone compressed by 1.49, 1.20 and 0.94 dB under the 50 mV tone, and the
difference of the two runs held 7.7 mV of third harmonic at 7.2 GHz against
2.6 mV of residual tone.

Budget. A differential pair with emitter resistance R a side (re and any
degeneration) and r_d = VT/(I/2) compresses at a peak input A by about
(A/4VT)^2 (r_d/(r_d + R))^3. What is left of the tone behind a notch is
set by how much the taps differ, not by how much they compress together,

    residual / a0 = abs((d0 - d1) + (d2 - d1) e^-j2ωτ),

where dk is tap k's fractional compression and a0 = a2. The 4 GHz gain is
0.87 a0 with the 2.4 GHz codes, so 32 dB of rejection needs the residual
below 0.022 a0. With the first cut's compressions this formula gives 27.4 dB
against the 27.0 dB measured. Uniform degeneration that widens the input
range by F costs 20 log F of gain. Cutting the spread to 60% of its value
that way needs F of about 1.2 (1.5 dB) in theory, which the gain margin
(-0.53 dB worst, against a -4 dB design target) allows without more tail
current, so power (83 mW at tt) and the follower collector-emitter voltage
(1.416 V, set by D) stay where they were. The degeneration drop, I/2 R, is
under 20 mV, against the 0.1 V of tail headroom above the DAC's 0.35 V at
3.0 V and -40 C.

Runs. Uniform rsil degeneration of 4.0, 5.75 and 7.5 ohm a side (variants,
schematic, tone bench at ff_3v6_m40) gave 27.6, 29.2 and 27.9 dB. Tap 0
fell from 1.49 to 1.05, 0.91 and 0.81 dB, but tap 2 fell in the same ratio
(0.55, 0.45 and 0.37 dB), because tap 2 runs at 50% more current than tap 0
there (codes 63 against 42) to make up the line loss. Part of tap 0's
compression does not shrink with R at all and scales as 1/I. Degeneration
sized tap by tap closes the spread instead. With 7, 3 and 3 ohm a side of
rsil for taps 0, 1 and 2 the three taps compressed by 0.650, 0.661 and 0.621
dB at ff_3v6_m40 (spread 0.040 dB, 41.5 dB of rejection). The same cells
gave only 32.8 dB at ss_3v0_m40, where tap 0 compressed by 0.31 dB and tap 2
by 0.55 dB. Two things move the balance between corners. The rsil rises by
3100 ppm/K, and the ratio of tap 0's gain to tap 2's swings by about 30%
between ss and ff, because the gate and drain lines tilt differently (at
2.4 GHz the gate voltage at tap 0 is 0.49 at ss_3v0_m40 and 0.53 at
ff_3v6_m40 of the incident wave, against 0.49 and 0.46 at tap 2, first
cut). rppd degeneration, whose resistance barely moves with temperature,
gave 39.4 dB at ff_3v6_m40, 34.0 dB at ss_3v0_m40, 44.3 dB at tt and 42.2 dB
at ss_3v0_125 (5.5, 2.5 and 2.4 ohm a side). An rppd of 5 ohm, though, is
20 to 40 um wide, which does not fit under the pair in the drawn tap, so the
degeneration stays rsil and its sizes were set for the two cold corners,
where the tone compresses most.

Fix: each pair device has its own rsil to the tail, 2 um by 3 um (15 ohm) in
tap 0 and 3 um by 2.2 um (8.1 ohm) in taps 1 and 2. On the extracted core
the tone bench gave 35.2 dB at ff_3v6_m40 and 39.5 dB at ss_3v0_m40, with
the worst 4 GHz gain at -3.0 dB (ss_3v0_125, notch bench), both from
``signoff sim`` on commit 32d0d60. The whole CI run (CI e374e9d) met the
budget's targets on the extracted core: at least 35.2 dB of tone rejection
at every corner, a 4 GHz gain of -3.00 dB at worst and 88.2 mW at tt. The
first extracted split, 11.5 and 6.5 ohm a
device, gave 32.5 dB at ff_3v6_m40, where tap 0 ran at code 49 on the
extracted core against 54 on the schematic. The compression spread of R1
stays above 0.1 dB at ss_3v0_m40 (0.140 dB in CI 1300029, after the DAC
finger change, against 0.093 dB at ff_3v6_m40), and is listed in
``signoff/pending``.

The rsil's temperature coefficient has a cost. Tap 0 carries more of it
than the others, so a1/a0 moves with temperature, and the drift bench
printed 78.0 MHz at 2.2 GHz at ss_3v0_m40 (CI e374e9d) against 44.4 MHz in
the first cut, inside the 100 MHz limit. With the 9 um by 6 um DAC fingers,
whose tails no longer fall out of compliance at 125 C, it printed 69.2 MHz at
ff_3v6_m40 and 59.5 MHz at ss_3v0_m40 (CI 1300029).

Floor of the tone fit
---------------------

With the taps balanced, the tone bench at ff_3v6_m40 found 442 uV of
residual tone against a fit floor of 354 uV (variant with 7, 3 and 3 ohm a
side, schematic). The floor was three times the white-noise error of a sine
fit, taken from the rms of everything the 2.4 GHz fit leaves. That rms was
7.5 mV, made of the tone's third harmonic and of tone-monocycle products
spread over 7 to 12 GHz, none of which is noise. A better balanced filter
would have failed the bench with its residual below the floor.

Fix: the residual tone is fitted together with its second and third
harmonics, so neither leaks into it, and the floor is three times the rms of
the same fit made at twelve neighbouring frequencies, 1 to 7 cycles of the
16 ns window away from the tone. Every fourth of those offsets is skipped,
because the monocycle repeats four times in the window and its products with
the tone fall there. On the same records the floor became 147 uV with the
residual unchanged at 447 uV. ``tests/test_measure.py`` holds a case with
5 mV of third harmonic beside 0.1 mV of residual tone, which the old floor
(about 0.12 mV) would have refused, and keeps the cases of a missing tone,
a tone in both runs, a cut run and a residual of pure noise, which must all
still fail.

Shallow notches after the correction step
-----------------------------------------

The trim's depth at the target came out between 34 and 52 dB on the
schematic, and the tone's rejection followed it where compression was not
the limit. Two variants showed it plainly: 34.6 dB at ff_3v6_m40 with the
notch 24 MHz low, and 36.9 dB at tt with the notch 12 MHz high. The
correction step chose the same codes both times. On the extracted core the
5.0 GHz target reached only 28.2 dB at tt (notch bench, commit 73dbcb1).

Cause: the windows add up the taps measured alone. The taps load each other
through the lines and share the bias string, so the whole circuit's best set
can lie several codes from the modelled one. At 5.0 GHz on the extracted
core it lay six codes below tap 2's window.

Fix: a notch still shallower than 40 dB is refined on the whole circuit. A
first version stepped through the 27 sets one code from the chosen one. It
took the two variants to 42.0 and 43.6 dB, and the 5.0 GHz target to 48.3 dB
in three rounds, but those rounds cost about 150 s of the notch bench's 220 s
at ff_3v6_m40. Each round now measures only the set and one code either side
on every tap, fits each tap's step from those seven points and jumps to the
deepest set of that linear model within four codes. The same 5.0 GHz target
at ff_3v6_m40 went from 26.1 to 42.4 dB in two rounds, and 5.9 GHz from 32.2
to 56.6 dB (local trim on the netlist that the notch bench was handed at
commit 32d0d60). ``tests/test_trim.py`` checks that a round keeps the deepest set
of its stencil, and that on a circuit linear in the codes the rounds reach
the deepest set within four codes.

Collector-base margin of the quad at the fast cold corner
---------------------------------------------------------

The least pair or quad collector-base voltage was 0.094 V at ff_3v6_m40,
-40 C, 3.6 V, all codes 63 (bias bench, CI 9eaf3d9), against the 0.1 V of
design review R3.

Cause: the string offsets are the PTAT string current times rppd, so the
0.15 V of 27 C shrinks to 0.113 V at -40 C and by 10% more with bcs
resistors, while the drain-line drop D that the replica copies does not
shrink with it. The pair's margin is larger there (0.120 V) and the
follower's collector-emitter voltage, which peaks at 1.416 V at 125 C, leaves
no room to lower vgl.

Fix: the DAC replicas now draw from a node vrep above vsh, and vsh hangs
50 ohm of string below it, with the gate resistor 50 ohm shorter so that vgl
stays where it was. vsh falls by about 13 mV at -40 C, which the quad gains
and the pair loses. A local bias run at 3.6 V, -40 C, all codes 63 gave
0.106 V for the quad and 0.109 V for the pair at ff, and the follower's
highest collector-emitter voltage rose by 5 mV to 1.421 V at ss, 125 C. The
whole CI run printed ``cell_vcb_min_v`` of 0.106 V (CI e374e9d).

Layout of the core
------------------

``layout/strand_core.py`` draws ``strand_core`` with gdstk. ``make layout``
writes ``build/gds/strand_core.gds`` and first makes every kit PCell that the
script needs (npn13G2, rsil, rppd, cap_cmim, sg13_hv_nmos) into
``build/pcells``, one KLayout process each. ``make picture`` renders
``doc/strand_core_layout.png``. You sign the core off with
``signoff run signoff/strand_core.toml``, which runs drc, lvs, pex and the
layout fault in about 10 s. The rsil sizes stand in the table at the top of
the script and in ``cells/strand_core.spice``. You must change both, and lvs
reports any difference between them.

Before the core was drawn, one npn13G2 of Nx 4 from the kit's PCell was
placed alone in a scratch cell with a one-device schematic and run through
``signoff extract`` and drc. Netgen kept it as one device with ``nx=4``
(Magic finds a single unconnected emitter and exchanges le and we, which
signoff mends before the match), so the core uses the PCell devices and a
schematic with Nx as a parameter. An rppd, an rsil and a cap_cmim matched as
one device each, and an hv nmos of ng=10 came out as ten 2 um fingers that
Netgen merges for the match.

The core is 380 um by 80 um. The three taps sit in a row along the lines, and
the centre tap has the same floor plan with its Nx 6 devices, so it is 133 um
wide against 118 um for an outer tap. The P half of each tap lies above the
line axis and the N half is its mirror image. From the axis outward a half
holds the tail bus with the rsil resistors, the pair, the quad base stoppers,
the quad, the drain bar and the follower with its stopper and sink. The pair
is a common-centroid cross (q1a upper right, q1b lower left), whose right
column holds half a (q1a and q2a) and whose left column half b, each with
its own tail. Each quad row
feeds one drain node, so dp and dn see mirrored neighbours, and its qa devices
sit toward cqa on the left and its qb devices toward cqb on the right. The
pair collectors and the follower emitters reach the far half of the cross
through a corridor on the tap's centre line, where each net of a differential
pair takes an L-shaped path of the same length and layers. cqa, cqb and cvx
lie across the axis, and the line caps sit in the corners of the tap. The
gate node reaches the follower stopper on TopMetal1 near the top edge of the
half, above a grounded shield that keeps it away from the drain bar.

=================================  ================================================
Ports                              Where
=================================  ================================================
gp0 to gp2, dp0 to dp2             TopMetal1 pads on the top edge
gn0 to gn2, dn0 to dn2             TopMetal1 pads on the bottom edge
tail0a to tail1b, vsh, vsl, qa1    TopMetal2 tracks along the axis, left edge
tail2a, tail2b, vsh, vsl, qb1      TopMetal2 tracks along the axis, right edge
vcx, vef, gnd                      TopMetal2 buses along both halves, both edges
=================================  ================================================

The tails and the drain nodes run on wide metal: the tail bus on Metal2 and
Metal3 (2.4 um each), cut at the tap's centre line into the a and b parts
with one drop each to 2 um TopMetal2 tracks, the drain bars on Metal5 and
TopMetal1 (3.8 um and 3.3 um), and the crossing collectors on 2.5 um of Metal3
and Metal4. The substrate is tapped only by ``gnd``.

The extraction (``signoff extract signoff/strand_core.toml strand_core``)
gives these wiring capacitances, P side then N side:

======  =============  =============  =============  =============
Tap     gp/gn (fF)     dp/dn (fF)     efp/efn (fF)   c1/c2 (fF)
======  =============  =============  =============  =============
0       17.7/17.9      44.7/44.2      27.3/28.1      54.5/53.8
1       19.1/18.9      54.8/55.0      29.1/30.7      68.9/68.7
2       17.5/17.9      44.1/44.6      27.4/28.3      54.5/53.9
======  =============  =============  =============  =============

Note that a drain node carries about 45 fF of wiring (56 fF at the centre
tap) against the 8 fF that the schematic estimated, and a gate node about
18 fF against none. The line caps in ``cells/strand_core.spice`` were
shrunk by that much (gate caps from 495 to 479 fF, outer drain caps from 452
to 415 fF and the centre pair from 434 to 386 fF), which keeps 0.5 pF a node
on the extracted core.

The wire from a gate node's cap to the follower stopper is 35 um in an outer
tap and 42 um in the centre tap, mostly 2 um wide TopMetal1, and 3 um of
Metal1 follow from the stopper to the base. From a quad decoupling cap to a
quad base the wire is 8 um for the nearest base and 17 um (outer) or 20 um
(centre) for the farthest, of which 3 um lie behind the stopper. Both stay
below the 50 pH estimate at the usual 1 pH or so per um of wire.

In the extracted netlist the nets and devices take the schematic's names
where Netgen matched them one to one, with ``x1/n`` written ``x1_n``
(``xtap0_bfp``, ``Xtap0_xqfp``). The a and b devices of one pair or quad
position are interchangeable, so those HBTs, their stoppers and rsil keep
Magic's names (``X123``, ``well_70_36_15_28``, ``emitter_____``). A bench can
probe the follower of tap 0 as ``@q.xdut.xcore.xtap0_xqfp.qnpn13g2[ic]``, but
not a pair or quad HBT by name.

Tap schematic outside the core's files
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``schematic = "cells/strand_core.spice"`` alone, lvs stopped because
signoff found no ``.subckt strand_tap``. signoff takes subcircuits only from
the cell's own files, another listed cell or the kit. The configuration now
lists both files for the one cell, which keeps ``strand_tap`` out of the
drawn checks.

Via arrays off the grid
~~~~~~~~~~~~~~~~~~~~~~~

The first drc run reported 212 Via2 and 144 Via3 squares of the wrong size.
The arrays started at a centred position off the 5 nm grid, and snapping
each corner on its own made some vias 0.185 um and others 0.195 um wide. The
script now snaps the origin and the pitch of an array and adds the exact via
size.

Contact arrays in the substrate taps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Cnt.b1 asks for 0.20 um between contacts in an array of more than four rows
and four columns. The substrate taps used 0.18 um and now use 0.21 um.

Top via enclosures
~~~~~~~~~~~~~~~~~~

TopVia1 needs 0.42 um of TopMetal1 around it and TopVia2 0.5 um of either top
metal. The quad base drops and the vef strap at the left end first broke
these (TV1.d, TV2.c). The via stack helper now sizes every metal for the vias
above and below it, and straps that end on a via reach past it.

Gate node shorted to a follower emitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first extraction found gn0 and gn2 joined to efn in the outer taps, but
not in the centre tap. The Metal4 drop from the gate strap to the follower
stopper lay on the column of the riser that carries efn across the axis, and
the narrower Nx 4 columns put the two on top of each other in the N half.
The drop now sits clear of both crossing risers for either tap width.
``signoff extract`` found this in 2 s, which is why every change was extracted
before drc was run.

Drain-to-gate coupling
~~~~~~~~~~~~~~~~~~~~~~

On the first extracted core the least mu from 0.1 to 40 GHz fell to 0.695
at tt with all codes 63, against 1.0067 on the schematic.

Cause: each gate node coupled 1.7 fF (2.1 fF in the centre tap) to the drain
node of its own half. Near the lines' cut-off at 12 to 14 GHz the filter has
about 14 dB of forward gain and both ports reflect about 0.9, so this reverse
path alone takes mu below 1. Most of it came from the TopMetal1 run from the
gate cap to the follower stopper, which lay 3.3 um above the TopMetal1 drain
bar for about 25 um. The rest came from the drain bar's end beside the gate
cap and from the stopper's Metal4 drop at the bar's top edge. Each follower
emitter also coupled 3.3 fF to its drain node, mostly where its two Metal4
risers pass under the Metal5 drain bar.

Fix: the gate run now lies at 29.6 um, and the space between it and the
drain bar is filled by a grounded Metal5 and TopMetal1 shield. The Metal5
part joins the gate cap's bottom plate. The drain bars no longer reach the
edge of the block beside the gate cap. Metal5 starts at the collector straps
of the outer quad device and TopMetal1 4.6 um further in, and both end
0.6 um lower, at 22.6 um. The Metal5 bar has a 2.6 um notch over every
emitter riser, and the riser narrows to 0.4 um where it passes under the
bar. The figures below are from a local run of the stability bench's
two-port measurement on the extracted core at tt, all codes 63, with the
DACs, bias and sign switches as schematics.

=============================  ==============  ==============
Item                           Before          After
=============================  ==============  ==============
dp to gp, outer taps (fF)      1.70            0.113
dp to gp, centre tap (fF)      2.06            0.118
dp to efp, outer taps (fF)     3.28            1.73
dp to efp, centre tap (fF)     3.46            1.86
Least mu, sign 0               0.6948          1.0063
Least mu, sign 1               0.9594          1.0063
=============================  ==============  ==============

The N side matches the P side within 0.01 fF. The shield adds 1.7 to 2.0 fF
to every gate node, and the shorter drain bars take 0.8 to 1.3 fF off every
drain node, so the line caps in ``cells/strand_core.spice`` keep their sizes.

Spec check without a row
~~~~~~~~~~~~~~~~~~~~~~~~

Before the tap 2 gain row was written, signoff reported the empty
``[[spec]]`` list of ``signoff/strand_core.toml`` as an error of the spec
check, not as nothing to judge. The row ``tap2_gain`` and its bench
``core_gain`` now stand in the configuration.

Crossed corners
---------------

The locked corners move process, supply, temperature and passives together.
``make crossed`` runs each block's shortest bench at six corners that cross
them: core_gain for the drawn core, bias for the DACs, bias block and sign
switches, and notch for the trimmed filter, with the tone bench added at the
two cold crossings and at ff_3v6_125. The figures below are from
``make crossed`` on commit 4ee9235, on the extracted core with the DACs,
bias and sign switches as schematics. The bias bench runs at 3.6 V, -40 and
125 C at every corner, as the hbt_vce row asks, so its figures cross process
and passives only.

===============  ==============================================  =========  ========  =========  =========  =========  ========
Corner           Process, supply, temperature, passives, HBT     tap2_gain  vce_max   cell_vcb   depth      gain_4ghz  tone
===============  ==============================================  =========  ========  =========  =========  =========  ========
ss_3v0_m40_bcs   ss, 3.0 V, -40 C, bcs, bcs                      2.23 dB    1.216 V   0.106 V    40.3 dB    -2.27 dB   34.7 dB
ff_3v0_125_wcs   ff, 3.0 V, 125 C, wcs, wcs                      0.72 dB    1.418 V   0.135 V    44.4 dB    -2.96 dB   not run
ff_3v6_125       ff, 3.6 V, 125 C, bcs, bcs                      1.17 dB    1.214 V   0.106 V    41.9 dB    -3.30 dB   43.8 dB
ss_3v6_m40       ss, 3.6 V, -40 C, wcs, wcs                      1.81 dB    1.421 V   0.134 V    44.0 dB    -1.23 dB   40.2 dB
tt_passives_wcs  tt, 3.3 V, 27 C, wcs, typical                   1.88 dB    1.357 V   0.131 V    44.2 dB    -1.53 dB   not run
tt_passives_bcs  tt, 3.3 V, 27 C, bcs, typical                   1.32 dB    1.251 V   0.109 V    42.7 dB    -3.13 dB   not run
===============  ==============================================  =========  ========  =========  =========  =========  ========

No block stopped working and no row that holds at every corner was missed.
The notch frequency stayed within 12 MHz and S11 below -16.6 dB. The lowest
4 GHz gain, -3.30 dB at ff_3v6_125, and the lowest tap 2 gain, 0.72 dB at
ff_3v0_125_wcs, both come from hot corners, where the rsil degeneration is
30% higher. The run of ``make crossed`` stopped with a failure of the power
row at ff_3v6_125, which printed 128.6 mW. That row holds at the typical
corner only, so ``tools/crossed.py`` now judges only the rows that hold at
every corner and prints the others. Drift and stability were not run at the
crossed corners, because they are not the shortest benches of their blocks.

CI time
-------

The clean-clone CI of the first cut took 936 s, of which the benches took
102 CPU-minutes (notch 46 over 24 runs, tone 22, stability 20, drift 12,
bias 2). The drawn core made every bench slower. An extracted core of 767
wire capacitors and flat device names took one trim of six targets from
about 25 s to 60 to 110 s at one corner, and the stability bench now runs
each of its measurements twice, on the extracted core and on the schematic
core with its wiring (S1). Three cuts came first, none of which removed a
case:

- the targets of one condition share their trim runs, three to five
  ngspice processes where there were 18 to 24, which halved the notch bench
  on the schematic (53 s to 20 to 27 s at tt);
- the drift bench holds every target's codes in one run a temperature, five
  processes where there were thirty;
- the refinement of shallow notches measures seven points a round, not 27.
  Its first version spent about 150 s of a 220 s notch run at ff_3v6_m40
  in three rounds (commit 32d0d60), and the stencil needs two rounds for the
  same targets.

Measured on CI e374e9d, the benches took 64 CPU-minutes (notch 18 over 24
runs, stability 20, drift 12, tone 11, bias 2), and drc, lvs, pex and the
layout fault of the core about 15 s. The whole run took 660 s of wall time
on 8 cores, which leaves about 19 minutes of the 30 for the model bench and
the two circuit faults.

The clean-clone CI of commit 1300029, with the model bench and both circuit
faults, took 1404 s. Its benches ran 121 CPU-minutes (stability 36, notch 33
over 24 runs, drift 21, tone 20, model 7, bias 3) and the faults 127 s of
wall time. Each run took longer than in CI e374e9d (a stability run 546 s
against about 300 s). The runs shared the eight cores with the model bench,
which is the likely cause, but no run measured it. The stability runs set
the wall time, so they are the first to shorten if CI must.

Model agreement at the hot corner
---------------------------------

The model bench fits each tap's law at the calibration codes 63, 16 and 3.
Its first version set all three taps to the same calibration code, and with
the 4.5 um by 12 um DAC fingers it printed ``agreement_mhz = 70.328`` at
ss_3v0_125 (2.6 GHz target), against 5.7 to 6.5 MHz at the other three
corners (``signoff sim signoff/strand.toml model --corner ss_3v0_125`` on the
cells of commit bc6478f).

Cause: at ss, 3.0 V, 125 C the tails of the low-range codes sat at 0.2 to
0.37 V, below the 0.55 V that the DAC needed there. The main legs left
saturation while their replica legs, which sit at vrep, did not, so the
replica string pulled vsh and vgl lower still and every tail fell with the
codes of the other taps. With all taps at code 63 the block run put the
tails at 0.20 V, and tap 0's gain at code 57 with the trimmed codes of the
other taps (33.6 mS) was higher than at code 63 with all taps at 63
(31.1 mS). No law of one tap's own code can follow that.

Three attempts were recorded, each with the model bench at ss_3v0_125:

.. list-table::
   :header-rows: 1

   * - Attempt
     - DAC finger
     - Other taps during calibration
     - agreement_mhz
   * - 1
     - 4.5 um by 12 um
     - at the same code, then held at 40, then at 52
     - 70.3, 48.2, 71.2
   * - 2
     - 9 um and 18 um by 12 um (two and four times the area)
     - held at 52
     - 40.8, 20.0
   * - 3
     - 9 um by 6 um and 13.5 um by 4 um (the same area)
     - held at 52
     - 24.4, 16.8

Fix: the 9 um by 6 um finger, which costs no area, and a calibration that
holds the other taps at code 40 while it steps one tap, so the drain line
and the bias string carry about the load of the trimmed codes. Code 40 was
chosen from runs at ss_3v0_125, which gave 11.9 MHz at 40, 24.4 MHz at 52 and
34.7 MHz at 60 with the new finger. The same bench then printed 7.5 MHz at
tt, 7.6 MHz at ss_3v0_m40, 11.9 MHz at ss_3v0_125 and 7.8 MHz at ff_3v6_m40,
and the whole CI run of commit 1300029 printed 7.18, 7.23, 11.73 and
7.28 MHz. The model still assumes that each tail follows its own code, so
the hot corner keeps the largest difference.

Model in the time domain
------------------------

The first model ran in AC only. Every transient of it stopped within 20 fs
with ``Timestep too small`` at an OpenVAF implicit equation
(``n.xdut.ntap2#implicit_equation_0``, tone transient of the model filter
at tt).

Cause: the delay network multiplied ddt(V(delayed)) by a time constant that
depends on the code pins. OpenVAF cannot write such a product as the
derivative of a charge, so it adds an unknown for the derivative itself,
whose truncation error ngspice cannot bound.

Fix: the network is written as the derivative of a charge,
ddt(tau_pole V(delayed) + tau_zero V(gp, gn)), which equals the same
product because the codes are static. A 2 ns transient of the model filter
then took 0.4 s. The s^2 k terms of the port admittances went at the same
time. They nested one ddt in another, gave an unbounded negative conductance
at high frequency, and moved agreement_mhz by no more than 0.6 MHz at tt,
ss_3v0_125 and ff_3v6_m40 (7.2 against 7.5, 11.7 against 11.9 and 7.3
against 7.8 MHz, model bench with and without them).

Compression of the model
------------------------

The first model took its tanh limit from a DC sweep of each tap's gate over
+-0.1 V. Each tap alone at its 2.4 GHz code under the 50 mV tone (the tone
bench's compression runs, repeated on the model at tt) then lost 0.317,
0.338 and 0.431 dB on the model against 0.188, 0.197 and 0.235 dB on the
transistors.

Cause: a degenerated pair is flatter than a tanh near zero and sharper near
its limit, so a tanh fitted over +-0.1 V overstates the loss at 50 mV. The
DC transfer itself also compresses more than the tap does at 2.4 GHz. At tt,
tap 0 at full code lost 3.3% of its DC slope at 50 mV, which for a cubic
term is 2.5% of the fundamental, where a 2.4 GHz tone of 50 mV took 1.8%.

Fits over +-0.05 V gave 0.257, 0.274 and 0.351 dB. The limit now comes from
two short transients of the blocks at 2.4 GHz, 5 mV and 50 mV at the tap's
gate pair with the line nodes held at their operating levels, and the tanh
whose fundamental falls by the same ratio. The model then lost 0.176, 0.182
and 0.226 dB. The transients run on the blocks without the AC couplings of
the block runs, because a transient through 1 F and 1 mH did not reach
1.5 ns in five minutes.


Weight DACs at a ninth of the gate area
---------------------------------------

Each DAC unit was 32 fingers of 9 um by 6 um (W/L 48 for 80 uA), so the three
DACs held about 0.42 mm2 of gate, fourteen times the drawn core. Drawn, they
must fit 0.1 mm2 together. At a fixed W/L the gate area goes with L squared,
so the unit is now 96 um by 2 um (144 um in the centre DAC, whose unit is 1.5
outer units), a ninth of the gate at the same saturation voltage. The budget
was set from standalone runs of one unit against a diode of 1.25 units at
1.5 times iref, ss, 125 C, the current at each drain voltage against the
current at 1 V:

==================  =======  =======  =======  =======  =========
Unit (W/L)          0.15 V   0.20 V   0.25 V   0.30 V   1 to 2 V
==================  =======  =======  =======  =======  =========
288u x 6u (48)      0.836    0.929    0.968    0.981    +0.4%
96u x 2u (48)       0.815    0.899    0.937    0.955    +2.7%
144u x 2u (72)      0.856    0.920    0.945    0.957    +3.0%
108u x 1.5u (72)    0.841    0.904    0.931    0.946    +3.6%
==================  =======  =======  =======  =======  =========

A wider finger at 2 um or a shorter one buys no compliance, because the 2 um
channel loses current to its output conductance, not to its saturation
voltage. The 96u x 2u unit keeps W/L 48. Its main legs sit at nearly the
same tail voltage in all three DACs, so most of that loss is common to the
taps.

Replica ratio (T2 of the design review). The replica legs sink 1/16 of every
tail from vrep, 1.8 to 2.1 V above the tails, into the 430 ohm string that
sets vsh, vgl and vsl. With 2 um legs the replica read 7.7% high at tt,
10.6% at ss_3v0_m40, 8.5% at ss_3v0_125 and 10.0% at ff_3v6_m40 (DAC bench
on a variant with the replica drains on vrep, schematic). A main-leg
cascode does not fit under a 0.25 V tail, so the replica legs now drain into
a node rc held by a cascode whose gate sits on vsl. vsl sits 1.2 V (hot) to
1.6 V (cold) above the tail at full code, while the cascode's gate-source
voltage hardly moves with temperature, so no width holds rc on the tail at
every corner. These in-situ runs of the outer DAC in the whole filter
(extracted core, DACs as schematics, all codes 63 and the trimmed codes of
the most current) chose the width:

==========  ===================  ===================  ===================  ===================
Cascode     tt                   ss_3v0_m40           ss_3v0_125           ff_3v6_m40
==========  ===================  ===================  ===================  ===================
160u x 2u   +0.29 V, +2.0%       +0.42 V, +3.8%       +0.17 V, +7.4%       +0.40 V, +2.7%
100u x 2u                        +0.37 V, +3.5%       +0.09 V, +5.4%       +0.35 V, +2.4%
64u x 2u    +0.16 V, +1.4%       +0.31 V, +3.1%       -0.01 V, +0.0%       +0.29 V, +2.2%
==========  ===================  ===================  ===================  ===================

Each cell gives rc less the tail and the replica's error at all codes 63.
At ss_3v0_125 the tails fall to 0.2 V, into the knee of the legs, where a
replica drain only 0.17 V higher reads 7% high. The 64 um cascode (96 um in
the centre DAC) holds rc on the tail there and 0.3 V above it when cold,
where the slope is gentle. The replica row of each DAC's own configuration
judges the error at the trimmed extremes of each corner against 5%.

Model agreement followed the DAC. With the cascode at 160 um the model bench
printed 17.98 MHz at ss_3v0_125, and with 64 um 15.70 MHz on the schematic
DACs and 15.67 MHz on the extracted one-unit fingers, against 11.73 MHz with
the 6 um legs (CI 1300029).

Device count of the drawn DACs
------------------------------

An extracted multi-finger device is one device a finger (a four-finger trial
gave four), and simulation time follows the number of MOS devices. The first
layout drew one unit a finger, 75 MOS devices a DAC with the 30 of the gate
switches. A trim check deck of six responses at tt took 68.2 s with these
DACs extracted and 44.6 s with their schematics, run side by side (1.53
times). The binary legs now use two-unit fingers (192 um by 2 um, 288 um in
the centre DAC), so only bit 0 and the smaller replicas keep narrower
fingers. The notch bench at tt then took 175 s with the DACs extracted and
109 s with their schematics, run side by side on 8 cores (1.61 times, 225
MOS devices in the extracted DACs against 138 in their schematics). That
missed the 1.25 times that the simulation budget of the DACs allowed. With
207 MOS devices in the extracted DACs against 120 in their schematics (the
gate switch below), the notch bench at tt took 79 s against 55 s, run side
by side on one core each (1.44 times). The CI budget on two cores (CI time
on two cores) has since replaced that budget, and is met. Four-unit fingers would need cells 384 um and
576 um tall and still leave about 1.3 times (estimated with 30 switch
devices a DAC, now 24), because the switch devices count in both views.

The gate switch passes only the mirror gate level, 0.74 V (ff_3v6_m40) to
0.85 V (ss_3v0_m40) in standalone runs of each DAC at the lowest tail of its
corner. At that level the pmos half of the transmission gate sat 0.55 to
0.6 V short of its threshold at the ss corners and took no part, while the
nmos half had 1.3 V of overdrive at 3.0 V (1.8 kohm cold, 3.4 kohm hot).
The switch is now the inverter, the nmos pass device and the pull-down, 24
devices a DAC in place of 30. In the same runs at ss_3v0_m40 and ss_3v0_125
the leg gates of bits 5 and 0 settled to the mirror gate as fast as with the
transmission gate, and the full-code tails agreed within 10 nA.

The wider finger brought a narrow-width error. A 192 um finger carries 0.9%
(ss_3v0_125) to 1.6% (ss_3v0_m40) less than two 96 um fingers, so against
the one-unit bit 0 every other bit read 1.3% light and the first bit row,
each bit against the LSB within 0.2%, failed on the unpatched design. An
LSB error of 1.3% is 0.013 LSB of the code current, which moves no notch.
The row now holds each bit to its binary weight in LSBs of the full-code
current, (I(63) - I(0)) / 63, within 0.1 LSB (0.013 to 0.016 LSB measured),
and two exchanged legs move it by 4 LSB.

The notch drift rose with the short legs. At ff_3v6_m40 the drift bench
printed 69.21 MHz with the 6 um legs (the f0f04b4 cells), 71.68 MHz with
one-unit fingers (schematic and extracted alike) and 74.57 MHz with two-unit
fingers (schematic). Variants on the two-unit cells, all landing on the same
or a neighbouring 2.2 GHz code set, located it in the legs:

===============================================  ============  ===============
Variant (schematic DACs, extracted core)         drift_mhz     agreement_mhz
                                                 ff_3v6_m40    ss_3v0_125
===============================================  ============  ===============
two-unit fingers as drawn                        74.57         15.85
without the replica cascode                      74.70
centre DAC at the outer current density          76.67
centre DAC widths times 0.85 (1.29 times)        70.85         12.81
centre DAC widths times 0.78 (1.40 times)        72.13         9.57
6 um legs of f0f04b4                             69.21
===============================================  ============  ===============

A denser centre DAC lowers the drift by a few MHz, but no variant reached
69.2 MHz, and the trim's landing on one code set or its neighbour moves the
figure by as much. Every figure is within the specification's 100 MHz. The
cells keep the drawn widths, and the miss is listed in ``signoff/pending``.

CI time on a slower machine
---------------------------

The clean-clone CI of f0f04b4 took 2968 s on an 8-core machine at 2.0 GHz
(the slower machine), where the stability bench ran 1068 to 1552 s a corner
and started after about 30 other jobs. signoff stops a command run after 30
minutes unless its bench sets ``minutes``, so a machine 15% slower would have
failed the stability rows by time-out.

The machine that times the runs here also has 8 cores (Intel Xeon at
2.0 GHz). The stability bench of f0f04b4 at tt
(``signoff sim signoff/strand.toml stability --corner tt --samples 0`` on a
checkout of f0f04b4) took 1155.7 s on it, against 1172 s on the slower
machine, a ratio of 0.986. A few short single-process runs shared the
machine for part of that run, so the ratio is if anything high. Scaled by it,
the budgets of 1800 s for CI and 780 s for the longest bench run become
1775 s and 769 s here.

Cuts of repeated work, none of which removed a case:

- The P and N followers of a tap are mirrored. Their kick figures agreed
  within 0.008 dB at all four corners on both netlists (f0f04b4 bench, run
  at each corner), so the stability bench kicks the P follower of each tap,
  both quad halves (which differ by 1.1 to 2.7 dB), and the N follower of
  the centre tap as a standing check of the mirror. It prints the centre
  tap's P minus N difference.
- The stability bench takes the trim's codes before the depth refinement,
  which serves only the notch depth. mu moved by less than 1e-4 at the sets
  that the refinement changes.
- Every operating point of a filter bench started from zero by gmin
  stepping, about 7 s of each 26 s kick transient and most of each trim
  point. The notch, drift, tone and stability benches now take the filter's
  levels once, at all codes 63, and start every later operating point from
  them as nodesets. A nodeset moves only the starting point. Run side by
  side at tt on the same cells, the notch bench printed the same four
  figures with and without them (275 s against 708 s), and so did the tone
  bench (44.637 dB, 89.23 mW) and the drift bench (61.81 MHz). With the
  6 um DAC cells of f0f04b4 the drift bench gave 69.208 MHz at ff_3v6_m40
  with them, against 69.21 MHz in CI 1300029.

The stability bench of the same cells at tt then took 531 s against 1156 s,
with mu_min = 1.0063 and kick_decay_db = -50.2465 as before. With the DACs
extracted it took 787 s at tt, with four to six other runs on the machine.

The benches are listed longest first, and the stability, tone, drift and
notch benches set ``minutes`` (90, 60, 45 and 60), because 2.5 times their
longest runs could pass 30 minutes.

The clean-clone CI of commit 156074d, the first with the DACs extracted,
took 3407 s and failed on the bias fault (next entry). Its benches ran 243
CPU-minutes: notch 83 over 24 runs, stability 64, tone 49, drift 22, model
18 and bias 7. The clean-clone CI of commit 02bbc6b took 3489 s (CI
02bbc6b), with 248 CPU-minutes of bench runs, and its longest run, the stability bench at ss_3v0_125, took 1828 s. Both miss the budget for three reasons:

- The extracted DACs cost about 1.6 times the time of their schematics in
  every run (Device count of the drawn DACs).
- The hot corner converges slowly. At ss_3v0_125 the notch bench took
  1266 s against 141 to 191 s at every other corner and sample, the
  stability bench 1722 s against 702 to 712 s, and the tone bench 970 s
  against 653 to 663 s (CI 156074d). Its operating points step through gmin
  from the levels of all codes 63, where the tails sit in the knee of the
  DAC legs. No run has yet shown whether levels taken at other codes, or
  none, converge faster there.
- signoff starts the runs in the order of the rows of the locked limits, so
  the stability runs start after the notch, drift, tone and bias runs
  whatever the order of the benches in ``signoff/strand.toml``. In CI
  156074d they started 22 minutes into the run.

The budget was listed in ``signoff/pending`` until CI bea66cc met the budget
of two cores (CI time on two cores). The minutes of the stability
and notch benches come from their longest runs in CI 156074d (1722 s and
1266 s).

Bias fault with the drawn DACs
------------------------------

In CI 156074d the bias fault was not caught: two of its eight bias runs
stopped with a singular matrix (ss_3v0_m40 at 3.6 V and 125 C,
``bias_63_0_1``), so hbt_vce gave no value there, and a crash is no catch.

Cause: the fault starves the followers, and with the replica cascode holding
the string levels higher at the hot corner, some HBTs reach almost no
current. Their internal nodes then lose every conductance during gmin
stepping (``check nodes q.xdut.xcore.x125.qnpn13g2#emitter``). A shunt of
1 Tohm from every node to ground left a failed transient operating point at
another setting.

Fix: the bias bench ties every node to ground through 1 Gohm (``rshunt``).
On a patched copy the fault then took hbt_vce to 1.59 to 1.83 V at 125 C at
all four corners (bias bench, commit 02bbc6b's cells), and on the clean
cells the worst figure moved from 1.4045 V to 1.4050 V at ss_3v0_m40.

Operating points on two cores
-----------------------------

Run under ``taskset -c 0,1`` on a clean clone of f03bec6, CI took 8,725 s,
and the strand configuration's benches alone took 7,402 s. Most of a notch
run is operating points (about 200 a run), and each took dynamic gmin
stepping under ``noopiter``, started from nodesets taken at all codes 63.

Measured with ``rusage all`` on a deck of twelve operating points of the
trim (the coarse points of one range, extracted core and DACs), side by side
on the 8-core 2.0 GHz machine:

=====================================  ================  ==================
Start                                  tt                ss_3v0_125
=====================================  ================  ==================
from zero, gmin stepping               7,888 it, 45 s    8,315 it, 46 s
nodesets at all codes 63               1,060 it, 12 s    4,647 it, 80 s
Newton first, then gmin stepping       2,158 it, 15 s    5,237 it, 33 s
gmin stepping to 1 Gohm shunts         952 it, 8 s       4,128 it, 21 s
=====================================  ================  ==================

What stalls the stepping:

- Plain Newton from zero fails on a lone hv nmos diode of the kit at 27 C
  (135 iterations without converging, 4 with a nodeset), so no start without
  a nodeset or a gmin step can skip the stepping.
- At the hot corner the stall is the HBT self-heating, not the currents. A
  single npn13G2 with Nx=4 needed gmin stepping (140 to 290 iterations) at
  every collector current from 50 pA to 1.5 mA at 85 C and above, 7
  iterations at 27 C, and 33 at 125 C with self-heating off (``selft=0``).
  The quads' off halves at pA currents are no worse than the devices that
  carry the signal, so the circuit keeps them.
- A nodeset costs each iteration in which it holds a row of the matrix, in
  proportion to the number of nodesets times the number of nodes (about 3,000
  equations with the extracted core and DACs). Nodesets on every node made
  the hot corner slower than none. Nodesets on 36 nodes only (the top-level
  nets, ibias and the outputs) took the tt deck to 5,927 iterations, on 109
  (all but the core's) to 1,008.
- Without a shunt the last gmin steps, from 1 nS a node down to none, take
  most of the iterations.

Every filter bench now starts each operating point by gmin stepping and
ends it at ``rshunt=1e9`` (``OPERATING`` in ``strand/spice.py``), with no
nodesets. A survey of the trim's settings (322 settings at each corner,
extracted core and DACs) converged at all of them. With ``rshunt=1e10`` the
first 156 settings failed once at tt (range 1, tap 2 alone at code 33: "The
temperature limiting function received NaN" in the centre quad, and every
fallback failed) and once at ss_3v0_125. With ``rshunt=1e8`` the same 156
converged, more slowly. The 1 nS a node moves the bias levels by at most
0.642 mV (vef at ss_3v0_125, all codes 63), and vsl and qb1 by 0.56 mV at
codes 1.

Side by side against the nodesets (the same cells, 8-core machine, other
runs sharing it), one run each, nodesets first:

=====================  =============  ===============================================
Bench, corner          Time           Figures
=====================  =============  ===============================================
notch, tt              217 / 127 s    depth 40.7553 / 40.7757 dB, frequency error
                                      9.3810 / 9.3062 MHz, gain -1.9182 / -1.9205 dB
notch, ss_3v0_125      1484 / 354 s   depth 43.2998 / 43.1719 dB, frequency error
                                      8.9300 / 9.0366 MHz, gain -3.1282 / -3.1318 dB
tone, tt               750 / 664 s    rejection 44.637 / 44.427 dB, power 89.230 /
                                      89.193 mW
drift, tt              not timed      61.8105 / 62.0102 MHz
model, tt              331 / 236 s    agreement 9.9482 / 9.9230 MHz
=====================  =============  ===============================================

S11 agreed to the fourth decimal at both corners. The depth moved by at most
0.13 dB, the frequency error by 0.11 MHz, the tone rejection by 0.21 dB and
the drift by 0.2 MHz, against the 5 MHz raster of the targets and the 25 dB
and 40 dB limits. No run separated how much of it the shunts' 0.7 mV gave
and how much the trim's landing on a neighbouring code.

Device count on two cores
-------------------------

Each extracted MOS finger is a PSP instance with seven internal nodes, and
the MOS devices took about 88% of the device evaluations of a trim deck (309
MOS devices: 60 in the core, 75 in each DAC, 14 in the bias block and 10 in
the sign switches). Two cuts remove 72 of them without changing a size:

- The follower sinks of the core (20 um by 1 um, ten times the bias block's
  2 um by 1 um reference) were drawn as ten 2 um fingers, 60 devices in the
  core. They carry DC only, so each is now one 20 um finger turned along the
  row with its gate contacted at the far end: 6 devices. The 20 um gate
  poly adds tens of ohms to a gate that carries no current. tap2_gain moved
  from 1.6336, 1.6238, 0.6232 and 2.3563 dB to 1.6293, 1.6141, 0.6195 and
  2.3506 dB at tt, ss_3v0_m40, ss_3v0_125 and ff_3v6_m40 (strand_core
  configuration, side by side), and drc, lvs, pex and the crossed-emitter
  fault passed.
- The DAC gate switch lost its pmos pass device (Device count of the drawn
  DACs): 69 devices a DAC.

The filter now holds 237 MOS devices. The notch bench at tt, run side by
side on one core each, took 72 s of bench time against 87 s before the two
cuts (160 s against 177 s with signoff's extraction), and printed depth
40.8818 dB, frequency error 9.2969 MHz, gain -1.9247 dB and S11 -19.1754 dB
against 40.7757 dB, 9.3062 MHz, -1.9205 dB and -19.1787 dB.

Transient steps
---------------

The stability bench's twenty kick transients (ten on each core) took about
three quarters of a stability run. They ran with a largest step of 1 ps,
from a kick at 0.1 ns to 2.2 ns. The error control of the transient already
shortens the step wherever a node rings, so the cap only slowed the quiet
tail of each ring-down. The kick now comes at 0.02 ns, the run ends where
the late window closes (2.02 ns), and the step is capped at 2 ps, which
still resolves 250 GHz. Run on one core each, 1 ps and 2 ps side by side at
each corner, 4 ps later beside other runs:

==========================  ============  =================  ===================
Corner, largest step        Bench time    kick_decay_db      mu_min
==========================  ============  =================  ===================
tt, 1 ps                    443 s         -50.4513           1.0063
tt, 2 ps                    275 s         -50.4514           1.0063
tt, 4 ps                    214 s         -50.4515           1.0063
ss_3v0_125, 1 ps            677 s         -50.5371           1.0064
ss_3v0_125, 2 ps            497 s         -50.5374           1.0064
==========================  ============  =================  ===================

Of the twenty kick figures that the bench prints at each corner, one moved
by 0.1 dB in its printed digit between 1 ps and 2 ps (tap0 quad b at tt,
tap0 quad a at ss_3v0_125). The bench keeps 2 ps: 4 ps would resolve only
125 GHz, well below the transit frequency of the HBTs, for another 60 s at
tt.

Two more changes to the stepping of the operating points were tried at
ss_3v0_125 on eight of the stability bench's coarse points (2,262 Newton
iterations, 10.5 s): a gmin factor of 3 or 30 in place of 10 took 2,912
and 3,240 iterations, and source stepping in place of gmin stepping had not
converged the first point after 80 s. Neither was kept.

The model bench's twelve tone transients (each tap at full code in both
ranges, at 5 mV and 50 mV) ran at steps of at most 2 ps, 208 a period of the
2.4 GHz tone, and took about two thirds of the bench. At 4 ps the fitted
limits moved by at most 0.06% (limit_low of tap 0, 0.00777546 against
0.00777087 at tt), agreement_mhz stayed 10.2142 MHz, and the bench took
106 s against 151 s (side by side, one core each, tt). The limits enter
only the model's large-signal response, so no figure of CI reads them.

The tone bench's three compression runs (each tap alone under the 50 mV
tone, 6 ns) now step at 4 ps as well, 104 points a period. Side by side on
one core each at tt (commit 0556044 and the change): the bench took 384 s
against 457 s, the taps compressed by 0.192, 0.197 and 0.238 dB against
0.189, 0.196 and 0.238 dB, and compression_spread_db read 0.0459 against
0.0493 dB. rejection_db, power_mw and harmonic_db did not move. The spread
gates nothing (design review R1 stays on the pending list), and the 0.003 dB
that the step moved it is under a tenth of its value.

CI time on two cores
--------------------

CI must end within 120 minutes on a two-core machine and within 4,500 s on
the 8-core Xeon at 2.0 GHz held to two cores. signoff takes its worker count
from the CPU affinity, so ``taskset -c 0,1`` is such a machine. On a clean
clone of f03bec6 with an empty HOME, CI took 8,725 s there (16,159 s user,
111 s system), and the strand configuration's benches 7,402 s.

Four cuts, none of which removed a row, a corner, a sample or a target:

1. Every operating point goes to gmin stepping that ends at 1 Gohm shunts,
   with no nodesets (Operating points on two cores).
2. 72 fewer extracted MOS devices: the core's follower sinks as one finger
   each and the DAC gate switch without its pmos pass device (Device count
   on two cores).
3. The stability bench's kick transients at steps of at most 2 ps (Transient
   steps).
4. The model bench's tone transients at steps of at most 4 ps (Transient
   steps).

On a clean clone of bea66cc with an empty HOME (CI bea66cc), run as
``taskset -c 0,1 /usr/bin/time -f "%e s elapsed, %U s user, %S s system"
bash .ci/run`` on the 8-core Intel Xeon at 2.0 GHz with no other runs on the
machine, CI took 4134 s elapsed, 7490 s user and 94 s system, and ended
with ``SIGNOFF PASS`` for all four configurations. The stability runs
started first, 128 s after CI began (00:29:50 against 00:27:42), in the
order of the rows of the locked limits. By the benches' own clocks the 48
runs took 6,239 s:

==========  =====  ==========  =========================================
Bench       Runs   Sum (s)     Longest run (s)
==========  =====  ==========  =========================================
notch       24     2,172       233 (ss_3v0_125; 69 to 101 at the others)
tone        4      1,494       411 (ss_3v0_125)
stability   4      1,264       449 (ss_3v0_125)
drift       4      595         173 (ff_3v6_m40)
model       4      548         194 (ss_3v0_125)
bias        8      166         28
==========  =====  ==========  =========================================

The two circuit faults took 600 s of wall time, and signoff's extraction of
the core and the DACs about two minutes before the first run. The longest
single run, the stability bench at ss_3v0_125, took 450 s from its command
file to its log, against 900 s allowed.

Against CI 02bbc6b, the last run whose figures the README gave, the rows
moved as follows (worst over the corners, CI 02bbc6b first):

- notch_frequency 9.38 to 14.42 MHz, now at ff_3v6_m40, where the 2.6 GHz
  target lands at 2.6144 GHz on codes (50, 48, 63) and both correction steps
  keep them. In the low range the centre code moves the notch by about
  40 MHz a code (48 at 2.6 GHz, 53 at 2.4 GHz), so 14.4 MHz is inside half
  a code; the trim's tap gains moved with the follower currents of the
  one-finger sinks (power 89.23 to 88.75 mW) and it landed on other codes.
- tone_rejection 34.89 dB at ss_3v0_m40 to 34.93 dB at ff_3v6_m40. Per
  corner, ss_3v0_m40 went from 34.89 to 45.92 dB and ff_3v6_m40 from 42.03
  to 34.93 dB. The figure follows the depth of the 2.4 GHz notch, which
  moves by several dB a code: at ff_3v6_m40 the trim's codes (51, 53, 63)
  gave 39.2 dB and (50, 53, 63) 45.6 dB in the same run.
- notch_depth at ss_3v0_m40 42.71 to 40.94 dB, for the same reason; the
  worst, at tt, 40.76 to 40.88 dB.
- hbt_vce 1.4050 to 1.3837 V and ic_per_nx_max_ma 0.867 to 0.898 mA, with
  the sink currents.
- compression_spread_db 0.158 to 0.139 dB at ss_3v0_m40.
- tap2_gain 0.6239 to 0.6195 dB at ss_3v0_125. The README gave 0.70 dB for
  CI 02bbc6b, which the datasheet table of that run does not bear out.
- stability 1.0062 and stability_internal -49.86 dB as before, notch_drift
  74.57 to 74.88 MHz, model_agreement 15.87 to 16.02 MHz; the DAC rows read
  0.016 and 0.012 LSB and 3.80% and 3.40% as before.

Bias block drawn
----------------

``layout/strand_bias.py`` draws the bias block in 65.4 um by 109.4 um
(7,158 um2 against 20,000 um2). The pmos mirror is one common-centroid row
of single fingers (xp_follower, xp_ref0, xp_low, xp_input, xp_high, xp_ref2
and the same in mirror order) with the schematic's widths, so the ratios
32.95/20 and 9.89/20 that the model and the DAC bench use stay as drawn.
The nmos input, feed and string sink form a second common-centroid row,
with xn_follower and the range switches beside it. The four replica string
resistors lie side by side, joined head to head, with xr_collector above
them. xn_string went from 6 to 4 fingers and each range switch from 2 to 1,
with the same widths, so the block extracts 25 MOS devices against the 29
fingers of its schematic.

The block's own rows (``signoff/strand_bias.toml``, extracted block, run
alone at each corner on the branch that drew it):

==================  ======  ======  ==========  ==========  ==========
Row                 Limit   tt      ss_3v0_m40  ss_3v0_125  ff_3v6_m40
==================  ======  ======  ==========  ==========  ==========
centre_low_ratio    1.8%    0.38%   0.63%       1.20%       0.43%
centre_high_ratio   3.5%    1.20%   1.16%       0.07%       2.34%
follower_sink       14%     3.24%   12.77%      7.65%       10.00%
==================  ======  ======  ==========  ==========  ==========

iref1 is held over the centre DAC's iref pin voltages of each corner, read
from operating points of the extracted strand_dac_centre at codes 0, 1 and
63 (0.66 to 0.85 V). The model takes each range's law from block runs with
this block in them, so a ratio error that is the same at every code is
calibrated out of the notch. The bound instead keeps the reach of each
range: the low range's full scale of 1.6 a0 against the 1.541 that the
2.2 GHz edge needs, and the high range's 0.6 a0 against 0.558 at 5.9 GHz,
half of each margin.

The follower sink reference reads up to 12.8% under its designed
13 x ibias at -40 C, in the schematic as well as in the layout, because the
2 um reference and the 20 um tap sink differ in width. The bound of 14%
comes from hbt_vce at its worst point, ss at 3.6 V and 125 C, where the
copy reads 0.9% over and a 14% lower current still keeps the followers
under 1.5 V. At -40 C hbt_vce is 1.25 V, so the cold shortfall costs no row.

The bias fault now widens xn_follower in the schematic and in the layout
script together and rebuilds with ``make layout``. On a patched copy, the
bias bench at ss_3v0_m40 read hbt_vce 1.8311 V (1.8283 V with the schematic
block), and the block bench read the follower sink about 90% under.

Sign switch drawn
-----------------

``layout/strand_sign.py`` draws the sign switch in 28.2 um by 116.1 um
(3,274 um2 against 10,000 um2). Each half is one p strip of four 100 um
fingers and one n strip of two 10 um fingers, and the qb half is the qa
half's mirror image with s1 and s1n exchanged. The vsh bus runs along the
top and the vsl bus along the bottom, so the straight and the crossed runs
are equally long. In the extraction qa and qb carry 5.78 and 5.76 fF to
their gates and 79.9 and 80.7 fF to vsh and vsl.

Each p side was 20 fingers of 10 um, and every extracted finger is a PSP
instance in every filter bench, so the schematic now gives the p sides 2
fingers of 100 um and the n sides one, with the same widths: 14 devices
against the 90 that the old fingering would have extracted.

The row base_drop holds the drop from vsh and vsl to the quad bases at
46 uA a base (the centre tail at full code in the low range, 11.1 mA at
125 C, over a beta of 240 at ss, wcs and 125 C) under 10 mV, a tenth of the
pair's least collector-base voltage. It read 2.27, 2.43, 7.46 and 1.18 mV at
tt, ss_3v0_m40, ss_3v0_125 and ff_3v6_m40 (extracted block, run alone), and
the straight and crossed paths agreed to 0.1 uV.

The schematic's first sizing assumed vsl at vcc - 1.15 V and 40 uA, but
the lowest trimmed vsl at ss_3v0_125 is 1.49 V below vcc (benches/dac.py,
LEVELS) and the base current 46 uA, which gives 7.5 mV on the vsl path.
The sizes were kept, because only the half on vsh draws base current in
the filter (3.3 mV there), and both paths hold the 10 mV row.

Thick oxide between the inverter devices
----------------------------------------

The first sign switch layout failed TGO.e: the thick-oxide shapes of the
inverter's pmos and nmos were 0.43 um apart against 0.86 um. One
thick-oxide shape now covers both devices.

Inverter among the gate stubs
-----------------------------

The first sign switch layout also failed M1.b and V1.b, because the
inverter's gate stub fell among the p strips' gate stubs. The p strips now
sit 3.5 um from the axis, and the inverter lies in a clear corridor
between them.

Kit inductor with a text turn count
-----------------------------------

The kit's inductor2 PCell drew nothing when layout/pcell.py passed its turn
count nr_r as text, because the PCell compares it with integers.
layout/pcell.py now converts nr_r to an integer, as it does Nx.

Floor plan of the IP
--------------------

``make floorplan`` runs ``layout/strand_floorplan.py``, which places every
block of ``cells/strand.spice`` without routing and writes
``build/gds/strand_floorplan.gds``, ``doc/strand_floorplan.png`` and the wire
tables ``build/floorplan/strand_floorplan.csv`` and
``build/floorplan/strand_floorplan_coils.csv``. The floor plan is no
sign-off view, because the coils have no kit model, their Q of 10 and their
coupling are estimates, and nothing is routed. No configuration judges it.

The core lies on the axis, with the P half of both lines above it and the N
half below as a mirror image. D1 and G2 sit over the core between their
taps, D0 over the gap between them, and G1, G0 and D2, D3 are stacked beside
the core with their leads turned to a lead channel. G3 sits at the axis
beyond D2, so the two gate terminations meet at the vgl decoupling. The
bias block, the sign switch and the DACs stand left of the coils. The
outline is 1461.8 um by 1001.7 um (1.464 mm2).

========  ======================================================
Edge      Pins
========  ======================================================
left      gnd, ibias, range, s1, c0_5 to c0_0, c1_5 to c1_0,
          c2_5 to c2_0
top       inp, outp
right     vcc
bottom    inn, outn
========  ======================================================

The coils are the kit's inductor2 PCells on TopMetal2, sized by the
current-sheet expression with the coefficients for octagons (Simple
accurate expressions for planar spiral inductances, IEEE Journal of
Solid-State Circuits, 1999), whose typical error is 2 to 3%. The core's
taps are about 127 um apart, while coils at the coupling bound sit about
200 to 260 um apart, so the leads from the core to the coils are long. A
first placement with every coil at 0.625 or 1.25 nH put 612 um of wire in
series with each drain section, about half a section's inductance by
Grover's expression for a straight bar (Inductance Calculations). Each
coil is therefore drawn so that it and its two leads make the section, and
the placement and sizes are repeated until they hold (ten passes). The
PCell draws no two-turn 8 um coil below 0.62 nH, so the half sections are
single turns 12 um wide.

========  ===========  ========  =======  =======  ==========
Coil      Shape        Drawn nH  Lead um  Lead pH  Section nH
========  ===========  ========  =======  =======  ==========
G0        1 x 12 um    0.209     549      417      0.625
G1        2 x 8 um     0.819     577      432      1.251
G2        2 x 8 um     1.129     197      120      1.249
G3        1 x 12 um    0.196     477      429      0.625
D0        1 x 12 um    0.170     590      454      0.625
D1        2 x 8 um     1.014     349      236      1.250
D2        2 x 8 um     0.940     448      310      1.250
D3        1 x 12 um    0.301     402      324      0.625
========  ===========  ========  =======  =======  ==========

Neighbouring coils stay at or beyond the centre distance at which their
coupling coefficient, from the Neumann integral over one circular loop a
turn, reaches 1%. A gate coil beside a drain coil puts jwM times the gate
line current in series with the drain line, and that feedthrough is no tap
weight, so the trim cannot take it out. At 1% between two 1.25 nH coils it
is -47 dB at 5.9 GHz, 20 dB below the residual that a 25 dB notch leaves.
The largest coupling of any pair is 0.97% (D2 and D3), and all gate-to-drain
pairs added in phase bound the feedthrough at -39 dB at 5.9 GHz. Coupling
between coils of one line changes a section's delay by about k/2, which the
trim takes up.

Every connection in the wire table carries its layer, width, capacitance to
substrate, resistance and, for the line and RF wires, inductance. Line and
RF wires are TopMetal2 10 um wide (a 300 um lead has a DC Q near 20 at
4 GHz, against 11 at 5 um), supplies and vgl TopMetal1 20 um, tails
TopMetal1 5 um, bias nets Metal5 2 um and code bits Metal5 1 um. The Manhattan routes ignore
obstacles, so the routes round the core (qb1, tail2) and through blocks
(code bits) are low estimates. The P and N drain terminations are about
680 um apart, so a decoupling capacitor at each of them, rather than the
single vcc capacitor of the schematic, would keep their return off the vcc
wire.

Wire loads of the top schematic
-------------------------------

``cells/strand.spice`` carries the floor plan's wire loads. A line section
is its floor plan total, the drawn coil and its two leads, with the drawn
coil's loss at Q = 10 and the leads' resistance in series, and each lead's
capacitance sits at the line node that it leaves (12 to 63 fF a node). The
input wires from the pins to the DC blocks are pi sections of their own
(``cells/strand_wire.spice``). The tails and the quad levels carry their
wires' capacitance at both ends and their resistance between (2.1 to 3.0 ohm
in the tails, 24 and 40 ohm to qa1 and qb1, which add 1.1 and 1.9 mV at
46 uA to the sign switch's drop), and vcx, vef, vsh, vsl, vgl,
vrep and the three references carry their wires' capacitance. The model's
lines (``model/strand_model.spice``) and the blocks and DC path of the model
bench's fixture (``benches/strand_taps.spice``) carry the same loads, and
tests hold them to the top schematic.

A first version gave every lead its own pi section between the core port
and the coil. Its shortest leads (4 pH and 2 fF) resonate near 2 THz, and
the stability bench at tt took 770 s against 437 s without loads (side by
side, one core each, eight runs sharing the machine). Lumping the leads'
inductance into their sections brought it back to 344 s.

What the loads moved, at tt (commit 323c549 and the change, side by side on
one core each with other runs sharing the machine; the delay from a one-off
AC run of each tap alone at code 63 on the schematic blocks):

================================  =====================  =====================
Figure                            Without wire loads     With wire loads
================================  =====================  =====================
delay tap 0 to tap 1 at 4 GHz     49.65 ps               54.68 ps
delay tap 1 to tap 2 at 4 GHz     46.37 ps               48.70 ps
centre tap alone at 4 GHz         5.55 dB                5.50 dB
notch_depth (notch bench)         40.8571 dB             46.4915 dB
notch_frequency                   9.3152 MHz             4.8520 MHz
gain_4ghz                         -1.9248 dB             -1.5022 dB
s11                               -19.1754 dB            -18.3134 dB
stability (mu)                    1.0063                 1.0034
stability_internal                -50.4619 dB            -50.4953 dB
================================  =====================  =====================

The leads' capacitance lengthens the sections, most of all the first gate
section, whose node gp0 carries 63 fF, and the trim takes it up: the 5.9 GHz
target moved from codes (42, 63, 30) to (25, 63, 22), and at ss_3v0_125 to
(11, 58, 14). With the wire loads, the other corners gave gain_4ghz
-3.4300 dB and s11 -15.2313 dB (notch, ss_3v0_125), mu 1.0034 and
stability_internal -49.9032 dB (stability, ff_3v6_m40), model_agreement
8.5603 and 11.7082 MHz (model, tt and ss_3v0_125) and notch_drift
40.1518 MHz (drift, ss_3v0_125), all from single runs with eight runs
sharing the machine. The lower mu follows the smaller series loss of the
half sections (1.57 ohm before, 1.02 to 1.20 ohm now, since the drawn half
coils are a quarter to a half of a section), which is the likely cause but
was not separated by a run.

DAC fault beyond the agreement window
-------------------------------------

With the wire loads, the DAC fault stopped the model bench at ss_3v0_m40
and ss_3v0_125 instead of failing model_agreement: "no notch between 5.6
and 6.2 GHz, the minimum sits at the upper edge" (fault run of
``signoff run signoff/strand.toml --only faults`` on commit db1da2f). The
5.9 GHz codes now hold outer codes of 11 to 14, where the exchanged 8 and
4 unit legs weigh most, and the transistors' notch at the model's codes lay
at 6.21 to 6.22 GHz, just past the 300 MHz window that the trim's own
notch measurement uses. A bench that stops gives no figure, and signoff
counts that as a fault not caught.

The model bench now seeks the transistors' notch within 500 MHz of each
target, inside its sweep (395 MHz below the 2.2 GHz target). On the saved
responses of that fault run it read 6.2206 and 6.2120 GHz at 5.9 GHz, about
320 MHz from the model. A model that agrees is unaffected, since its
transistors' notch lies within a few tens of MHz of the target.

CI time with every block drawn
------------------------------

The bias block and the sign switch now run from their extraction in every
filter bench, the top schematic carries its wire loads, and two more
configurations (``strand_bias.toml`` and ``strand_sign.toml``) run drc, lvs,
pex and their rows. The bias fault now rebuilds the layouts, and the bias
block's own configuration reruns its fault. To pay for them, the tone
bench's compression runs step at 4 ps (Transient steps). The extracted bias
block and sign switch hold 39 MOS devices against the 24 of their
schematics.

On a clean clone of 58c6fee with an empty HOME, under ``taskset -c 0,1`` on
the 8-core Xeon at 2.0 GHz with nothing else running, CI took 4136 s
elapsed, 7533 s user and 91 s system (CI bea66cc: 4134 s, 7490 s and
94 s). The strand configuration's spec took 3245 s of wall time against
3227 s, its two faults 538 s against 600 s, and the six configurations
ended ``SIGNOFF PASS``. The benches' own clocks, summed over their runs:

==========  =====  ==========  ===========================================
Bench       Runs   Sum (s)     Longest run (s)
==========  =====  ==========  ===========================================
notch       24     2,715       178 (ss_3v0_125; 64 to 166 at the others)
tone        4      1,304       338 (ss_3v0_125)
stability   4      1,179       395 (ss_3v0_125)
drift       4      480         135 (tt)
model       4      480         178 (ss_3v0_125)
bias        8      122         19
==========  =====  ==========  ===========================================

The tone bench lost 190 s and the stability, drift and model benches
between 68 and 115 s each against CI bea66cc, while the notch bench gained
543 s, most of it in the twenty mismatch samples (97 to 166 s against 69
to 101 s). No run separated the cause: the samples now also draw mismatch
for the bias block's and the sign switch's devices, and the wire loads
moved every trim's codes. The longest single
run, the stability bench at ss_3v0_125, took 396 s from its command file to
its log, against 900 s allowed.

Against CI bea66cc, the rows moved as follows (worst over the corners, CI
bea66cc first), mostly through the wire loads (Wire loads of the top
schematic):

- notch_depth 40.88 dB at tt to 41.25 dB at ff_3v6_m40, and
  notch_depth_mismatch 40.17 to 40.13 dB.
- notch_frequency 14.42 MHz at ff_3v6_m40 to 9.73 MHz at ss_3v0_125.
- notch_drift 74.88 to 52.21 MHz, both at ff_3v6_m40 and 2.2 GHz.
- gain_4ghz -3.14 to -3.43 dB and s11 -16.60 to -15.23 dB, both at
  ss_3v0_125.
- tone_rejection 34.93 dB at ff_3v6_m40 to 37.92 dB at ss_3v0_m40, and
  tone_rejection_tt 44.33 to 38.55 dB. The figure follows the depth of the
  2.4 GHz notch, which moves by several dB a code.
- power 88.75 to 83.77 mW, since the 2.4 GHz codes at tt fell from
  (60, 57, 63) to (59, 50, 57).
- stability 1.0062 at ff_3v6_m40 to 1.0034 at tt, and stability_internal
  -49.86 dB at ff_3v6_m40 to -49.59 dB at ss_3v0_125.
- model_agreement 16.02 to 11.71 MHz at ss_3v0_125, and hbt_vce 1.3837 to
  1.3866 V.
- tap2_gain 0.62 to 0.55 dB at ss_3v0_125, since the core's bench runs the
  tap inside the top schematic.
- compression_spread_db 0.139 to 0.200 dB at ss_3v0_m40, where taps 1 and
  2 now sit at codes 47 and 54.

A notch anywhere from 2.2 to 5.9 GHz
------------------------------------

The trim takes any target from 2.2 to 5.9 GHz on the 5 MHz raster and
refuses any other before a simulation, naming the target. The two ranges of
the specification keep their range pin. Between them, from 2.65 to
4.95 GHz, the trim measures the coarse codes in both ranges, solves the notch
equation in each, and takes the range whose outer taps reach the highest
scale, then the one whose centre weight fills the most of its full scale
while staying under 0.9 of it, so that the window of codes around it has
room on both sides. The sign follows from the centre weight as before.

A target inside the passband cannot be judged against the 4 GHz gain
(design review, T4). At 4 GHz itself the AC grid held one frequency twice
and the trim stopped, and near it the objective, abs(H(target)) over
abs(H(4 GHz)), tends to one whatever the codes. Such a target is trimmed on
its cancellation depth, the sum of the three taps' magnitudes at the target,
each measured alone at its code, over abs(H) there. The code windows and the
refinement minimise abs(H) over that sum, with the taps' magnitudes taken
from the coarse and window runs and interpolated between measured codes. The
final depth takes abs(H) from the last sweep, whose 5 MHz grid holds every
target of the raster, and the taps alone from the code windows, which ran at
the final sign; a final code outside its window is measured in one more run.
A grid that holds a single frequency is now three points 1 MHz apart around
it. The six targets of the specification keep their definitions.

The width of a notch inside the passband is taken at 10 dB under the mean of
its shoulders, the largest gain within 300 MHz on each side, in dB. Near a
deep null abs(H) rises linearly with the distance from the null, so that
width is close to 2 x 300 MHz / sqrt(10) = 190 MHz for every target, and the
few MHz between targets and corners show the curvature of the response. The
widths and cancellation depths of every 50 MHz from 2.2 to 5.9 GHz at the
four corners are in ``doc/codes.rst``.

Through setting
---------------

The through setting as first built held the outer taps at code 0 and the
centre tap at full code in the low range, so that H is the centre tap alone.
At ss_3v0_125 its passband fell from 2.47 dB at 3.1 GHz to 0.47 dB at 6 GHz,
a ripple of 2.00 dB against the 1.5 dB of its row (a bench of the settings
alone, since folded into the notch bench, run with ``signoff sim`` at
ss_3v0_125 before commit 5223848 on the extracted blocks); at tt it read
1.04 dB. The line's loss and the taps' roll-off at the
hot corner's low fT tilt the band, and the centre tap alone cannot correct
that.

Equal outer codes against the centre tap's sign lift the top of the band,
since with a0 = a2 the response is abs(H) = a1 - 2 a0 cos(w tau), and cos(w
tau) falls through zero between 3.1 and 6 GHz. The trim sweeps the setting
with the outer taps at code 0 and at code 16 (s1 = 1), takes the outer taps'
share as linear in the code, predicts the ripple of every outer code from the
two sweeps, and sweeps the flattest once more. In CI d1224fb the trim took
outer code 3 at tt (ripple 0.04 dB against 1.07 dB at code 0), 5 at
ss_3v0_m40 (0.32 against 2.03 dB), 4 at ss_3v0_125 (0.20 against 2.07 dB)
and 0 at ff_3v6_m40 (0.18 dB). The outer taps cost 0.1 to 0.2 dB of gain at
4 GHz. With s1 = 1 the through setting inverts the output at every corner.

Monocycle run of the tone bench
-------------------------------

The monocycle alone repeats every 4 ns once the response to the first pulse
has died, so the tone bench now stops that run after the first pulse and two
whole periods (13 ns) and repeats its last period to the end of the fit
window at 20 ns. The repeat checks that the last two periods agree to 0.1% of
each trace's peak and stops the bench otherwise. At tt the residual tone
read 602.82 uV against 602.66 uV from the whole run of CI 58c6fee, and
tone_rejection 38.5472 dB against 38.5496 dB (``signoff sim`` of the tone
bench at tt on the tree of commit c7158eb). In CI d1224fb the monocycle
run took 77 s at tt against 97 s for the whole run in CI 58c6fee, on a
machine that ran the unchanged tone run 1.29 times slower that day. The drift bench
likewise reads its 27 C notches from the trim's last sweeps, which ran at the
same codes and temperature, in place of a sweep of its own.

Noise figure
------------

``strand/noise.py`` takes the noise figure from an ngspice ``.noise`` run of
the filter in its bench. ``.noise`` refers its input to one source, so vsp
drives the whole differential EMF and a VCVS of gain -1 drives the n side,
which leaves both inputs at 0 V DC as in the other benches. The source
resistors and the load carry ``noisy=0``, and the source's own noise is taken
at 290 K in the arithmetic, so the figure counts neither the next stage nor
the corner's temperature (design review, T5). With S_in the filter's noise
referred to the source EMF,

    NF = 10 log10(1 + S_in / (4 k 290 K 100 ohm))

``noise.figures()`` runs every setting in one ngspice process, and
``noise.contributors()`` gives each device's share of the output noise at
one setting and frequency. ``noise.roles()`` and ``noise.budget()`` gather
those shares by tap and part from the netlist walk, so you get the same
budget from the schematic and from the extracted core. The tests run a
100 ohm shunt (F = 1 + T / 290 K) and a matched 10 dB attenuator
(F = 1 + 9 T / 290 K) through the same code at 27 C and 125 C.

At tt, on the extracted blocks with wire loads (``signoff sim`` of a bench
outside CI on commit 340e98a, codes from the trim at tt):

==========  =====================  =========  ========  ========
Setting     c0, c1, c2, s1, range  3.1 GHz    4 GHz     6 GHz
==========  =====================  =========  ========  ========
through     0, 63, 0, 0, 0         12.13 dB   12.27 dB  12.58 dB
2.4 GHz     59, 50, 57, 1, 0       26.35 dB   18.07 dB  10.01 dB
5.45 GHz    48, 63, 31, 0, 1       11.55 dB   14.93 dB  23.26 dB
==========  =====================  =========  ========  ========

The through setting of that run is the first one, with the outer taps at
code 0 (Through setting). In CI the notch bench takes the noise figure at
every corner with the through setting as trimmed, and CI d1224fb (extracted
blocks with wire loads) gave:

==============  ==============  ==============  ==============  ==============
Setting, GHz    tt              ss_3v0_m40      ss_3v0_125      ff_3v6_m40
==============  ==============  ==============  ==============  ==============
through, 3.1    12.64 dB        12.91 dB        14.89 dB        10.36 dB
through, 4      12.44 dB        12.59 dB        14.65 dB        10.27 dB
through, 6      12.12 dB        11.71 dB        14.06 dB        10.30 dB
2.4 GHz, 3.1    26.35 dB        25.21 dB        27.24 dB        25.61 dB
2.4 GHz, 4      18.07 dB        16.88 dB        18.94 dB        17.40 dB
2.4 GHz, 6      10.01 dB        9.10 dB         11.06 dB        9.26 dB
5.45 GHz, 3.1   11.55 dB        11.33 dB        13.45 dB        10.55 dB
5.45 GHz, 4     14.93 dB        14.74 dB        16.93 dB        13.70 dB
5.45 GHz, 6     23.26 dB        23.56 dB        25.86 dB        21.22 dB
==============  ==============  ==============  ==============  ==============

At tt the outer taps of the trimmed through setting (code 3) move its
figure by +0.51, +0.17 and -0.46 dB at 3.1, 4 and 6 GHz against the centre
tap alone of the run above, as they take gain from the bottom of the band
and give it to the top. The hot corner's figure is about 2 dB higher than
tt's, from the devices' noise at 125 C and their lower gain, since the
source is held at 290 K.

The notch codes cost noise figure wherever they cost gain, because the taps'
noise adds in power while their signals partly cancel. With the 2.4 GHz codes
this costs 5.8 dB at 4 GHz and 14.2 dB at 3.1 GHz, where the low range's tilt
leaves the least gain. The mix of contributors stays that of the through
setting, so the budget of one tap below holds for every setting.

Budget of one tap
~~~~~~~~~~~~~~~~~

In the through setting the centre tap alone carries the signal, so its budget
is the filter's. The gate line is matched, so the tap sees half of the source
EMF. A resistance R in series with each follower base therefore adds about
8 R / 100 ohm to F - 1, which gives 3.2 for the 40 ohm stoppers against the
3.6 measured. At tt, 4 GHz, on the extracted blocks (F - 1 = 15.86):

===========================  ========  =======  ====================
Part                         Share     F - 1    NF without the part
===========================  ========  =======  ====================
follower (xqfp, xqfn)        52.3%     8.29     9.33 dB
follower base stoppers       22.8%     3.62     11.22 dB
input pair                   10.4%     1.65     11.82 dB
gate line termination        6.1%      0.97     12.01 dB
emitter degeneration         2.3%      0.37     12.17 dB
drain line termination       2.0%      0.32     12.19 dB
coil loss                    1.5%      0.24     12.21 dB
bias, DACs and sign switch   1.2%      0.19     12.22 dB
follower sinks               1.2%      0.19     12.22 dB
quad and its stoppers        0.2%      0.04     12.26 dB
===========================  ========  =======  ====================

Within the followers the base resistance (rbx and rbi) gives 24.5% of the
total, the parasitic base resistance rbp 10.4%, the collector shot noise
9.2% and the emitter resistance 8.1%. Within the pair the base resistance
gives 4.6%, rbp 1.7%, the collector shot noise 2.5% and the emitter
resistance 1.4%. The quad is a cascode on the pair and adds almost nothing.

Attempts at a quieter tap
~~~~~~~~~~~~~~~~~~~~~~~~~

The design target is 10 dB in the through setting at tt. Each change below
was made on all three taps of the schematic and run with ``noise.figures()``
at tt. The follower and stopper changes were also made on the extracted
netlist of the run above, and checked with the stability bench's mu sweep
and kicks at tt and ff_3v6_m40 on the schematic core and on the core with
50 pH of wiring (fixed codes, all codes 63 for the kicks).

==================================  =========  =========  =========================
Change                              Schematic  Extracted  Follower kick, tt
==================================  =========  =========  =========================
none                                12.15 dB   12.27 dB   -57.0 dB (wired -60.8 dB)
stoppers 30 ohm (rppd w=6.67u)      11.91 dB
stoppers 20 ohm (rppd w=10u)        11.66 dB   11.78 dB   -52.0 dB (wired -60.0 dB)
stoppers shorted (a bound)          11.09 dB   11.21 dB
follower Nx 3                       11.51 dB
follower Nx 4                       11.13 dB   11.25 dB   -56.4 dB (wired -60.0 dB)
follower sinks 1.5 times wider      12.02 dB
follower sinks 2 times wider        11.94 dB
vcx decoupling 4 pF a tap           12.15 dB
degeneration halved                 12.08 dB
follower Nx 4, stoppers 20 ohm      10.50 dB   10.61 dB   -51.7 dB (wired -58.8 dB)
follower Nx 4, sinks 2 times wider  10.93 dB
follower Nx 4, stoppers shorted                9.85 dB
==================================  =========  =========  =========================

The figures are at 4 GHz. mu stayed between 1.0035 and 1.0038 in every
attempt that was run. At ff_3v6_m40 the follower kick read -56.7 dB as
drawn, -56.3 dB with Nx 4 and -51.6 dB with 20 ohm stoppers (wired -61.2,
-60.5 and -60.3 dB).

None of the changes was taken. The Nx 4 follower is the only single change
that reaches 1 dB, and only just (1.02 dB in both netlists). Its device is
12.25 um wide against 8.55 um, and the follower sits between the Metal4 drop
of its stopper and the follower sink, 5 um and 5.25 um from the tap axis, so
it does not fit its place without moving the sink and the stopper. A smaller
stopper gains 0.5 dB and takes 5 dB off the follower's ring-down, and the
stoppers were sized against the -12 to -24 ohm that a follower with 50 to
100 pH of base wiring shows at ff_3v6_m40 (design review, R5). More follower
current buys about 0.2 dB for 13 to 26 mW. The 10 dB target is therefore
not met. Only the Nx 4 follower with its stoppers shorted comes under 10 dB,
so the target needs a quieter input stage than a resize of this one.

Receiver figures
----------------

``make receiver`` measures the input 1 dB compression, the IIP3, the largest
2.4 GHz interferer with the monocycle's loss of gain under it, and the pulse
fidelity on the extracted IP at tt and ff_3v6_m40 (``doc/receiver.rst``,
which names its run, make receiver on 4f8dc75). The figures below come from
that run. Its stamp says "with uncommitted changes" because
``doc/datasheet.rst`` was being edited as it started, a file that the bench
does not read.

Compression comes before the tone test's limit. In the through setting the
input 1 dB compression lies at 123 mV (-11.2 dBm) at tt and 69 mV (-16.3 dBm)
at ff_3v6_m40, and with the 2.4 GHz codes at 107 and 64 mV. The fast cold
corner has 2.5 dB more small-signal gain and compresses about 5 dB earlier.
IIP3 is -1.8 and -3.7 dBm at tt (through and 2.4 GHz codes), and -5.8 and
-6.9 dBm at ff_3v6_m40, taken at 25 mV a tone, the lowest level where both
products stand above the fit floor; at 50 mV it agrees within 0.8 dB.

The rejection of the tone test does not fall steadily with the tone's level.
At tt it falls from 38.5 dB at 50 mV to 25.9 dB at 200 mV and rises again to
31.0 dB at 800 mV, because the compressed taps hold down the output tone as
well as the monocycle. No level up to 800 mV missed 25 dB at either corner,
so the largest interferer is at least 800 mV (5.1 dBm). Under that tone the
monocycle has lost 6.9 dB at tt and 7.0 dB at ff_3v6_m40, so the rejection
alone overstates what the receiver can take (design review, T7). The tone at
which the monocycle has lost 1 dB, 72 mV (-15.8 dBm) at tt and 61 mV
(-17.3 dBm) at ff_3v6_m40, is the useful blocking figure. At ff_3v6_m40 and
200 mV the output tone fell below the fit floor, which the tone's products
with the monocycle raise; the record gives the rejection that the floor
proves (at least 52.8 dB) instead of stopping the sweep.

Pulse fidelity was first taken as the peak of the signed correlation of the
output with the incident monocycle. With s1 = 1 the through setting inverts
the pulse, and that figure read 0.450 at tt and 0.476 at ff_3v6_m40 (make
receiver on a12b48b) against 0.966 with s1 = 0 and the outer taps at code 0
(make receiver on 79a8a70). The inversion is no loss for a correlator, which
takes its template's sign, so the fidelity is now the peak magnitude and its
sign is given beside it as the polarity. The through setting reads 0.943 at
tt and 0.966 at ff_3v6_m40, inverted at both. With notch codes the fidelity
is 0.56 to 0.81, since the notch removes part of the monocycle's spectrum.
The polarity follows the codes and, where the taps nearly balance, the
corner: the codes from 2.2 to 2.8 GHz invert the pulse at both corners, the
5.0, 5.9 and 4.5 GHz codes keep it, and the 3.5 and 5.45 GHz codes differ
between tt and ff_3v6_m40. A correlator therefore takes the polarity of the
setting at its operating condition, as the trim takes the codes.

CI time with the receiver's settings
------------------------------------

The notch bench now also trims the notches at 2.8, 3.5 and 4.5 GHz, sets
the through setting and takes the noise figure at its four corners, while a
mismatch sample still trims the specification's six targets alone, which is
all that its row reads. The in-band targets share the coarse runs of both
ranges with the six targets, their cancellation depth reuses the code
windows and the last sweep, the through setting takes three sweeps, and the
noise figure one ``.noise`` run of three settings over a 100 MHz grid. To pay
for them, the tone bench repeats the monocycle run's last period (Monocycle
run of the tone bench) and the drift bench reads its 27 C notches from the
trim.

On a clean clone of d1224fb with an empty HOME, under ``taskset -c 0,1`` on
the 8-core Xeon at 2.0 GHz with nothing else running for its first 43
minutes, CI took 5094 s elapsed, 9252 s user and 108 s system, against the
budget of 4,500 s, and the six configurations ended ``SIGNOFF PASS``. The
strand configuration's spec took 3984 s and its two faults 685 s. The
benches' own clocks, summed over their runs (CI 58c6fee beside them):

==========  =====  ===============  ==============================
Bench       Runs   Sum (s)          Longest run (s)
==========  =====  ===============  ==============================
notch       24     3,664 (2,715)    378 (ss_3v0_125)
tone        4      1,374 (1,304)    364 (tt)
stability   4      1,325 (1,179)    455 (ss_3v0_125)
drift       4      621 (480)        177 (tt)
model       4      582 (480)        208 (ss_3v0_125)
bias        8      148 (122)        25
==========  =====  ===============  ==============================

A clean clone of 58c6fee, started 43 minutes after CI d1224fb on cores 2
and 3 of the same machine under the same command, gave the same-day
baseline: its strand spec took 4126 s against 3984 s for d1224fb, its tone
bench 1630 s against 1374 s, its drift bench 700 s against 621 s, and its
notch bench's four corners 584 s against 784 s. The whole
baseline took 5122 s elapsed and 9347 s user against 5094 s and 9252 s for
d1224fb, and ended SIGNOFF PASS, so the new settings were paid for by the
cuts, while neither run met the budget on the machine of that day.

The machine ran slower than on the day of CI 58c6fee. Work that did not
change took longer by a fifth to a quarter: the twenty mismatch samples of
the notch bench 2880 s against 2314 s, the model bench 582 s against
480 s, and the tone run of the tone bench at tt, the same deck with the same
codes, 182 s against 141 s. The notch bench's four corners took 784 s
against 401 s, so the new settings cost about 300 s of CPU time once the
slower machine is allowed for, and the tone bench, 1374 s against 1304 s on
the slower machine, gained back about 190 s. The drift bench showed no gain
from its saved sweep. The budget is therefore missed in this run, and the
item stays in ``signoff/pending`` until a run on a machine as fast as that of
CI 58c6fee shows it met.

Interferer at 5.0 GHz
---------------------

The tone test with a 50 mV tone at 5.0 GHz and the 5.0 GHz codes, in the
tone bench's conditions otherwise, gave 23.78 dB at ss_3v0_m40 against the
specification's 25 dB (``signoff sim`` of the tone bench on commit b1bd60c,
extracted blocks with wire loads, codes 45, 63, 23, s1 = 0, range 1). Each
tap alone under the tone compressed by 0.359, 0.658 and 0.937 dB at those
codes. The locked tone rows run the 2.4 GHz tone only, and the linearity
records, which moved the tone to 5 GHz, ran on the model at tt and
ff_3v6_m40, so the weakest corner was never run at 5 GHz.

Cause. A degenerated pair compresses as (A/4VT)^2 (r_d/(r_d + R))^3 with
r_d = VT/(I/2), so with fixed R the tail sets the compression. At the
5.0 GHz codes of ss_3v0_m40 tap 2 runs at code 23 and the centre tap at the
high range's full scale, whose reference gave it 0.3 times the current
density that the low range gives the same code. Runs on the same
extracted netlists with each tap alone under the 5.0 GHz tone showed it:
tap 0 compressed by 0.229 dB at code 63, tap 2 by 0.403 dB at code 63 and
0.937 dB at code 23, and the centre tap at code 63 by 0.208 dB in the low
range and 0.658 dB in the high range. Tap 2 alone at codes 8, 23 and 63
compressed by 1.16, 0.94 and 0.42 dB under a 1 GHz tone and by 1.44, 0.93
and 0.40 dB under a 5 GHz tone, so the loss follows the tail, not the
frequency. What is left of the tone is the sum of each tap's response times
its fractional compression, so taps that compress alike leave little of it,
whatever their codes.

Attempts. The variants below ran on copies of the schematic cells, each
trimmed for its own targets, through the tone bench's test at 5.0, 5.45
and 5.9 GHz and at 2.4 GHz at the four corners, except where fewer are
named. The monocycle run was repeated from its last period as in the bench.
Half b of the centre tap took its range gating from a gate switch of its own,
and the high range's reference was doubled, unless named.

========================================  ============================  ==============
Variant                                   5.0 to 5.9 GHz, least         2.4 GHz, least
========================================  ============================  ==============
as drawn                                  22.9 dB, ss_3v0_m40, 5.0      33.1 dB
outer pairs in halves                     25.5 dB, ss_3v0_m40, 5.0      34.6 dB
centre pair in halves                     24.4 dB, ss_3v0_m40, 5.0      not run
both                                      28.6 dB, tt, 5.0              35.4 dB
both, every rsil 8.1 ohm                  25.5 dB, ff_3v6_m40, 5.0      not run
both, outer rsil 11 ohm                   26.0 dB, ff_3v6_m40, 5.0      not run
both, tap 0 at 13 ohm                     29.0 dB, ss_3v0_m40, 5.9      34.0 dB
both, tap 2 at 9.5 ohm                    29.3 dB, ss_3v0_m40, 5.0      39.3 dB
both, tap 2 at 9.5 ohm, 30/20 ibias       29.5 dB, ff_3v6_m40, 5.45     39.3 dB
as built                                  28.6 dB, ss_3v0_m40, 5.0      38.3 dB
========================================  ============================  ==============

The outer halves put the top leg on half a, and ran at 5.0 and 2.4 GHz at
tt and ss_3v0_m40 only. The centre halves turned half b off in the high
range, and ran at 5.0 GHz only. The two variants of equal rsil ran at
5.0 GHz at every corner and at 5.45 GHz at two or three, and those of tap 0
at 13 ohm and tap 2 at 9.5 ohm at tt, ss_3v0_m40 and ff_3v6_m40. The design
as built takes half b's gates through pass devices and gives each half a
trickle, and ran at tt, ss_3v0_m40 and ff_3v6_m40, where at tt the 5.9 GHz
residual fell below the fit floor and stopped the run before 2.4 GHz.

Equal degeneration in every tap balanced ss_3v0_m40 (52.4 dB at 5.0 GHz)
but lost ff_3v6_m40, where tap 0 sees 6 to 14% more of the gate line's
voltage than tap 2 (0.52 against 0.46 of the source EMF at 2.4 GHz, where
ss_3v0_m40 gives 0.47 against 0.48, schematic), so tap 0 keeps the larger
rsil.

Fix. Each half of a tap's pair has its own tail. The outer DAC's top leg
feeds half a and its other legs half b, so half b runs the codes below 32 at
twice the density that the whole pair had. The centre DAC's legs are split
in halves, and half b's gates follow half a's through a pass device that the
range pin turns off, so the high range runs half a alone. Its reference is
30/20 x ibias (9.89/20 before), which keeps the high range's full scale of
tap 1 alone at 4 GHz within 0.1 dB of what it was at tt (0.5 dB lower at
ss_3v0_125, 0.4 dB higher at ff_3v6_m40, schematic). Tap 2's rsil is 3 um by
2.79 um (9.5 ohm), and each DAC gives a quarter-unit trickle to each half,
so no pair device is left without current. The core keeps its devices and
floor plan, with each tail bus cut at the tap's centre line, and the
outputs of each DAC are split in its layout. The centre DAC's replica legs
are split with their legs, so they read the high range's current too. Their
fingers are narrower than before, and the replica now reads 4.81% high at
ss_3v0_m40 against 3.40%, inside the row's 5%.

The model follows the circuit. An outer tap is the sum of two half pairs at
x_a = 32 b5 + 0.25 and x_b = (code mod 32) + 0.25 units, each with the
half's gain law and a compression limit in proportion to its x. The delay
stays one network on the whole tap's x, because both halves feed one quad.
With one network a half, agreement_mhz read 27.6 MHz at tt and 90.8 MHz at
ss_3v0_125 (schematic, before the trickle was split), against 3.8 and
8.4 MHz with the delay on the tap's x.

Extracted, the tone bench gave the figures below in CI a56acb7. The taps
alone at the 5.0 GHz codes come from ``signoff sim`` of the tone bench at
each corner on the same design, before those runs were taken out of the
bench.

===========  ===============  ===============  ============================
Corner       2.4 GHz          5.0 GHz          taps alone at 5.0 GHz codes
===========  ===============  ===============  ============================
tt           58.48 dB, bound  28.59 dB         0.141, 0.420, 0.314 dB
ss_3v0_m40   40.57 dB         33.67 dB         0.326, 0.248, 0.461 dB
ss_3v0_125   47.94 dB         38.33 dB         0.063, 0.057, 0.113 dB
ff_3v6_m40   41.62 dB         28.01 dB         0.399, 1.625, 0.520 dB
===========  ===============  ===============  ============================

At ff_3v6_m40 the centre tap runs at code 4 and carries little of the
notch, so its 1.6 dB leaves little tone. At tt the 2.4 GHz residual fell
below the fit floor (53.7 uV against 60.6 uV), which stopped the bench.
The bench now takes the floor's bound there, 58.48 dB, because the incident
tone, the length of both runs and, new, the monocycle at the output (at
least 0.1 of the incident monocycle times the 4 GHz gain) are checked
before the floor, and a tone under the floor is rejected by at least that
much. The tone bench's runs of the taps alone at the 5.0 GHz codes were
taken out again to hold the CI time, and the table keeps their figures.

The 5.45 and 5.9 GHz tones with their own codes, run once in the tone
bench's conditions on the extracted blocks with wire loads (the netlists of
the ``signoff sim`` runs above):

===========  ===========================  ===========================
Corner       5.45 GHz                     5.9 GHz
===========  ===========================  ===========================
ss_3v0_m40   30.34 dB (31, 62, 20, s1 0)  27.45 dB (14, 58, 18, s1 0)
ff_3v6_m40   27.88 dB (62, 23, 52, s1 0)  36.75 dB (61, 58, 52, s1 0)
===========  ===========================  ===========================

The least margin is now about 2.5 dB, at 5.9 GHz at ss_3v0_m40 and
5.45 GHz at ff_3v6_m40. There the outer taps run at low codes in half b
alone, or tap 0 sees the larger share of the gate line, and the taps alone
spread by 0.58 and 0.62 dB. Splitting the pairs into more segments would
narrow it, but each segment adds a tail track along the core's axis, which
holds seven tracks at most beside tap 0.

The receiver's figures moved little (make receiver on b9b5110 against
4f8dc75, both listed in ``doc/receiver.rst`` as made). P1dB in the through
setting is 126 and 70 mV at tt and ff_3v6_m40 (123 and 69 mV before), and
with the 2.4 GHz codes 107 and 61 mV (107 and 64 mV). IIP3 is -1.6 and
-5.7 dBm through and -3.4 and -7.6 dBm with the 2.4 GHz codes. No tone up
to 800 mV missed 25 dB, and under it the monocycle loses 6.5 and 6.3 dB
(6.9 and 7.0 dB before). The pulse fidelity moved by 0.02 at most. The
linearity records on the model (make records on b9b5110) rejected the 50 mV
tone at 2.4 GHz by 44.4 dB at tt and 44.3 dB at ff_3v6_m40, and every
record that was measured met 25 dB. The 10 and 20 mV tones at 2.4 GHz at
ff_3v6_m40 fell below the fit floor of the records' strict measurement,
which lists them as failed.

The drift bench at ss, 3.0 V and 27 C stopped on one trim setting (the
centre tap alone at code 57, s1 = 1, low range), whose operating point
failed every stepping after 111 s. With 300 Newton iterations a gmin step
in place of 100 it converged in 2 s, and the other 85 settings of that run
printed the same gains to every digit, as did the 128 settings of the notch
bench's code windows at tt, in the same time. ``OPERATING`` in
``strand/spice.py`` now sets ``itl1=300``.

CI time with the split-tail taps
--------------------------------

On a clean clone of a56acb7 with an empty HOME, under ``taskset -c 0,1`` on
the 8-core AMD EPYC machine, CI took 2356 s elapsed, 4285 s user and 68 s
system, and the six configurations ended ``SIGNOFF PASS``. A clean clone of
fa413f2, the commit before the 5.0 GHz test, ran at the same time on cores 2
and 3 under the same command and took 1948 s elapsed and 3476 s user. The
first try of that baseline stopped after 33 s, because the kit's PCell
library of both clones wrote the same file in /tmp at the same moment; it
ran again once the first clone's layout step had finished. The benches' own clocks, summed over
their runs (fa413f2 beside them):

==========  =====  ===============  ==============================
Bench       Runs   Sum (s)          Longest run (s)
==========  =====  ===============  ==============================
notch       24     1,461 (1,360)    141 (ss_3v0_125)
tone        4      972 (451)        265 (ss_3v0_125)
stability   4      597 (460)        198 (ss_3v0_125)
drift       4      232 (218)        72 (tt)
model       4      214 (204)        73 (ss_3v0_125)
bias        8      81 (65)          13
==========  =====  ===============  ==============================

The 5.0 GHz test adds its share of the trim (8 to 39 s a corner), a 20 ns
tone run (53 to 63 s) and a 13 ns monocycle run (26 to 34 s) to every corner
of the tone bench. The split-tail design made the other benches 278 s
slower in all, mostly stability and notch. No cut was found that keeps the
coverage of every check: the tone run cannot be repeated from a period
(its last two 4 ns periods differ by 0.12 to 0.42% of the peak at 13 ns),
and the drift bench's trim skipped no refinement at tt, so running it
without one saved nothing. CI therefore grew by 408 s on this machine. This
machine is not the 8-core Xeon at 2.0 GHz on which the budget of 4,500 s is
set, and the item stays in ``signoff/pending``.

A clean clone of 00a20df, whose only code change after a56acb7 takes the
tone bench's compression helper back to the 2.4 GHz tone alone, ran the
same way with the machine otherwise idle: 2277 s elapsed, 4168 s user and
64 s system, ``SIGNOFF PASS`` for the six configurations, and every row's
figure as in CI a56acb7.

Layout rules beyond the kit's deck
----------------------------------

Some of the kit's layout rules hold on every part of a shape, and the kit's
KLayout deck, as ``signoff`` runs it, lets some parts pass:

- M1.e and Mn.e: 0.22 um beside a Metal1 line wider than 0.3 um, and 0.24 um
  beside a Metal2 to Metal5 line wider than 0.39 um, over a parallel run of
  more than 1.0 um; M1.f and Mn.f: 0.6 um beside a line wider than 10 um,
  over a run of more than 10 um. The deck separates each metal from its own
  wide part, and KLayout reports no pair of which both lines are wide (tried
  on two Metal2 shapes 0.235 um apart: one pair when the second is 0.3 um
  wide, none when it is 0.74 um wide).
- LU.b: at most 20 um from each part of n+ active outside NWell to a
  substrate tie. The deck flags only an active that reaches its grown ties
  nowhere, so the far part of a long finger or a wide array passes.

``layout/rules.py`` (``make rules``) measures these on the five drawn cells
and fails at a place that breaks one; ``make check`` runs it after the
sign-off, on the GDS that the sign-off's ``make layout`` wrote, and
``tests/test_rules.py`` holds it to small drawn cases. It is no part of
``make layout``, whose build the planted faults use: the bias fault's 20 um
follower reference reaches 23.6 um above its tie. It measures the spacing
rules only beside wide lines (M1.b and Mn.b stay with the deck), and grows
the ties by 0.5 um octagons as the deck does. The layouts meet them so:

- Each HBT's base strap on Metal2 ends 5 nm inside the kit's base pin,
  whose top edge lies 0.235 um from the emitter's wide Metal2.
- The sign switch's columns are 0.58 um wide, 0.25 um apart at its
  0.83 um diffusion pitch.
- The second device of a DAC block column sits 3.25 um from the first, its
  column 0.27 um from the first's.
- Each DAC's strip is cut at two gnd diffusions (12 and 22 in the outer
  cell, 10 and 22 in the centre cell, counted from the left dummy's outer
  diffusion) for a substrate tie column 0.6 um wide, 0.45 um from the
  strip's active on both sides, and a third column stands between the strip
  and the block, 0.8 um from the strip so that its Metal3 islands keep
  M3.f's 0.6 um from the strip's Metal3 bands. Each cut closes both of its
  segments with a dummy on gnd, so every finger keeps a gate beside it, and
  each column reaches the gnd bands. Grown in 0.25 um octagons, the ties
  reach all n+ active within 16.25 um (outer) and 17.5 um (centre). The
  centre cell's cuts lie symmetric about the strip's centre, so each whole
  bit stays centred; the outer cell's 31 tokens admit no symmetric pair of
  gnd cuts, and bit 4 lies 3.20 um left of the centre (bit 5 1.19 um right).
- The DACs' gnd and output risers are 4 um wide in both cells, on two
  metals each (gnd's on three over most of its width), joined by a block of
  vias in the middle of every band. The kit's process specification
  (Maximum Current Densities) allows 2 mA/um in Metal2 to Metal5 for
  11 years at 105 C; the centre cell's 5.5 mA a half at full code in the
  low range runs at 0.7 mA/um in an output riser and its 11.1 mA at about
  1.0 mA/um in the gnd riser. The cells measure 137.9 um by 207.1 um
  (28,559 um2, within the 30,000 um2 goal) and 127.5 um by 307.8 um
  (39,232 um2, within 40,000 um2).
- The bias block's tie under the nmos row is 1.3 um tall, and its top edge
  lies 19.6 um below the tops of the 16.7 um fingers (all n+ active within
  19.75 um, grown as above).

The floor plan places the DACs at these widths, and ``cells/strand.spice``
and ``benches/strand_taps.spice`` carry the loads of its wires as placed
(tails of 594 to 662 um to DAC0 and DAC1).

CI time with the tie columns
----------------------------

A clean clone of ab585e6, the commit before the tie columns, and a clean
clone of 4046552 ran side by side with empty HOMEs on the 8-core AMD EPYC
machine, under ``taskset -c 2,3`` and ``taskset -c 0,1`` (the second
started 2.5 minutes after the first): 2973 s elapsed and 5458 s user
against 3097 s and 5634 s, and all six configurations ended ``SIGNOFF PASS``
in both. The benches' own clocks, summed over their runs, agreed within
5% (ab585e6 first):

==========  =====  ===============  ==============================
Bench       Runs   Sum (s)          Longest run (s)
==========  =====  ===============  ==============================
notch       24     1,844 / 1,832    214 / 190
tone        4      1,328 / 1,352    353 / 408
stability   4      825 / 838        303 / 281
drift       4      314 / 299        98 / 88
model       4      287 / 285        93 / 92
bias        8      83 / 90          13 / 13
==========  =====  ===============  ==============================

The 124 s come from the DACs' extraction, which a CI runs for each DAC
cell in the filter's sign-off, in each of its two faults, in the cell's own
configuration and in its fault: the filter's faults took 301 and 372 s,
and the centre DAC's pex 36 and 46 s. Timed alone on cores 0 and 1, one
extraction of the centre DAC (``signoff extract``) took 26 s at ab585e6,
39 to 45 s at 4046552 and 23 s with neither the cuts nor the risers on two
metals; the cuts with their dummies added about 9.5 s and the risers with
full via arrays about 6.5 s. With the via blocks of 1f21d2c and a CI running
on cores 0 and 1, it took 45 and 50 s on cores 4 and 5, where ab585e6 took
36 and 37 s. No cut elsewhere that keeps every check's coverage was found,
so CI grows by about 4% on this machine; ``signoff/pending`` keeps the item.

The same machine ran at different speeds through the day: CI 4046552 alone
on cores 0 and 1 took 3440 s elapsed and 6201 s user, more than the same
commit beside ab585e6 an hour later, and a clean clone of 00a20df (the code
of ab585e6) took 2277 s on 2026-12-21. A clean clone of 1f21d2c, with
the via blocks, ran alone on cores 0 and 1 with an empty HOME: 2517 s
elapsed, 4575 s user and 69 s system, ``SIGNOFF PASS`` for the six
configurations, ``make rules`` clean, and every row's figure as in CI
4046552.


``make codes``, ``make records`` and ``make receiver`` were not run again
on these layouts; their tables name b9b5110. The 36 codes that the notch
bench chose at the four corners in CI 4046552 equal those of the code
tables.
