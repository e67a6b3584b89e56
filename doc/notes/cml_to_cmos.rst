CML to CMOS converter
=====================

INP and INN are coupled through 0.1 pF of cap_cmim (CA, CB) onto the gates
of two equal CMOS inverters (MNA/MPA, MNB/MPB). About 25 kohm of rppd (RA, RB)
holds each gate at CENTRE, the node of a shorted copy of the same inverter
(MNR/MPR), so that both gates sit at the first stage's own threshold at every
corner and supply. A symmetric input then crosses that threshold at the middle
of its edges, and the duty cycle does not depend on the common mode or the
swing that stage 4 delivers. A second pair of inverters (A2, B2) is
cross-coupled by weak keepers (MNKA/MPKA, MNKB/MPKB), which pull the two sides
into opposite states and average their edges. B2 drives the output inverter
(MN3/MP3). The A side carries the same loads as the B side and has no output.

The input coupling corner is about 70 MHz (25 kohm with 0.1 pF), so the gates
stay centred over a half period at 0.35 GHz. The testbench starts its source
at the common mode and makes the first high phase a quarter period long, which
starts the coupling in its steady state. The duty cycle is within 0.2 % of its
final value after 4 ns.

Mirror-loaded pair in triode
----------------------------

The first cut was an NMOS pair with a PMOS mirror load, AC-coupled into a
self-biased inverter. With the input common mode at VDDD - 0.13 V the mirror's
diode held the pair's drains near 0.35 V, so the pair ran in triode and the
output swung only 0.26 to 0.71 V at tt. With a feedback resistor from the
first inverter's output to its input the bias settled with a time constant of
about 4 ns, and the settled duty cycle was 52.5 % at 0.81 GHz (tt), because
the mirror delays the rising edge of the pair's output by 29 ps. The pair was
replaced by the coupled inverters and the feedback bias by the copy at CENTRE.

Keepers on the first stage latched
----------------------------------

The keepers were first placed on the outputs of the first stage. At slow_cold
the first stage, whose gates swing only 0.1 to 0.2 V around a threshold near
0.57 V, could not overturn keepers driven from rail to rail, and DIV32 stayed
high. The keepers were moved to the second stage, where the drivers see almost
the full swing.

Figures
-------

``benches/cml_to_cmos.sp`` at every corner with its defaults (load drop 0.25 V,
edges of 100 ps), run by hand with the corner header before the deck:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - fast_cold
   * - duty at 0.35 GHz (%)
     - 49.89
     - 50.22
     - 49.93
     - 49.89
     - 49.91
   * - duty at 0.81 GHz (%)
     - 49.72
     - 50.64
     - 49.81
     - 49.69
     - 49.77
   * - rise, 10 to 90 % (ps)
     - 48
     - 65
     - 40
     - 65
     - 36
   * - fall, 90 to 10 % (ps)
     - 43
     - 59
     - 38
     - 59
     - 33
   * - delay, rising edge (ps)
     - 198
     - 376
     - 131
     - 291
     - 140
   * - supply current at 0.81 GHz (mA)
     - 0.201
     - 0.120
     - 0.401
     - 0.143
     - 0.310

At slow_cold a load drop of 0.2 V gives 51.46 % at 0.81 GHz, and 0.2 V with
edges of 250 ps gives 51.68 %. A drop of 0.4 V gives 50.27 %, and at fast_hot
49.85 %.
