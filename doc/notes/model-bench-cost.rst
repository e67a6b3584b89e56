Cost of the model bench
=======================

The model bench drives the fixture in about seventy transients a corner. Each
``alterparam`` with its ``reset`` parses the netlist and the PDK's model
libraries again, which costs about 2 CPU-seconds before the first time step,
and each nanosecond of a 2 ps transient costs another 0.63 s (three runs of
5 ns in one deck took 15.9 s and three of 1 ns took 8.3 s, hand runs of the
second-pass deck of the clean-clone run of commit 7b7df8a at tt). The bench
now spends its runs as follows.

.. list-table::
   :header-rows: 1

   * - Item
     - Before
     - Now
   * - first pass and its widening
     - read from 4 to 5 ns
     - read from 2 to 2.5 ns, and the first point once more at 11.5 GHz
   * - second pass
     - read from 4 to 5 ns
     - read from 3.5 to 4 ns
   * - retakes
     - four to six points a corner
     - none at any corner
   * - tap grid
     - read from 2 to 3 ns
     - read from 1 to 1.5 ns
   * - transistors
     - 1.5 ps, from 6 to 7 ns
     - unchanged

The model's documentation gives the first pass's frequency slope and the
windows. Every figure below comes from the extracted core. The reference is
the clean-clone run of commit 7b7df8a, whose benches are those of commit
d994fec. The new figures come from ``signoff sim signoff/stork.toml model
--corner C`` on commit ca47765, each corner alone on one core under
``taskset`` beside other work.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - model_wide, before / now
     - Share of a tenth
     - model_fine, before / now
     - Share of a tenth
     - Model carriers moved
     - table_shift_pct, before / now
   * - tt
     - 0.6673 / 0.6507 %
     - -0.50
     - 0.1902 / 0.1906 %
     - +0.00 (+0.02)
     - -4.2 to +3.3 MHz
     - 0.0936 / 0.0822 %
   * - slow_cold
     - 0.8583 / 0.8531 %
     - -0.37
     - 0.4241 / 0.4088 %
     - -0.27 (-0.36)
     - -4.7 to +1.2 MHz
     - 0.087 / 0.0755 %
   * - fast_hot
     - 0.5559 / 0.5620 %
     - +0.14
     - 0.2662 / 0.2604 %
     - -0.08 (-0.22)
     - -4.0 to +2.6 MHz
     - 0.098 / 0.0404 %
   * - slow_hot
     - 0.8649 / 0.8570 %
     - -0.58
     - 0.3636 / 0.3532 %
     - -0.16 (-0.29)
     - -2.4 to +0.1 MHz
     - 0.0957 / 0.0793 %
   * - fast_cold
     - 0.5963 / 0.5960 %
     - -0.01
     - 0.2180 / 0.2082 %
     - -0.13 (-0.45)
     - -4.1 to +3.0 MHz
     - 0.096 / 0.0461 %

The share is the move against a tenth of the margin to 1 %, and for
model_fine against a tenth of that to its floor at 0 in brackets. The
transistors' carriers read exactly as before at every point, and so do the
tank terms (``tank_*``), ``tail_ma``, the amplitude window and the parasitic
sums. The model's amplitudes read 0.38 to 0.73 % higher, because the shorter
window leaves the core pair's base bias a little less settled, and
``table_shift_pct`` is smaller because no point was taken again. Where the
slope moves the zero of a point's conductance out of its amplitudes (fine
range, VTUNE 0.6 V at fast_hot and 0.2 V in the planted fault at tt, in runs
of the bench before this fallback), that point's guess is solved at 12.1 GHz
alone, as before, and its second pass may be taken again.

With the fine coupling capacitor's planted typo
(``tests/faults/fine_cap_typo.patch`` applied to a clone of commit ca47765,
the same command at tt) the row model_fine_typical reads 2.617 %, against
2.614 % in the clean-clone run, and fails. This was a hand replay of the
fault, not the sign-off's faults check.

Against a settled fixture the new window is no worse than the old one. Fresh
runs of the final tables of five points, extended to 9 ns, moved the carrier
as follows when read from 3.5 to 4 ns, or from 8 to 9 ns, instead of from 4
to 5 ns (VTUNE 1.0 V):

.. list-table::
   :header-rows: 1

   * - Corner, range
     - From 3.5 ns
     - From 8 ns
   * - slow_cold, wide
     - -0.04 MHz
     - +0.07 MHz
   * - slow_hot, wide
     - -0.54 MHz
     - +0.78 MHz
   * - tt, wide
     - -2.36 MHz
     - +3.36 MHz
   * - tt, fine
     - +0.17 MHz
     - -0.24 MHz
   * - slow_cold, fine
     - -1.93 MHz
     - +2.93 MHz

Read from 2 to 2.5 ns, as the first pass now is, the same runs gave
amplitudes 13 to 19 mV high and carriers from 11.3 MHz low to 1.3 MHz high.
A tap node read from 1 to 1.5 ns lies within 0.006 fF and 0.0001 mS of its
value from 2 to 3 ns, and that from 5 ns within 0.004 fF (twelve nodes at tt
and slow_cold, run to 7 ns).

CPU time
--------

.. list-table:: CPU-seconds of the bench (user plus system, ``/usr/bin/time``)
   :header-rows: 1

   * - Run
     - d994fec
     - 1828e99
     - ca47765
   * - tt, two cores
     - 450.3
     - 446.1
     - -
   * - slow_cold, one core
     - 520.3
     - 436.5
     - 384.6
   * - tt, one core
     - -
     - -
     - 357.1
   * - fast_hot, one core
     - -
     - -
     - 353.5
   * - slow_hot, one core
     - -
     - -
     - 363.7
   * - fast_cold, one core
     - -
     - -
     - 381.9

Commit 1828e99 holds the bench of commit ca47765 without the fallback of the
guess and the runs' half step past their window, and its figures at tt and
slow_cold are the same to every digit. The bench now drives 60 fixture runs
of 2.5 or 4 ns and 10 tap runs of 1.5 ns at tt, where it drove 70 of 5 ns and
10 of 3 ns, about 210 ns of transient against 380 ns. Each run's parsing
stays, and the transistors' two decks, about 120 CPU-seconds a corner when
run alone, are unchanged. The same bench at slow_cold took 436.5 and
384.6 CPU-seconds on the same core half an hour apart, so the bench's CPU
time on this machine moves by more than a tenth with the work beside it. At
slow_cold the new bench took 0.74 to 0.84 of the old one's time, and at tt,
on two cores, 0.99. The cut of 40 % that was aimed at was not reached.

Failures in the five-corner runs
--------------------------------

The first runs of the shorter windows failed twice, and both are mended in
the bench:

- At fast_cold a first-pass run ended at 2.5 ns on a last step of a few
  attoseconds, and ngspice stopped with ``timestep too small``. Every driven
  run now ends half a step past its window, which the window never reads.
- At fast_hot, and with the fine coupling capacitor's planted typo, the
  frequency slope moved a point's conductance zero outside its first-pass
  amplitudes, so the guess could not be solved. Such a point is now guessed
  at the first pass's own frequency, without the slope, and the second pass
  and its retakes place it as before.

Tried and kept out
------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Why it was not kept
   * - the further amplitudes of a point by changing the drive's sine in
       place (``alter``), one reset a point
     - 358 to 363 against 450 CPU-seconds at tt, but the transient after the
       change starts its operating point from the last time point. At
       slow_hot that operating point failed (``timestep too small``) in the
       first pass, and at tt it differed within tolerance from a fresh one
       (3.50051 against 3.49985 mA in the EN loop), which read the core pair
       0.007 mS (0.2 %) lower.
   * - VTUNE changed in place between the points of one range as well
     - ngspice aborted with ``corrupted double-linked list`` in both hand
       runs of the second-pass deck at tt, once after 20 of its 30 runs and
       once at its end
   * - every amplitude of a point in one transient, each step of the sine on
       a whole period, the varactor nodes held again for 0.3 ns at each step
     - 285 against 450 CPU-seconds at tt, but after a step the wide pair read
       0.2 to 0.7 fF away from a fresh run, which moved the model's carrier
       at tt, wide range, VTUNE 0.6 V by -13.4 MHz. Without the second hold
       the fine range read 11.8 MHz high at tt and 12.2 MHz at slow_cold
       (VTUNE 1.0 V).
   * - transistors' wide window from 5 ns
     - at slow_hot, wide range, VTUNE 1.0 V the thirteenth rising crossing of
       the window from 6 ns lies 0.56 ps before its end, and twelve periods
       read 3.7 MHz below eleven. From 5 ns that carrier read 3.0 MHz
       higher, which moves model_wide there by -0.012 %, 0.92 of a tenth of
       its margin. Every transistor deck was kept as it was.
   * - the first pass's frequency slope from the ``.ac`` run
     - the small-signal core pair rises by 0.15 fF a gigahertz, where the
       driven one falls by 5.0 to 6.4 fF
