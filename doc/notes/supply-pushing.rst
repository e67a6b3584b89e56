Carrier pushed by the supply
============================

The carrier falls as VDD rises, by about 3.1 GHz/V in the wide range and
1.6 GHz/V in the fine range at typical and VTUNE 0.6 V. Supply noise of
30 nV/rtHz at 1 MHz then adds -83.8 dBc/Hz (wide) and -89.5 dBc/Hz (fine)
to the phase noise, against the -92 dBc/Hz of the phase-noise row.

Bench
-----
The ``pushing`` bench (``benches/pushing.sp``) runs the tuning bench's
transient in each range at the corner's VDD minus and plus 60 mV, with the
tuning bench's start and windows (wide range 4 to 5 ns, fine range 5 to 6 ns,
1 ps step). VDD moves the supply source, the initial tank voltages and the
RANGE drive of the fine range, which stands for a pin tied to VDD. VDDD keeps
its corner value, so the figures are those of the VDD pin alone. The static
pushing is the carrier at the high supply less that at the low supply, over
the 0.12 V between them.

An AC run at the corner's operating point, in each RANGE state, gives the
transfer from the supply source to the gate-to-channel voltage of each
varactor pair (the mean of its two gates against its control node) at 1 Hz
and 1 MHz. The pushing at 1 MHz is the static pushing scaled by the ratio of
the 1 MHz to the DC transfer of the pair that tunes in that range, the wide
pair in the wide range and the fine pair in the fine range. The phase noise
that supply noise of density *v* at offset *f* adds is taken as narrow-band
FM, L = 20 log10(K *v* / (sqrt(2) *f*)), with K the pushing at 1 MHz in Hz/V.
It is an estimate from a static sweep and a small-signal transfer.

Figures
-------
From the pushing bench in the clean-clone run of commit 678baaf (``bash
.ci/run``, ``signoff run signoff/stork.toml``) on the extracted core, at tt and
VTUNE 0.6 V:

.. list-table::
   :header-rows: 1

   * - Figure
     - Wide range
     - Fine range
   * - carrier at VDD 1.14 V
     - 23.727 GHz
     - 24.095 GHz
   * - carrier at VDD 1.26 V
     - 23.347 GHz
     - 23.887 GHz
   * - static pushing
     - -3172 MHz/V
     - -1733 MHz/V
   * - wide pair transfer, DC and 1 MHz
     - 0.9959, 0.9957
     - 0.3904, 0.3904
   * - fine pair transfer, DC and 1 MHz
     - 0.9959, 0.9957
     - 0.9959, 0.9958
   * - pushing at 1 MHz
     - -3171 MHz/V
     - -1733 MHz/V
   * - phase noise added by 30 nV/rtHz at 1 MHz
     - -83.4 dBc/Hz
     - -88.7 dBc/Hz

The transfers are per volt at the source, ahead of the 0.1 ohm and 0.5 nH of
the supply feed. A run of the bench alone on the circuit of commit ac35832
took 34 to 38 s of CPU time in its ngspice run, and gave -3057 and
-1572 MHz/V.

The bench's stretch rows (``pushing_wide``, ``pushing_fine``,
``supply_noise_wide`` and ``supply_noise_fine``) hold the phase noise from the supply to -98 dBc/Hz,
6 dB below the phase-noise row, so that it adds at most 1 dB. The pushing
goal of 590 MHz/V either way gives that phase noise from 30 nV/rtHz. Both
ranges miss it, the wide range by a factor of 5.4 and the fine range by 2.9.

Cause
-----
The gates of both varactor pairs are biased through rppd from the tank nodes,
which sit at VDD through the centre tap. In the wide range the control node
of each pair follows VTUNE, so the whole supply step reaches the
gate-to-channel voltage of both pairs and acts as a fall of VTUNE. In the fine
range the parked wide pair's control node sits at VPARK, which the range
switch divides from VDD, so that pair sees only the 0.39 of the supply that
the divider leaves. The fine range still pushes half as much as the wide
range, although the fine pair's tuning gain is about a sixth of the wide
pair's (the gain ratio is 0.170 at tt), so most of its pushing comes from the
parked pair.

No bias path has a time constant near 1 MHz. The gate resistors, the control
resistors and the VPARK divider with its filter all settle within a few
nanoseconds, so the transfer at 1 MHz equals that at DC within 0.02 % and the
pushing at 1 MHz equals the static pushing. A reference that does not follow
VDD, or a filter well below 1 MHz, is needed to lower it.
