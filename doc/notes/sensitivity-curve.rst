First-stage sensitivity curve in every sign-off
===============================================

The divider_sensitivity bench bisected the least clock of the first stage at
11 frequencies from 8 to 16 GHz, seven halvings each, at every corner of the
sign-off. Its one row, first_stage_sensitivity, takes the worst of 10.5, 12 and
13.5 GHz, and the other eight frequencies only fed the datasheet's sensitivity
plot. One run took 176 CPU-seconds at tt and 174 at slow_cold (divider_sensitivity
bench of commit 7a57897, ``/usr/bin/time``, two runs side by side).

Cause
-----
The plot read its curve from the sign-off run, so CI paid for eight
frequencies that no row judges.

Fix
---
The bench runs the three band frequencies alone, and ``.param
sensitivity_curve=1`` (``--at sensitivity_curve=1``) adds the other eight
after them. The search is the same at every frequency, and the figures keep
their names. ``make sensitivity-curve`` runs the whole curve at the five
corners into ``build/sensitivity/runs``, and the datasheet's sensitivity plot
reads it there. The plot checks that the curve's sens_band_mv at each corner
equals the sign-off run's first_stage_sensitivity.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - slow_cold
   * - sens_band_mv, 11 frequencies (commit 7a57897)
     - 53.6921 mV
     - 79.0695 mV
   * - sens_band_mv, band alone (commit b43c04e)
     - 53.6921 mV
     - 79.0695 mV
   * - CPU time of one run, 11 frequencies (commit 7a57897)
     - 176 s
     - 174 s
   * - CPU time of one run, band alone (commit b43c04e)
     - 52 s
     - 55 s

The band figures sens_10p5ghz_mv, sens_12ghz_mv and sens_13p5ghz_mv and
stage_ma read the same to the last printed digit in both runs, and the curve
of ``make sensitivity-curve`` (commit b43c04e) gives the same 11 figures at tt
and slow_cold as the earlier sign-off bench. The target took 852 CPU-seconds
and 354 s on 8 cores with ``SENSITIVITY_JOBS=3``.
