Extrapolated rows of the output bench
=====================================

``measure.py`` reads every peak of the output and output_load benches (peak
VCE, lowest VCE, peak VBC, varactor oxide) without the first row and the last
two rows of each wave file. ``linearize`` extrapolates those rows, because the
simulator keeps no time point before a start time and ends its last step on
the stop time (note on the coarser steps of the tuning and vco benches,
section Output bench). The phasors and means read whole core periods from the
first crossing and do not change. With the peaks read this way, the output
bench runs at 2 ps and reads both ranges from 5 to 6 ns.

Every figure here comes from the extracted core. The reference is the
clean-clone run of commit 7b7df8a at the sign-off's own corners, VTUNE points
and samples (51 runs), its wave files read again by the new ``measure.py``.
The bench as in commit 0b8c42d was run with ``signoff sim signoff/stork.toml
output``. Largest move of each binding figure against a tenth of its margin:

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Reference, without the extrapolated rows
     - Now
     - Share
   * - fundamental_wide
     - tt, sample 5, VTUNE 0.2 V
     - -66.02 dBc
     - -69.06 dBc
     - 0.60
   * - vce_peak_fast_cold
     - fast_cold, VTUNE 0.9 V
     - 1.3278 V
     - 1.3182 V
     - 0.56
   * - fundamental_fine
     - tt, sample 5, VTUNE 0.6 V
     - -65.83 dBc
     - -68.62 dBc
     - 0.55
   * - output_wide
     - slow_hot, VTUNE 0.2 V
     - -8.008 dBm
     - -8.091 dBm
     - 0.42
   * - vce_peak
     - fast_hot, VTUNE 0.9 V
     - 1.1668 V
     - 1.1587 V
     - 0.24
   * - output_fine
     - slow_hot, VTUNE 0.2 V
     - -5.143 dBm
     - -5.243 dBm
     - 0.21
   * - varactor_oxide
     - fast_cold, VTUNE 0.3 V
     - 1.4791 V
     - 1.4778 V
     - 0.07
   * - buffer_contact_current
     - fast_cold, VTUNE 0.9 V
     - 0.18071 mA
     - 0.18097 mA
     - 0.02

Against the reference as it was printed, the peak VCE at fast_cold moves by
2.20 and 2.19 of a tenth (1.3510 to 1.3182 V at VTUNE 0.9 V, 1.3470 to
1.3135 V at 1.0 V), since the printed figures were the extrapolated first
rows. Without mismatch the wide fundamental at slow_cold, VTUNE 0.6 V, moves
from -61.44 to -67.61 dBc, 1.33 of a tenth of its 46 dB distance to the row,
which judges only the eight samples.

The same deck at 1.5 ps (as in commit 2f0991e) moved every binding figure by at
most 0.66 of a tenth against the reference read the same way (the wide
fundamental of sample 5 at tt, VTUNE 0.2 V), and the output_load bench read
its two binding figures exactly as it does with every row.

Stretch rows at 2 ps from 5 ns, largest move against the reference as it was
printed:

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Reference
     - Now
   * - margin_output_wide
     - fast_hot, VTUNE 1.0 V
     - -0.636 dBm
     - -0.763 dBm
   * - margin_output_fine
     - fast_cold, VTUNE 0.6 V
     - 0.909 dBm
     - 0.781 dBm
   * - margin_vce_peak, margin_vce_peak_all
     - fast_cold, VTUNE 1.0 V
     - 1.3470 V
     - 1.3135 V
   * - review_buffer_saturation
     - fast_cold, VTUNE 0.2 V
     - 0.2505 V
     - 0.2560 V
   * - review_core_vce
     - fast_hot, VTUNE 0.2 V
     - 0.2408 V
     - 0.2479 V
   * - review_core_vbc
     - fast_hot, VTUNE 0.2 V
     - 0.5826 V
     - 0.5753 V
   * - review_cn_carrier
     - slow_cold, VTUNE 1.0 V
     - 32.23 mV
     - 31.81 mV
   * - review_cn_fundamental
     - tt, sample 5, VTUNE 0.2 V
     - -53.25 dBc
     - -55.87 dBc
   * - review_second_harmonic
     - fast_cold, VTUNE 1.0 V
     - -24.01 dBc
     - -24.39 dBc
   * - review_varactor_oxide
     - fast_cold, VTUNE 0.2 V
     - 1.4786 V
     - 1.4774 V

The output deck at tt, VTUNE 0.6 V, took 29.4 CPU-seconds before and 18.1
after, run side by side on this machine (a ratio of 0.62). The 51 runs took
986 CPU-seconds in one ``signoff sim`` call, and 1244 at 1.5 ps from 5 ns.
