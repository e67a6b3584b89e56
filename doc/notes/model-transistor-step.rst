Step of the model's transistor runs
===================================

The model bench runs its ten transistor transients (five VTUNE points in each
range) at a fixed 1.5 ps step and reads each carrier as a 1 ps step would
give it. At a fixed step h the trapezoidal rule turns a tank at f into one at
atan(pi f h) / (pi h), so the core frequency read at 1.5 ps is taken back
through tan and on to 1 ps. The driven decks were already read as at 1 ps,
so both sides of the comparison keep one reference step. A wave file whose
time step is not uniform fails.

Comparison
----------

The transistor decks of the clean-clone run of commit edec097 (extracted
core, five corners) were run again with only their step changed to 1.5 ps,
and their carriers were read as above. The model's own carriers do not
depend on the transistor runs, so the model errors below take the model
carriers of the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst wide error, 1 ps / 1.5 ps read as at 1 ps
     - Worst fine error, 1 ps / 1.5 ps
     - Carrier moves
   * - tt
     - 0.6752 / 0.6674 %
     - 0.2004 / 0.1903 %
     - +0.19 to +3.66 MHz
   * - slow_cold
     - 0.8684 / 0.8582 %
     - 0.4369 / 0.4241 %
     - -3.02 to +3.06 MHz
   * - fast_hot
     - 0.5458 / 0.5558 %
     - 0.2606 / 0.2664 %
     - +0.31 to +2.76 MHz
   * - slow_hot
     - 0.8580 / 0.8649 %
     - 0.3692 / 0.3634 %
     - -1.68 to +1.89 MHz
   * - fast_cold
     - 0.5847 / 0.5964 %
     - 0.2097 / 0.2182 %
     - +1.96 to +3.41 MHz

The largest move against its margin is the wide error at slow_cold, -0.0102 %
against a tenth of its margin of 0.0132 %, and at slow_hot +0.0069 % against
0.0142 %. Uncorrected, the carriers at 1.5 ps read 10.5 to 16.7 MHz low. Each
deck of five runs took 58 to 73 CPU-seconds at 1.5 ps, five at once beside
other runs, against 89 to 107 s of run time at 1 ps in the reference run, about
0.67 of it.
