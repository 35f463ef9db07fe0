Design notes
============

Each entry is a failure met while the first transistor-level cut of Strand
was built, with its cause and the fix. Figures name the run that made them.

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

The output of each weight DAC must stay within 1% from 1 V down to 0.35 V at
-40 C. With plain mirror legs this needs 12 um channels, so the outer DAC
holds about 0.12 mm2 of gate and the centre DAC about 0.18 mm2. Standalone
runs of the DAC at the four corners gave 0.9908 against 0.990 at -40 C. The large gates also put about 2.8 pF
on the tail node and slow a code change to about 10 us, which the static
codes allow. A shared cascode on the summed drains would shrink the legs and
make the replica ratio near exact. It is not built in this cut.

Base-current sag of the bias levels
-----------------------------------

The quad and follower base currents flow through the replica string, about
430 ohm at vsh. A standalone run of the bias block with stand-in loads showed
66 mV of sag at ss_3v0_125 (84 uA of quad base current) against 14 mV at tt.
vsh and vsl cannot be buffered by a follower, because they sit within 0.2 V
of vcc at the lowest codes. The sag is open and is seen in the bias bench's
collector-base figures.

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

The core is 380 um by 80 um. The three taps sit in a row along the lines, and
the centre tap has the same floor plan with its Nx 6 devices, so it is 133 um
wide against 118 um for an outer tap. The P half of each tap lies above the
line axis and the N half is its mirror image. From the axis outward a half
holds the tail bus with the rsil resistors, the pair, the quad base stoppers,
the quad, the drain bar and the follower with its stopper and sink. The pair
is a common-centroid cross (q1a upper right, q1b lower left). Each quad row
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
tail0, tail1, vsh, vsl, qa1        TopMetal2 tracks along the axis, left edge
tail2, vsh, vsl, qb1               TopMetal2 tracks along the axis, right edge
vcx, vef, gnd                      TopMetal2 buses along both halves, both edges
=================================  ================================================

The tails and the drain nodes run on wide metal: the tail bus on Metal2 and
Metal3 (2.4 um each) with two drops a tap, the drain bars on Metal5 and
TopMetal1 (3.8 um and 3.3 um), and the crossing collectors on 2.5 um of Metal3
and Metal4. The substrate is tapped only by ``gnd``.

The extraction (``signoff extract signoff/strand_core.toml strand_core``)
gives these wiring capacitances, P side then N side:

======  =============  =============  =============  =============
Tap     gp/gn (fF)     dp/dn (fF)     efp/efn (fF)   c1/c2 (fF)
======  =============  =============  =============  =============
0       17.8/17.7      44.7/44.1      26.3/27.2      54.6/54.0
1       19.2/18.9      54.7/54.9      28.2/29.8      69.0/68.9
2       17.5/18.0      44.1/44.7      26.4/27.4      54.6/54.0
======  =============  =============  =============  =============

Note that a drain node carries about 45 fF of wiring (56 fF at the centre
tap) against the 8 fF that the schematic estimated, and a gate node about
18 fF against none. The line caps in ``cells/strand_core.spice`` are still
sized for the estimate, so they must shrink by about that much to keep 0.5 pF
a node.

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
bar. The figures below are from ``/tmp/mu_check.py`` on the extracted core
at tt, all codes 63.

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

``signoff/strand_core.toml`` has no ``[[spec]]`` row yet, and signoff reports
that as an error of the spec check, not as nothing to judge. The row
``strand_core:spec`` in ``signoff/pending`` keeps the run open until the tap 2
gain row and its bench land.
