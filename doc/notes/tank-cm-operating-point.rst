Operating point of the tank_cm bench
====================================

The tank_cm bench ran with ``.options gmin=1e-10 noopiter``, which skips
Newton's first attempt and goes straight to gmin stepping. Its log showed a
singular matrix at ``xdecap_probe.x7.plate`` and ``xdecap_probe.x3.plate``. At
slow_cold and fast_cold both kinds of gmin stepping and source stepping then
failed, and the operating point came from ngspice's transient fallback (tank_cm
bench of commit 7a57897, every corner).

Cause
-----
The probed copy of the centre-tap decoupling is driven by a current source
alone, so its plates reach VSS through capacitors only and float at DC. Without
the options, and with the probe given a DC path, Newton converges from the
default start at tt, slow_cold and fast_cold. At fast_hot and slow_hot it still
reaches NaN and falls back to dynamic gmin stepping. The first NaN appears in
the HBTs' self-heating ("The temperature limiting function received NaN"), but
it is not the prescaler's doing: with the tap and both divider stages taken
out, fast_hot still fails, and with self-heating switched off in every HBT,
slow_hot still fails (hand runs of the bench's run.sp, diagnostic copies only).
Newton's start decides it. A nodeset of every node at the converged solution
converges at both hot corners. The temperature rises of the six HBTs alone
converge at fast_hot but not at slow_hot, and the tank, EN, CN, VBUF and the
buffer's collector alone at neither.

Fix
---
The probe gets 1 Gohm to VSS, which moves its 0.2 ohm by 2e-10 of itself, and
the bench sets nodes for Newton's start: EN 0.35 V, CN 0.93 V, VBUF 0.97 V, and
a temperature rise of 5 K in Q1 and Q2, 21 K in Q3, 7 K in the buffer bias
transistor and 6 K in each tap transistor. That is about the operating point
at fast_hot. The options are gone. Every corner now converges in Newton's first
attempt, with no singular matrix, gmin stepping, source stepping or transient
fallback in the log (tank_cm bench of commit f0c710c, every corner). The same
start still converged at every corner with the three voltages moved by 50 mV
either way and the temperature rises scaled by 0.75 to 1.5, except once at
slow_cold (0.75 times the rises, voltages 50 mV high). The dividers need no
start of their own.

The figures at tt and the hot corners are unchanged to within 2e-6 of
themselves. The transient fallback at the cold corners was no DC solution. At
slow_cold it had left the floating metal of the extracted core charged by up
to 0.2 V, which its 1e15 ohm holds at VSS at DC, and BUFC 0.8 mV low. The cold
corners' cm_band_ohm therefore moves by up to 0.03 % and cn_24g_ohm by up to
0.07 %. cm_resonance_ghz and decap_band_ohm do not move at any corner.

=========  ======================  ======================  ======================  ===============
Corner     cm_band_ohm             cm_24g_ohm              cn_24g_ohm              decap_band_ohm
           (7a57897, f0c710c)      (7a57897, f0c710c)      (7a57897, f0c710c)      (both)
=========  ======================  ======================  ======================  ===============
tt         44.34542, 44.34543      54.67024, 54.67024      34.07571, 34.07573      0.1720335
slow_cold  42.74354, 42.75087      51.76492, 51.76763      35.00122, 35.01147      0.1407274
fast_hot   46.63789, 46.63791      58.43816, 58.43817      31.72204, 31.72209      0.2101727
slow_hot   44.88256, 44.88252      53.26687, 53.26683      35.99119, 35.99116      0.1409435
fast_cold  44.77889, 44.79250      57.30449, 57.30746      31.69039, 31.71186      0.2090641
=========  ======================  ======================  ======================  ===============

cm_resonance_ghz reads 22.45, 22.35, 22.55, 22.60 and 22.45 GHz at the five
corners in both runs. The worst cm_band_ohm, the figure of the stretch row
review_cm_impedance, is now 42.751 ohm at slow_cold.

The start is now ``benches/vco_start.spice``, which the output and tuning
benches share: EN 0.40 V, CN 0.85 V, VBUF 0.90 V, and rises of 4.5 K in Q1
and Q2, 8 K in each of the buffer's two cells (by the names that the
extraction gives them, X601 and X602, which ``tests/test_vco_start.py`` holds
to the simulated core), 8 K in the buffer bias transistor and 4.5 K in each
tap transistor, between the operating points of the five corners. Every
corner converges in Newton's first attempt, with no singular matrix, gmin
stepping, source stepping or transient fallback in the log, and the worst
cm_band_ohm is 38.095 ohm at slow_cold (``signoff sim signoff/stork.toml tank_cm --corner CORNER --samples 0`` on the
layout of the note on spaces beside wide lines, each corner).
