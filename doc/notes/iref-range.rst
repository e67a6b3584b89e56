IREF range of the rows
======================

The tail mirror sets the tail current to 30 times IREF, so the tank swing and
the carrier follow IREF. Every row of the specification is judged with
100 uA into the pin. The range of IREF over which the rows still hold was
measured at the corner and tuning voltage where each row is tightest, with
the benches' own reference current set through ``iref_dc`` of the shared
ports (``benches/ports.spice``), which keeps 100 uA by default.

Runs
----
Each run is ``signoff sim signoff/stork.toml BENCH --corner CORNER --at
iref_dc=VALUE`` on the extracted core. The output runs add ``--samples 0
--at lloop=40p`` and the VTUNE point, so that the stretch rows of the EN loop
run at the estimate and every row shares one transient.

=========  =========  ========  ==================  =============================================
Bench      Corner     IREF      VTUNE               Figures
=========  =========  ========  ==================  =============================================
output     slow_cold  80 uA     0.2 V               wide -10.24 dBm (missed), fine -7.07 dBm
output     slow_cold  85 uA     0.2, 0.6, 1.0 V     wide -9.61, -5.98, -8.37 dBm,
                                                    fine -6.49, -5.97, -6.32 dBm
output     slow_cold  90 uA     0.2 V               wide -9.03 dBm, fine -5.97 dBm
vco        slow_cold  80 uA     0.6 V               -6.55 dBm at 23.32 GHz
vco        slow_cold  85 uA     0.6 V               -5.98 dBm at 23.32 GHz
startup    slow_cold  85 uA     0.2 V               2 samples, wide -9.73 and -10.05 dBm,
                                                    fine -6.55 and -6.79 dBm
tuning     slow_cold  85 uA     0.2 to 1.0 V        wide range 8.65 %, fine range 354 MHz,
                                                    gain ratio 0.177
tuning     tt         85 uA     0.2 to 1.0 V        wide 23.17 to 25.21 GHz,
                                                    fine 23.968 to 24.325 GHz
output     fast_hot   115 uA    1.0 V               peak VCE 1.442 V
output     fast_hot   125 uA    0.2, 0.6, 1.0 V     peak VCE 1.422, 1.430, 1.438 V
output     fast_hot   150 uA    1.0 V               peak VCE 1.417 V
tuning     fast_hot   125 uA    0.2 to 1.0 V        wide range 6.04 %, fine range 263 MHz,
                                                    gain ratio 0.168
tuning     tt         125 uA    0.2 to 1.0 V        wide 23.16 to 24.99 GHz,
                                                    fine 23.944 to 24.265 GHz
tuning     fast_hot   130 uA    0.2 to 1.0 V        wide range 5.97 % (missed), fine range
                                                    260 MHz, gain ratio 0.168
power      tt         85 uA     0.6 V               10.22 mW
power      tt         125 uA    0.6 V               11.84 mW
power      tt         150 uA    0.6 V               12.63 mW
=========  =========  ========  ==================  =============================================

Result
------
The rows hold from 85 to 125 uA. At 100 uA the same figures are -8.00 dBm
(wide, slow_cold, VTUNE 0.2 V), a wide range of 6.45 % at fast_hot and a peak
VCE of 1.432 V (fast_hot, VTUNE 1.0 V), all from ``signoff run
signoff/stork.toml`` of commit b33ed2b, which gives the same figures as the
tree that these runs used.

The lower end is set by the wide-range output at slow_cold and VTUNE 0.2 V,
which falls by about 0.12 dB per uA there and misses -10 dBm at 80 uA. The
first two start-up samples at 85 uA give -10.05 dBm at worst (wide range),
3 dB above their row.

The upper end is set by the wide tuning range at fast_hot. The larger tank
swing averages the varactor C-V over more of its curve and compresses the
tuning, and the range misses 6 % at 130 uA.

The peak VCE at fast_hot does not limit IREF. It reaches 1.442 V at 115 uA
and then falls, because the core pair saturates harder (lowest VCE of Q1 and
Q2 0.083 V at 125 uA) and the carrier at CN drops.

Not run away from 100 uA: the fundamental rows with their mismatch samples,
the other start-up samples, and the tail error, which the ``tail_dc`` bench
reads at 90, 100 and 110 uA only. The power bench weighs the reference input
with a fixed 100 uA, so its total is about 0.03 mW low at 150 uA, where the
supply alone gives 12.58 mW.

The runs used the tree of commit 8d59b5e, which adds ``iref_dc`` and changes
nothing else.

These runs used the design before the output stage was split into two cells.

After the core's redraw for its wiring resistance
-------------------------------------------------
``make iref-range`` on the tree of commit b5e772a, with the output stage in
two cells and the core extracted for capacitance alone, held every row from
90 to 100 uA with RFOUT into VSWR 2 and from 90 to 130 uA into 50 ohm. Its
table, in the datasheet, was not run again after the core was redrawn and
its measured wiring resistance put into every simulated row. That resistance
costs about 1.25 dB of wide-range output at slow_hot (note on the wiring's
cost), and it takes the 90 uA point below the row. The output bench at
slow_hot, VTUNE 0.2 V, no mismatch, on the extracted core with its wiring
resistance and every other block as a schematic, tree of commit d137002
(``signoff sim signoff/stork.toml output --corner slow_hot --samples 0 --at
vtune=0.2 --at iref_dc=90u,100u``):

=========  ===================  ===================
IREF       Wide range           Fine range
=========  ===================  ===================
90 uA      -10.66 dBm (missed)  -7.34 dBm
100 uA     -9.16 dBm            -6.05 dBm
=========  ===================  ===================

The specification sets no IREF tolerance (100 uA +- 20 % is a goal of the
STORK architecture, section Operating point and budgets) and every row holds
at 100 uA, so no row is missed. The README, the datasheet and ``iref_range``
on the pending list now ask for 100 uA into the pin and say that 90 uA fails
the output row at slow_hot. The other corners and the other benches were
not run away from 100 uA on this design.
