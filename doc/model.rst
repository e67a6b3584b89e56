Frequency model
===============

The model predicts the STORK carrier against VTUNE in both ranges from block
simulations at the corner in hand. It never reads the oscillating VCO. The
code is in ``model/``, and the ``model`` bench of ``signoff/stork.toml`` runs
it at every corner and compares it with the extracted transistors.

Equations
---------

The carrier is twice the core frequency *f* at which the admittance across TP
and TN sums to zero, at the differential amplitude *A* where the conductances
cancel:

.. math::

   Y_\mathrm{tank}(f) + \sum_b Y_b(A, f) = 0

Every admittance uses one convention. With a differential voltage *V* across TP
and TN, a block's admittance is half the difference of the currents into its TP
and TN pins, divided by *V*, both taken at the fundamental.

The tank is the lumped inductor of ``spice/inductors.spice`` with the line, feed
and line load of ``spice/stork.spice``. In the differential mode the centre tap
is a virtual ground, so one half of the tank is

.. math::

   Z_\mathrm{half} = j\omega L_\mathrm{line}(1 - k_\mathrm{line}) + R_\mathrm{line}
     + \left[j\omega C_\mathrm{line}
     + \frac{1}{j\omega (L_\mathrm{feed} + L_\mathrm{diff}/2) + R_\mathrm{feed} + R_\mathrm{arm}}\right]^{-1},
   \qquad L_\mathrm{diff} = 2 L_\mathrm{half} (1 + k),
   \qquad Y_\mathrm{tank} = \frac{1}{2 Z_\mathrm{half}}

with the elements of the ``tank_inductor`` subcircuit as the simulator sees
them: the half inductance of ``lp`` and ``ln``, the coupling ``k`` of ``kpn``
and the arm resistance of ``rp`` and ``rn``. The reader checks that each half
runs from its pin to the centre tap, that the halves are equal and that
``kpn`` couples ``lp`` and ``ln``, so no equation of the inductor is copied
into the model. ``lline_p``, ``rline_p``, ``kline``, ``lfeed_p``, ``rfeed_p``
and ``cw_tank_p`` come from ``stork``. The reader follows the chain from TP through
the line, its resistor, the feed and the feed resistor to the tank inductor,
with the line load where the line resistor ends, checks the same chain from
TN, and fails on a missing element, a broken chain or two unequal halves. The
values are expressions of the global parameters ``tank_k`` and ``line_loss``,
which the model takes from the two files and then from the ``.param`` lines
of the corner's header, where signoff puts the values that a row sets. The
model's decks repeat those header lines after the circuit, because the last
definition wins. The centre-tap line and its resistor, the decoupling and the
supply feed carry no differential current and stay out of this term.

The noise bench takes the tank from the same reader (``measure.py noise
--tank``): the whole differential inductance of 287.25 pH and the inductor's
rated Q of 15 at 12.06 GHz. That Q leaves out the line and feed loss, so the
Leeson estimate is slightly optimistic.

The blocks are the leaf cells of stork_core as schematics: core_pair,
buffer_stage, both varactor pairs and range_switch. They are placed in a
fixture that replaces stork_core inside the whole VCO of ``benches/ports.spice``,
so the tank, its centre tap, the decoupling, the supply feed, the tail mirror
on EN, the buffer bias and the output network are all attached. One floating
sine source drives TP against TN at the amplitude and frequency of the point,
and the common mode of TP and TN is left to the circuit. Every block that
touches TP or TN sits behind its own pair of zero-volt probes, and each
probe pair gives one term: core pair, wide pair, fine pair. The divider tap
lies outside stork_core, on the stork level, so the fixture rewrites that
level to reach the tap through its own probe pair (``tap``), with the tap
loaded by the first stage and that by the second, as ``prescaler_front``
places them in every bench but the divided-output ones. At tt the tap adds
2.15 fF and 0.014 mS across TP and TN (wide range, VTUNE 0.2 V, model bench
at tt on commit db58f62). Its stages switch in every run, so the front costs
as much as all the core's blocks together, while its term settles within
1 ns. The tap is therefore driven in decks of its own, by the same floating
sine, on the stork level with stork_core reduced to the drive, and the core's
blocks run on the stork level without the tap. Each run starts from its own
operating point and is read over the whole periods of half a nanosecond, from
3.5 ns for the core's blocks in either range and from 1 ns for the tap (see
Windows for the first pass). Driven
at tt, fine range, VTUNE 0.4 V, 0.643 V and 11.97 GHz (hand runs), the tap
read 2.1520 fF and 0.01470 mS in the whole fixture and 2.1708 fF and
0.01378 mS alone. The difference, about 3e-5 of the tank's capacitance, comes
from the core's common mode on TP and TN, which the tap's own deck lacks.

The tap sees the drive alone, whatever VTUNE and RANGE are: at one amplitude
and frequency its ten points of a pass read the same admittance to every digit
(model bench at tt, commit 7a57897). Its term is therefore taken once a corner
on a grid of drive amplitudes in 0.2 V steps and of frequencies at 11 and
13 GHz, and each point's capacitance and conductance are interpolated
bilinearly from the four nodes around it. A pass measures only the nodes that
its points need and that no earlier pass has measured, usually eight in the
first pass and two in the second, where the tap took 59 runs a corner before.
Against the point-by-point runs of commit 7a57897 the grid read the tap
0.001 to 0.002 fF high at tt, which moved no carrier by more than 0.1 MHz.

The parasitic capacitance comes from the extracted stork_core in
``$SIGNOFF_NETLIST``. Each capacitor's nets are resolved to schematic nets by
their names (``xfine_xpair_gp`` is ``xfine.xpair.gp``), and the capacitor is
placed in the fixture on those nets. A capacitor from TP or TN joins the
probed side of the block that holds its other net, or the probe pair of its
own (the parasitic term) where that net is a port of stork_core or the other
tank pin. A capacitor on a net that no schematic net matches (floating metal)
is left out.

The capacitors between TP or TN and a port were once added to the sum as a
fixed capacitance, a quarter of each and the whole of the one from TP to TN.
That is their differential part, but it leaves the common mode of the fixture
without their 20 fF on each side. At typical, wide range, VTUNE 1.0 V, with
0.812 V at 12.64 GHz across TP and TN, placing them in the fixture made the
core pair's conductance 0.12 mS less negative, and the summed conductance of
the fixture went from -2.813 to -2.699 mS against -2.679 mS for the drawn core
driven the same way (hand runs of the model's fixture and of the extracted core
of commit faeef0b). The model's amplitude then came within 2.5 % of the
transistors' at every corner (hand runs at commit f8b2d3d). With the fixed
capacitance it had read 4 to 7 % high at slow_cold (the same bench on the
core as drawn at commit dea9872).

Solving
-------

Each point of (range, VTUNE) takes two passes. The first drives the fixture at
12.1 GHz and at the two ends of an amplitude window, and solves with each
block's capacitance and conductance interpolated linearly in amplitude. The
second drives it at the frequency that the first found and at its amplitude
and 0.1 V either side, and solves again. The amplitude is where the summed
conductance crosses zero, and the frequency is where the summed susceptance
does, found by bisection with a fixed count of steps.

The blocks' admittance depends on the frequency, mostly through the core
pair. Between the first and the second pass of the clean-clone run of commit
7b7df8a at tt its capacitance fell by 5.0 to 6.4 fF a gigahertz at every
point, while its small-signal capacitance rises by 0.15 fF a gigahertz (an
``.ac`` run at the wide range, VTUNE 0.6 V). From tables at 12.1 GHz alone
the first pass placed the second up to 0.4 % away from its solution, so most
points were taken again. The first pass therefore also drives its first point
at 11.5 GHz, and it spreads every point's tables over 2 GHz either side of
12.1 GHz along the first point's change of capacitance and conductance with
frequency. Solved again from that run's own first passes, with the second
pass of the wide range at VTUNE 0.2 V as the second frequency, this placed
every point within 0.013 % of its final solution at tt. The second pass
reads each block at one frequency, as before.

The frequency search also follows from the circuit. The blocks' capacitance is
summed at its least and at its largest over each point's tables, and the
search runs from the resonance of the tank's whole inductance with the largest
sum, divided by 1.25, to that with the least sum, times 1.25. The margin takes
in the line load and the frequency dependence of the blocks. A point whose
susceptance has no zero in that window fails with the window in the message,
and so does a point whose blocks add up to no positive capacitance.

The blocks are measured at the frequency of their tables, and the solution
lies a little away from it. Where the second pass's solution lies more than
0.1 % from the frequency of its tables, the point is driven again at the new
frequency and amplitude, up to twice, and a point that still moves fails the
bench. ``table_shift_pct`` prints the largest remaining share. At typical only
the wide range at VTUNE 1.0 V moved that far, by 0.255 % (run of commit
1e23b8e), and its retaken tables moved the point's error from 0.674 % to
0.694 %, with 0.046 % left as the largest share (``signoff sim
signoff/stork.toml model --corner tt``, commit 6d74f4d).

The window comes from the circuit at the corner. An operating point of the
fixture gives the tail current *I* (the current of the EN loop, which carries
the mirror's reference beside it), and the tank gives its conductance *G* at
12.1 GHz. A pair that steers the whole tail current drives a fundamental of
:math:`2I/\pi`, and current pulses drawn from the tail node's capacitance
reach *I* at most, so the window is :math:`2I/(\pi G)` to :math:`I/G`. The
blocks add loss of their own, so the amplitude can lie below the window. Where
a point's conductance has no zero inside its amplitudes, in either pass, the
fixture is driven once more at an amplitude 1.4 times further out on the side
where the zero lies, up to three times. A point that still has no zero fails
the bench with the window that was tried.

The AC estimate of the core pair's capacitance at its operating point (an
``.ac`` run of the same fixture) is printed beside the describing-function
value at the wide range, VTUNE 0.6 V, as ``core_ac_ff`` and ``core_df_ff``.

Why every block is in one fixture
---------------------------------

The tank's common-mode resonance lies near the carrier (see the note on
common-mode coupling), so the second harmonic at TP and TN, and with it the
core pair's fundamental admittance, depends on everything that loads the
common mode, the varactor pairs included. Driven without the varactor pairs
the core pair reads 373.5 fF at typical, wide range, VTUNE 0.6 V, and 381.6 fF
with them (hand runs of the two fixtures, written down at commit 6fe5b68). A
model that added separately measured blocks read up to 1.3 % high (see the
note on the model's superposition).

Figures of the bench
--------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30

   * - Figure
     - Meaning
   * - ``wide_error_pct``, ``fine_error_pct``
     - largest error of the model against the transistors over the five
       VTUNE points of a range, the figures of the rows model_wide and
       model_fine
   * - ``R_model_ghz_V``, ``R_transistor_ghz_V``
     - carrier of the model and of the extracted transistors, range R (wide,
       fine), VTUNE label V (0p20 to 1p00)
   * - ``R_V_error_pct``, ``R_V_amplitude_v``
     - error at the point, and the differential amplitude that the model found
   * - ``R_V_core_ff``, ``R_V_wide_ff``, ``R_V_fine_ff``, ``R_V_parasitic_ff``
     - each block's differential capacitance at the solution (``_g_ms`` its
       conductance); the parasitic term holds the extracted capacitors from TP
       and TN to the ports and to nets of blocks that have no probe of their
       own
   * - ``R_V_tank_g_ms``
     - the tank's conductance at the solution
   * - ``tank_ldiff_ph``, ``tank_inductance_ph``, ``tank_q``, ``tank_line_ff``,
       ``tank_line_mohm``, ``tank_feed_mohm``
     - the tank as read, its whole differential inductance with line and feed,
       and the resistance of one line and one feed with ``line_loss`` applied
   * - ``tail_ma``, ``window_low_v``, ``window_high_v``
     - the current of the EN loop at the operating point, and the amplitude
       window of the first pass that it gives
   * - ``table_shift_pct``
     - the largest share by which a kept solution lies from the frequency of
       its tables, at most 0.1 %
   * - ``parasitic_ports_ff``, ``parasitic_fixture_ff``, ``parasitic_left_out_ff``
     - the extracted capacitance between TP or TN and a port (its
       differential part), the rest placed in the fixture, and that left out
   * - ``core_ac_ff``, ``core_df_ff``
     - the core pair's capacitance by ``.ac`` at its operating point and by
       the describing function

The transistors run the tuning bench's transient (a 28 mV kick, the core
frequency from the zero crossings of the nanosecond from 6 ns in both ranges)
on the extracted core at the same ten points. Both decks use ngspice's KLU
solver.

Windows
-------

Driven from its operating point, the fixture's varactor gates settle behind
their coupling capacitors, and in the fine range the parked wide pair's
control node settles through the VPARK path as well. In hand runs of the
fixture deck of commit 69d463b, extended to 21 ns, on the schematic core at
typical with 0.92 V at 12.0 GHz, the parked wide pair read 130.2 fF in a
window from 3 ns, 132.5 fF from 6 ns and 134.1 fF from 20 ns (fine range,
VTUNE 0.6 V). In the wide range the wide pair read 159.1, 160.3 and 161.2 fF,
and the core pair's conductance went from -3.15 to -3.11 and -3.10 mS.

Until 1 ns the fixture therefore holds each varactor pair's control node
through 10 ohm on a 1 uF reference that the operating point charges to the
node's bias, and each gate through 300 ohm on VDD. These are the nodes' means
in steady state, because no direct current flows into them, and 300 ohm
against a gate's coupling capacitor leaves the drive's swing on the gate
within a few percent. The note on the fixture hold gives the runs. The window
then waits only for the core pair's base bias. It opens at 3.5 ns in both
ranges and holds the whole periods of half a nanosecond. From 3 ns the base
bias still left the core pair's conductance, and with it the amplitude, about
1.2 % high, which moved the fine carriers by up to 10 MHz at tt (note on the
windows of the settled biases). The first pass only places the second, so it
is read from 2 to 2.5 ns, where the amplitude reads 13 to 19 mV high and the
carrier up to 11 MHz low (the final tables of five points read again from
2 ns, note on the cost of the model bench).

The transistors' windows open at 6 ns in both ranges. Since the varactor
biases settle within about 1 ns (note on the varactor bias settling), a
longer fine window moves no fine carrier by more than 0.9 MHz at any corner,
where the fine window had to wait until 20 ns before.

Step
----

Both sides are read as at a fixed step of 1 ps. The transistors run at
1.5 ps and the driven decks (the fixture and the tap) at 2 ps. At a fixed step *h* the trapezoidal rule turns
the derivative of a line at *f* into

.. math::

   j 2 \pi f \, \frac{\tan(\pi f h)}{\pi f h},

so a capacitor driven at 12 GHz reads 0.047 % high at 1 ps and 0.19 % high at
2 ps, and the transistors' carrier reads low by the same kind of error. The
fixture's susceptance is therefore read as at the transistors' step: the
imaginary part of each admittance measured at 2 ps is multiplied by
tan(pi f 1 ps)/(pi f 1 ps) over tan(pi f 2 ps)/(pi f 2 ps)
(``describing.step_factor``). This is exact for a charge that follows the
drive; the conductance is left as measured. At five corners on the extracted
core (commit 69600e0, model bench at 1 ps against the same with the driven
decks at 2 ps) the model's carriers moved by up to +7.7 MHz and its
amplitudes by -0.6 to -0.9 %, and the worst errors moved from 0.6132 to
0.6434 % (tt), 0.8306 to 0.8453 % (slow_cold), 0.5207 to 0.5132 % (fast_hot),
0.8143 to 0.8305 % (slow_hot) and 0.5437 to 0.5392 % (fast_cold) in the wide
range, and by at most 0.010 % in the fine range. The largest, +0.016 % at
slow_hot, is 0.87 of a tenth of that row's margin there (0.186 %). The
transistors' carriers did not move. A driven deck at 2 ps took 0.58 of the
CPU time of 1 ps (second pass at slow_cold, two decks side by side).

The transistors' carrier is read as at 1 ps in the same way: the core
frequency *f* read at 1.5 ps is taken to tan(pi f h)/(pi h) with h = 1.5 ps
and back through atan at 1 ps. The decks of the clean-clone run of commit
edec097 run again at 1.5 ps moved the worst errors by at most 0.012 % and the
carriers by -3.0 to +3.7 MHz at five corners (note on the step of the model's
transistor runs), at about 0.67 of the CPU time.

Accuracy
--------

The model bench of ``bash .ci/run`` on a clean clone of commit 0dfea92 gave
these worst errors over the five VTUNE points, with the sign of the model's
reading. The column before gives the same bench on commit 1e23b8e, before the
tables were retaken (``signoff sim signoff/stork.toml model --corner C``, one
corner at a time on the same machine).

.. list-table::
   :header-rows: 1

   * - Corner
     - model_wide before
     - model_wide
     - model_fine before
     - model_fine
   * - tt
     - +0.674 % at 1.0 V
     - +0.694 % at 1.0 V
     - +0.196 % at 1.0 V
     - +0.196 % at 1.0 V
   * - slow_cold
     - +0.858 % at 1.0 V
     - +0.858 % at 1.0 V
     - +0.437 % at 1.0 V
     - +0.437 % at 1.0 V
   * - fast_hot
     - -0.507 % at 0.2 V
     - -0.507 % at 0.2 V
     - -0.244 % at 0.2 V
     - -0.244 % at 0.2 V
   * - slow_hot
     - +0.856 % at 1.0 V
     - +0.856 % at 1.0 V
     - +0.372 % at 1.0 V
     - +0.372 % at 1.0 V
   * - fast_cold
     - -0.531 % at 0.2 V
     - -0.531 % at 0.2 V
     - -0.199 % at 0.2 V
     - -0.199 % at 0.2 V

The tables were retaken for the wide range at VTUNE 1.0 V at tt, fast_hot and
fast_cold and at 0.8 V at fast_cold, which raised the high reading there by
0.002 to 0.023 %. Every other point is unchanged to four digits. The largest
share left between a solution and its tables is 0.046 to 0.094 %
(``table_shift_pct``).

With the prescaler's tap and first two stages on the tank, in the fixture
as the term ``tap`` and on the transistors, the clean-clone run of commit
dbc87fd gave +0.696 and +0.194 % at tt, +0.857 and +0.437 % at slow_cold,
-0.508 and -0.248 % at fast_hot, +0.857 and +0.367 % at slow_hot and -0.532
and -0.202 % at fast_cold (wide and fine, at the same VTUNE points as
above), with ``table_shift_pct`` at most 0.094 %. The tap moves both the
model and the transistors by about the same share, so the errors moved by at
most 0.002 % in the wide range and 0.005 % in the fine range.

With the fixture's hold and the tap in decks of its own (note on the fixture
hold), ``signoff sim signoff/stork.toml model`` on the same extracted core gave
+0.656 and +0.206 % at tt, +0.838 and +0.408 % at slow_cold, -0.520 and
-0.239 % at fast_hot, +0.838 and +0.345 % at slow_hot and -0.544 and -0.196 %
at fast_cold, at the same VTUNE points.

In the wide range the model reads 0.33 to 0.53 % low at VTUNE 0.2 V and high
at 1.0 V at every corner, which is the drawn wide pair (see below). Each
corner's run took 6 to 7.5 minutes with the fixture runs of a pass in one
deck (commit faeef0b). The bench runs one ngspice at a time, its transistor
points (one deck a range) and then each pass in one deck, because signoff
already keeps every core busy with its own jobs. The first pass widened its
window once for two to nine of the ten points, those of lowest amplitude, and
never twice. With ``--at line_loss=2`` at slow_hot (hand run at commit
f7a3f46) the transistors settle at 0.48 to 0.59 V, the window opens at 0.63 V
and is widened once, and the model reads 0.883 % (wide, 1.0 V) and 0.372 %
(fine, 1.0 V).

What the model leaves out
-------------------------

- The drawn varactor devices. The schematic varactor pair is one device of 93
  fingers, and the drawn pair is 93 devices of one finger, which the merged
  extraction holds as one instance with m = 93. The kit's model gives the two
  forms different capacitance, whatever their junction areas. This is the
  largest term left out, and the next section gives its size.
- Harmonics of the drive. The fixture is driven by a pure sine, while the
  VCO's tank voltage carries 2 to 6 mV of third harmonic at 0.70 to 0.81 V of
  fundamental (typical, wide range, hand run at commit f7a3f46).
- Floating metal. 35.1 fF of extracted capacitance sits on nets that no
  schematic net matches (``parasitic_left_out_ff`` at typical, run of commit
  1e23b8e), 0.26 fF of it on TP and TN (hand run at commit f7a3f46). A core
  instance whose leaf cell is missing fails the bench, so that its nets are
  never taken for floating metal.

The drawn wide pair
-------------------

In the wide range the model reads low at VTUNE 0.2 V and high at 1.0 V at
every corner. Both come from the drawn wide pair. In hand runs of commit
1e23b8e the whole drawn core (the merged extraction that the rows simulate)
was driven across TP and TN exactly as the fixture drives its schematic
blocks, with the same floating sine at the amplitude and frequency of the
model's second pass, and the wide pair's connections to TP and TN (its two
coupling capacitors and the extracted capacitors from TP and TN to its nets)
sat behind a probe pair of their own. Its capacitance, less that of the
fixture's wide term at the same drive, moves the model by about half its
share of the summed block capacitance, which the last column but one gives.
The model's signed error against the transistors comes from the model bench
of the same commit, one corner at a time.

.. list-table::
   :header-rows: 1

   * - Corner
     - VTUNE
     - Drawn less schematic
     - Model moved by it
     - Model error
   * - tt
     - 0.2 / 0.6 / 1.0 V
     - -5.70 / -3.12 / +5.66 fF
     - -0.43 / -0.25 / +0.52 %
     - -0.43 / -0.16 / +0.68 %
   * - slow_cold
     - 0.2 / 0.6 / 1.0 V
     - -5.32 / +0.93 / +7.32 fF
     - -0.38 / +0.07 / +0.64 %
     - -0.35 / +0.23 / +0.86 %
   * - fast_hot
     - 0.2 / 0.6 / 1.0 V
     - -5.94 / -4.90 / +3.02 fF
     - -0.48 / -0.41 / +0.29 %
     - -0.51 / -0.40 / +0.43 %
   * - slow_hot
     - 0.2 / 0.6 / 1.0 V
     - -4.96 / -0.32 / +7.45 fF
     - -0.36 / -0.03 / +0.65 %
     - -0.33 / +0.11 / +0.86 %
   * - fast_cold
     - 0.2 / 0.6 / 1.0 V
     - -6.21 / -5.15 / +3.43 fF
     - -0.50 / -0.43 / +0.33 %
     - -0.53 / -0.42 / +0.47 %

At VTUNE 0.2 V the drawn pair reads 5 to 6 fF less than the schematic and
accounts for the low reading within 0.03 % at every corner, so fast_hot's and
fast_cold's worst wide errors, both low readings at 0.2 V, are this term. At
1.0 V the drawn pair reads more and accounts for 0.29 to 0.65 % of the high
reading. The remaining 0.14 to 0.21 % at 1.0 V, and the fine range's
readings (0.02 to 0.44 %, high at the slow corners and low at the fast ones),
are not explained by these runs.

Tuning curves
-------------

``make model-curves`` runs the model alone at every corner in 10 mV steps of
VTUNE in both ranges and writes ``build/model/curves.csv`` (corner, range,
VTUNE, carrier, tuning gain). The first two points of a curve take the two
passes above. After them each pass drives the next ten points where the last
two answers point, at two amplitudes 0.06 V either side. The gain is the
central difference of the carrier. Where the fine pair is flat, near 0.2 V,
the curve carries about 1 MHz of noise, so the gain there reads up to
13 MHz/V either way. The curves took about 20 minutes on six cores while the
fixture was read from 3 ns, too long for CI (``make model-curves``, hand run
at commit b33ed2b). In the typical run of the
accuracy table one fixture run took about 10 s in the fine range and 3.3 s in
the wide range. With the fixture's hold and the tap's own decks the curves at tt, slow_cold and fast_hot took 2136 s
and 197 CPU-minutes on 8 cores (commit 7eafec5). The target now runs all five corners, which the datasheet's
plot needs, and has not been run so.
