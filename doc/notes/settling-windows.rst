Windows and steps of the settled biases
=======================================

With the varactor, VPARK and prescaler biases settling within about 1 ns
(notes on the varactor bias settling, on the parked control node at start-up
and on the prescaler's drifting delay), every transient bench opens its window
as soon as the oscillation's amplitude has settled, and the benches whose
figures allow it run at a 2 ps step.

.. list-table::
   :header-rows: 1

   * - Bench
     - Window before
     - Window now
     - Step before
     - Step now
   * - tuning
     - wide 6 to 7 ns, fine 20 to 21 ns
     - wide 4 to 5 ns, fine 5 to 6 ns
     - 1 ps
     - 1 ps
   * - output
     - wide 6 to 7 ns, fine 20 to 21 ns
     - 6 to 7 ns in both ranges
     - 1 ps
     - 1.5 ps
   * - vco
     - 6 to 7 ns
     - 6 to 7 ns
     - 1 ps
     - 2 ps
   * - divider
     - 18 to 25.5 ns
     - 8 to 15.5 ns
     - 1 ps
     - 1 ps
   * - startup
     - run to 36 ns, ratio from 28 ns
     - run to 21 ns, ratio from 13 ns
     - 1 ps
     - 3 ps
   * - model, transistors
     - wide 6 to 7 ns, fine 20 to 21 ns
     - 6 to 7 ns in both ranges
     - 1 ps
     - 1 ps
   * - model, fixture and tap
     - 6 to 7 ns
     - 4 to 5 ns
     - 1 ps
     - 2 ps, its susceptance read as at 1 ps (the model's documentation, section Step)

The table gives the benches as this note left them. The tuning bench later
moved to a corrected 2 ps, the startup bench to 4 ps, the vco bench to a
window from 3 ns and the model's transistors to a corrected 1.5 ps (notes on
the steps of the tuning and output benches, on the cost of the startup and
vco benches and on the step of the model's transistor runs).

Each window and step was chosen so that a longer window, or the 1 ps step,
moves every figure of the bench by at most a tenth of its margin at every
corner. The comparisons below come from runs on the extracted core of commit
30fe329. The reference runs saved the fine range from 6 to 21 ns at 1 ps, so
that both windows are cut from the same waveform. Each table gives the figure
that moved most against its margin.

Tuning and output
-----------------

The tuning bench first read both ranges from 6 ns (tables below). With the
prescaler front's lighter load (note on the prescaler front's load), its
deck was run at five corners from 2 to 10 ns at 1 ps on the extracted core of
commit a460cdf, and
each figure was read from windows of 1 ns against the window from 9 ns. The
wide range from 4 ns and the fine range from 5 ns move them as follows
(from 6 ns in both ranges in brackets):

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest move
     - Where
     - A tenth of its margin there
   * - wide_range_pct
     - -0.021 (-0.007)
     - tt, fast_cold
     - 0.092 (fast_hot, the lowest corner)
   * - fine_low_ghz, fine_high_ghz
     - +1.28 and +1.02 MHz (+0.44 and +0.32 MHz)
     - tt, where their rows stand
     - 3.0 MHz
   * - fine_range_mhz
     - -0.58 MHz (-0.28 MHz)
     - fast_cold
     - 5.9 MHz (fast_hot)
   * - gain_ratio
     - +0.0032 (+0.0016)
     - slow_cold
     - 0.0079

Single wide carriers move by up to 17 MHz from 4 ns (slow_cold), but no row
reads one. From 3 ns the fine edges at tt move by up to 7.7 MHz, past a tenth
of their margin.

Tuning bench at five corners, reference against the bench as it now runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest move, fine window from 6 ns against 20 ns
     - Where
     - A tenth of its margin there
   * - a fine carrier
     - 0.87 MHz
     - fast_hot
     - 5.9 MHz (the fine range's margin)
   * - fine_range_mhz
     - -0.33 MHz
     - fast_hot
     - 5.9 MHz
   * - gain_ratio
     - -0.0006
     - fast_cold
     - 0.0079

The wide carriers are read from 6 ns as before. In the hand runs of the note on
the varactor bias settling the biases now leave them within 8.4 MHz of their
settled value there at the slowest point (slow_cold, VTUNE 0.6 V), where they
read 33 MHz high before.

The output bench first ran at 2 ps (table below). There Q3's lowest VCE, a
stretch row, read +1.4 mV against its 8.9 mV margin at fast_cold, VTUNE 1.0 V,
more than a tenth, so the bench runs at 1.5 ps. Against the reference runs at
1 ps (commit 30fe329, fifteen points, windows from 6 ns), the bench at 1.5 ps
with the lighter prescaler front (commit 69600e0) reads Q3's lowest VCE within
+1.5 mV at fast_hot, VTUNE 0.2 V (margin 32 mV) and within 0.5 mV at
fast_cold, the output power within -0.043 dB, the peak VCE within -4.1 mV,
the varactor oxide within -1.4 mV and the fundamental within 1.35 dB.

Output bench at five corners, VTUNE 0.2, 0.6 and 1.0 V, and the eight mismatch
samples at tt, VTUNE 1.0 V, where the fine fundamental was worst:

.. list-table::
   :header-rows: 1

   * - Figure
     - Fine window from 6 ns against 20 ns (1 ps)
     - 2 ps against 1 ps (6 ns)
     - A tenth of its margin
   * - output power
     - +0.026 dB (slow_hot, fine, 1.0 V)
     - -0.17 dB (tt, wide, 1.0 V), -0.088 dB at slow_hot, wide, 0.2 V
     - 0.25 dB at slow_hot
   * - peak VCE
     - +1.4 mV
     - -13.9 mV (fast_hot, 1.0 V)
     - 28 mV at fast_hot
   * - varactor oxide
     - +1.4 mV
     - -3.8 mV (tt, 0.6 V)
     - 7.6 mV at fast_cold
   * - fine fundamental, worst sample
     - +0.06 dB (sample 5, -41.8 dBc)
     - +0.06 dB
     - 2.7 dB

Without mismatch the fine fundamental lies 65 to 72 dBc below the carrier and
reads up to 4.7 dB lower from 6 ns than from 20 ns (slow_hot, VTUNE 0.6 V),
within a tenth of its 52 dB margin. At 2 ps every carrier reads 30 to 38 MHz
low, as the trapezoidal rule's phase error predicts, so the model's
transistors keep 1 ps. The tuning bench later moved to 2 ps with its carriers
read as at 1 ps (note on the steps of the tuning and output benches).

vco, divider and startup
------------------------

At 2 ps the vco bench reads the carrier 0.11 to 0.15 dB lower at the five
corners (-4.73 against -4.60 dBm at slow_hot), against a margin of 5.3 dB.

The divider bench was run at five corners from its operating point to 25.5 ns
and read in windows of 7.5 ns from 6 to 18 ns. From 8 ns every figure lies
within a tenth of its margin of its value from 18 ns:

.. list-table::
   :header-rows: 1

   * - Figure
     - From 8 ns
     - From 18 ns
     - Move over margin
   * - wide ratio (slow_cold, 0.2 V)
     - 31.99926
     - 31.99982
     - 0.028
   * - DIV32 duty (slow_hot, 0.2 V)
     - 49.95 %
     - 50.23 %
     - 0.029
   * - largest spur at RFOUT (slow_hot, 1.0 V)
     - -109.4 dBc
     - -116.2 dBc
     - 0.079

From 7 ns the spur read at fast_cold, VTUNE 1.0 V, stays within 1 dB of its
value from 18 ns, but at tt, VTUNE 1.0 V, it read 7.5 dB above it (-102.9
against -110.4 dBc), so the window opens at 8 ns. Spurs near -100 dBc lie at
the measurement's own floor, which moves by a few dB from one window to the
next.

The startup bench was run at slow_cold on mismatch samples 1 and 2 at VTUNE
0.2 and 1.0 V, as before to 36 ns at 1 ps and as now to 21 ns at 2 ps. The
carrier power read 0.10 to 0.16 dB lower (-5.81 against -5.71 dBm, wide,
VTUNE 0.2 V, sample 1), against a margin of 7.3 dB. The ratio error of the
last 8 ns read at most 0.0032 % against at most 0.00014 % from 28 ns, with the
0.1 % row. The largest bias error at the last nanosecond was 0.34 mV against
0.24 mV. In both sets of runs the carrier settles within 2 MHz of its final
value 9.2 to 15.9 ns after power-on, and DIV32 holds the carrier over 32 within
0.1 % from 10.9 to 12.4 ns.

The step was then taken to 3 ps. Runs of the bench's deck at slow_cold,
sample 1 at VTUNE 0.2 V and sample 3 at VTUNE 1.0 V, on the extracted core of
commit 205fb1f, at 2 and 3 ps, read as follows:

.. list-table::
   :header-rows: 1

   * - Figure
     - 2 ps
     - 3 ps
     - A tenth of its margin
   * - wide power, sample 1 / 3
     - -5.805 / -3.648 dBm
     - -5.939 / -3.838 dBm
     - 0.72 dB
   * - fine power, sample 1 / 3
     - -2.831 / -2.337 dBm
     - -2.998 / -2.513 dBm
     - 0.72 dB
   * - ratio error, wide / fine, sample 1
     - 0.00029 / 0.0031 %
     - 0.00065 / 0.0027 %
     - 0.01 %
   * - carrier settling, fine, sample 1 / 3
     - 15.84 / 15.94 ns
     - 15.85 / 15.96 ns
     -
   * - DIV32 settling, wide, sample 1 / 3
     - 11.10 / 11.67 ns
     - 11.10 / 11.68 ns
     -

With the 2 ps step's own 0.10 to 0.16 dB the power reads at most 0.35 dB
below 1 ps, within a tenth of its 7.2 dB margin. Each run took 0.82 to 0.86
of the CPU time of 2 ps (four runs at once beside twelve others).

Model
-----

The fixture's window waits only for the core pair's base bias, because the
varactor nodes are held until 1 ns. On the extracted core of commit 1487206,
with the biases of commit 7a57897, the model read from 4 ns gave at most
5.2 MHz (0.022 %) another carrier than from 6 ns (tt, wide, VTUNE 0.6 V), and
its worst errors moved from 0.656 to 0.650 % and 0.206 to 0.223 % at tt and
from 0.838 to 0.834 % and 0.345 to 0.331 % at slow_hot (wide and fine). A
window from 3 ns moved the carrier by up to 10 MHz and the worst fine error
by 0.032 % at tt, because the base bias was still falling and the core pair's
conductance, and with it the amplitude, read 1.2 % high.

On the extracted core of commit 30fe329 the model read from the new windows
(fixture from 4 ns, transistors from 6 ns in both ranges) and from the old
ones (6 ns, and 20 ns for the fine transistors) at five corners gave the
worst errors below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wide, new / old windows
     - Fine, new / old windows
   * - tt
     - 0.6134 / 0.6263 %
     - 0.2044 / 0.2025 %
   * - slow_cold
     - 0.8310 / 0.8322 %
     - 0.4136 / 0.4292 %
   * - fast_hot
     - 0.5209 / 0.5206 %
     - 0.2196 / 0.2256 %
   * - slow_hot
     - 0.8143 / 0.8199 %
     - 0.3622 / 0.3761 %
   * - fast_cold
     - 0.5445 / 0.5456 %
     - 0.1794 / 0.1870 %

The largest move, 0.016 % (fine, slow_cold), is within a tenth of that row's
margin there, 0.057 %. The model's carriers moved by at most 6.7 MHz
(fast_cold, wide, VTUNE 1.0 V) and the transistors' by at most 0.8 MHz.

A second pass of two amplitudes in place of three, 0.1 V either side of the
first pass's answer, would have saved a third of the fixture's runs. Solved
again from the same runs without the middle amplitude, it moved the carrier by
up to 7.7 MHz (slow_hot, wide, VTUNE 1.0 V) and the amplitude by up to 1.5 %,
because the core pair's conductance is not linear over 0.2 V, so the pass
keeps three amplitudes.
