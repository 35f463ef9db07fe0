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
