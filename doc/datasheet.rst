STORK 24 GHz push-push VCO
==========================

STORK is a 24 GHz LC voltage-controlled oscillator in IHP SG13G2 for a
body-worn contactless vital-sign radar. It delivers at least -10 dBm into
50 ohm from a single 1.2 V supply. The static pin RANGE selects a wide tuning
range for FMCW ranging or a fine range, centred on 24.125 GHz at typical, for
CW Doppler sensing.

A cross-coupled npn13G2 pair oscillates near 12 GHz in a centre-tapped LC
tank. Each base is driven from the opposite collector through a cap_cmim
divider, and the common node CN of the two dividers cancels the fundamental
and carries the second harmonic. A degenerated common-emitter npn13G2 buffer
takes CN to a load inductor tuned near 24 GHz, and a series cap_cmim couples
the carrier to RFOUT. Two sg13_lv MOS varactor pairs, AC-coupled to the tank,
tune it. The fine pair always follows VTUNE. The wide pair follows VTUNE when
RANGE is low and is parked at an internal voltage VPARK when RANGE is high.

Block diagram
-------------

::

               VDD ─────┬───────────────────┬──────────────────┐
                 tank inductor         buffer_bias       load inductor
               (Q 15, centre tap)           │ VBUF             │ (Q 10)
                   TP │   │ TN              │                  │ BUFC
          ┌───────────┴───┴─────────────────┴──────────────────┴─────┐
          │ stork_core (drawn)                                       │
          │   core_pair      Q1 Q2, C1 C2 dividers, RB ─── CN        │
          │   varactor_pair  wide, control VWIDE                     │
          │   varactor_pair  fine, control VTUNE                     │
          │   range_switch   RANGE selects VTUNE or VPARK for VWIDE  │
          │   buffer_stage   Q3, base at CN, RE ─── BUFC             │
          └─────────────────────────┬────────────────────────────────┘
                                    │ EN
                               tail_mirror ── IREF   output_network ── RFOUT

The tail mirror sets the tail current of the core pair to 30 times IREF
(3 mA at 100 uA). The buffer is biased by a resistor mirror from VDD. About
20 pF of cap_cmim decoupling sits where the centre-tap line meets the core,
and 10 pF beside the load inductor.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 14 18 40

   * - Port
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.14 to 1.26 V
     - supply of the VCO
   * - VDDD
     - supply
     - 1.14 to 1.26 V, as VDD
     - supply of the prescaler and stork_ctrl
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VTUNE
     - analog input
     - 0.2 to 1.0 V
     - tuning voltage, gate load only
   * - RANGE
     - static input
     - VSS or VDD
     - low selects the wide range, high the fine range, and an open pin
       reads low
   * - IREF
     - current input
     - 100 uA into the pin
     - reference of the tail mirror
   * - RFOUT
     - RF output
     - 24.00 to 24.25 GHz
     - carrier into 50 ohm, AC-coupled, any load within VSWR 2, never
       open while VDD is up
   * - DIVOUT
     - CMOS output on VDDD
     - VSS to VDDD
     - the carrier over 64, 128, 256 or 512, into one CMOS gate and 50 fF;
       low in reset
   * - DIV[1:0]
     - static inputs on VDDD
     - VSS or VDDD
     - ratio select, 0 for the carrier over 64 to 3 for 512; an open pin
       reads low
   * - RESET_N
     - input on VDDD
     - VSS or VDDD
     - low holds stork_ctrl in reset with DIVOUT low; an open pin reads low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Condition
     - Minimum
     - Nominal
     - Maximum
     - Note
   * - supply VDD
     - 1.14 V
     - 1.2 V
     - 1.26 V
     - at the source, which reaches the pin through 0.1 ohm and 0.5 nH
   * - temperature
     - -20 C
     - 27 C
     - 85 C
     -
   * - VTUNE
     - 0.2 V
     -
     - 1.0 V
     - driven through 1 kohm
   * - IREF into the pin
     - 100 uA
     - 100 uA
     - 100 uA
     - every row is held at 100 uA; at 90 uA the output row fails at
       slow_hot, see below
   * - RFOUT load
     -
     - 50 ohm
     - VSWR 2
     - see Output stage, Load

The five corners are tt (typical process, 1.2 V, 27 C), slow_cold (ss,
1.14 V, -20 C, resistors, MIM and HBTs at their worst-case corners), fast_hot
(ff, 1.26 V, 85 C, best-case corners), slow_hot (ss, 1.14 V, 85 C,
worst-case corners) and fast_cold (ff, 1.26 V, -20 C, best-case corners).
Every row of the specification is judged at 100 uA.

The table below was measured by ``make iref-range`` on the tree of commit
b5e772a, before the core was redrawn for its wiring resistance. Its circuit
is that of the clean-clone run of commit 678baaf (extracted core without the
wiring resistance, no mismatch), and the table was not run again on the
present design. It covers the output bench at every corner at VTUNE 0.2,
0.6, 0.9 and 1.0 V, the tuning bench at every corner, and the output_load
bench at both fast corners at VTUNE 0.8 and 0.9 V, each at IREF 80, 85, 90,
110, 120 and 130 uA (output_load from 110 uA). A row holds at an IREF when
it holds at every point run there.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Output rows (at least -10 dBm)
     - Every VCE and the oxide, into 50 ohm
     - Every VCE into VSWR 2
   * - tt
     - from 80 uA (-6.33 dBm)
     - to 130 uA (1.301 V, 1.548 V)
     -
   * - slow_cold
     - from 80 uA (-8.42 dBm)
     - to 130 uA (1.258 V, 1.465 V)
     -
   * - fast_hot
     - from 80 uA (-5.24 dBm)
     - to 130 uA (1.216 V, 1.615 V)
     - to 130 uA (1.342 V)
   * - slow_hot
     - from 90 uA (-9.42 dBm; -10.24 dBm at 85 uA)
     - to 130 uA (1.147 V, 1.465 V)
     -
   * - fast_cold
     - from 80 uA (-3.15 dBm)
     - to 130 uA (1.457 V, 1.621 V)
     - to 100 uA (1.433 V; 1.517 V at 110 uA, VTUNE 0.9 V)

On that design the tuning rows held from 80 to 130 uA at every corner (the
wide range at fast_hot fell to 6.66 % at 130 uA). The fundamental rows, the
start-up rows and the mismatch samples were not run away from 100 uA, and
neither was the VSWR 2 circle below 100 uA.

On the present design the wide-range output at slow_hot, VTUNE 0.2 V, fails
the -10 dBm row at 90 uA, so IREF must be 100 uA: -10.66 dBm at 90 uA against
-9.16 dBm at 100 uA (output bench on the extracted core with its wiring
resistance, tree of commit d137002; the note on the IREF range gives the
run). No other corner or bench was run away from 100 uA on this design. The
goal of 100 uA +- 20 % is not met (design review OS1).

Electrical characteristics
--------------------------

These figures describe the design before the prescaler and before the
output stage was split into two cells. The output stage's present figures
are in the section Output stage. The tap and the
first stage of the prescaler, loaded by the second stage's clock inputs, now
load the tank in every row (the whole prescaler in the divided-output, vco,
power and start-up rows) and lower the carrier by 0.15 to 0.17 % at tt, and
the present figures stand in the README's results and in the section on the
divided output.

Every figure below comes from one run of ``signoff run signoff/stork.toml``
of commit e311587 (``bash .ci/run`` on a clean clone), and the clean-clone
run of commit 0dfea92 gave the same figures except the model's, whose tables
are now taken again where the solution moved from their frequency. The
model's figures come from that later run. Both runs simulate the drawn
stork_core extracted by Magic (capacitance only, its identical fingers merged)
and every other block as a schematic. The benches feed VDD through
0.1 ohm in series with 0.5 nH, drive VTUNE and RANGE through 1 kohm and IREF
from a 100 uA source with 1 Mohm in parallel, and load RFOUT with 50 ohm.
Min and Max are taken over the five corners tt, slow_cold, fast_hot,
slow_hot and fast_cold and over the VTUNE points that a row names. Typ is the
figure at tt and VTUNE 0.6 V, or at the point that the row names. For a
figure taken over the whole VTUNE span (a tuning range, a peak tuning gain,
the gain ratio or the model's error) Typ is that figure at tt. Where a row
was run at one corner only, only that figure is given. Limit is the
specification's. "Own row" marks a row that the project adds, and "stretch"
a row that is printed and gates nothing. Bench, source names the bench and
whether the figure comes from the extracted layout or from the model.

.. list-table::
   :header-rows: 1
   :widths: 22 28 8 8 8 7 14 13

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Bench, source
   * - Carrier frequency
     - wide range, VTUNE 0.6 V
     - 23.24
     - 23.65
     - 24.20
     - GHz
     - 
     - vco, extracted
   * - Wide range, lowest carrier
     - VTUNE 0.2 V
     - 22.53
     - 23.20
     - 23.98
     - GHz
     - at most 24.00 at tt
     - tuning, extracted
   * - Wide range, highest carrier
     - VTUNE 1.0 V
     - 24.54
     - 25.27
     - 25.92
     - GHz
     - at least 24.25 at tt
     - tuning, extracted
   * - Wide tuning range
     - VTUNE 0.2 to 1.0 V, share of its centre
     - 7.04
     - 8.56
     - 8.63
     - %
     - at least 6
     - tuning, extracted
   * - Wide range, peak tuning gain
     - 0.1 V steps
     - 4409
     - 4563
     - 4728
     - MHz/V
     - 
     - tuning, extracted
   * - Fine range, lowest carrier
     - VTUNE 0.2 V
     - 23.390
     - 23.952
     - 24.609
     - GHz
     - at most 24.125 at tt
     - tuning, extracted
   * - Fine range, highest carrier
     - VTUNE 1.0 V
     - 23.730
     - 24.317
     - 24.956
     - GHz
     - at least 24.125 at tt
     - tuning, extracted
   * - Fine tuning range
     - VTUNE 0.2 to 1.0 V
     - 306
     - 365
     - 365
     - MHz
     - at least 250
     - tuning, extracted
   * - Fine range, peak tuning gain
     - 0.1 V steps
     - 743
     - 768
     - 797
     - MHz/V
     - 
     - tuning, extracted
   * - Fine over wide peak tuning gain
     - same corner
     - 0.166
     - 0.168
     - 0.173
     - 
     - at most 0.25
     - tuning, extracted
   * - Output power, wide range
     - into 50 ohm, VTUNE 0.2, 0.6 and 1.0 V
     - -7.58
     - -1.13
     - -0.01
     - dBm
     - at least -10
     - output, extracted
   * - Output power, fine range
     - into 50 ohm, VTUNE 0.2, 0.6 and 1.0 V
     - -5.01
     - -0.45
     - 0.23
     - dBm
     - at least -10
     - output, extracted
   * - Peak VCE of every HBT
     - both ranges, VTUNE 0.2, 0.6 and 1.0 V, and 0.2 to 1.0 V in 0.1 V steps at the fast corners
     - 1.104
     - 1.231
     - 1.277
     - V
     - below 1.5 at fast_hot (and fast_cold, own row)
     - output, extracted
   * - Peak varactor oxide voltage
     - gate to channel and gate to bulk, both ranges, VTUNE 0.2, 0.6 and 1.0 V, fast corners
     - 1.501
     - 
     - 1.560
     - V
     - at most 1.65 (own row)
     - output, extracted
   * - Buffer current
     - Q3, VTUNE 0.2, 0.6 and 1.0 V
     - 7.7
     - 12.1
     - 17.9
     - mA
     - 
     - output, extracted
   * - Fundamental at RFOUT, wide range
     - tt, worst of 8 mismatch samples at each of VTUNE 0.2, 0.6 and 1.0 V
     - 
     - 
     - -39.9
     - dBc
     - at most -15
     - output, extracted
   * - Fundamental at RFOUT, fine range
     - tt, as above
     - 
     - 
     - -41.7
     - dBc
     - at most -15
     - output, extracted
   * - Start-up carrier, wide range
     - slow_cold, power-on in 1 ns, 8 mismatch samples at each of VTUNE 0.2 and 1.0 V
     - -5.76
     - 
     - 
     - dBm
     - at least -13
     - startup, extracted
   * - Start-up carrier, fine range
     - slow_cold, as above
     - -3.19
     - 
     - 
     - dBm
     - at least -13
     - startup, extracted
   * - Total power
     - tt, wide range, VTUNE 0.6 V, supply and IREF
     - 
     - 19.77
     - 
     - mW
     - at most 30
     - power, extracted
   * - Phase noise at 1 MHz offset
     - wide range, VTUNE 0.6 V, Leeson estimate from .noise
     - -100.41
     - -99.88
     - -99.13
     - dBc/Hz
     - at most -92 (stretch)
     - noise, extracted
   * - Carrier through 1 nH of supply wiring
     - wide range, VTUNE 0.6 V, before the prescaler (make margins)
     - -5.05
     - -1.12
     - -0.43
     - dBm
     - at least -10 (stretch)
     - vco, extracted
   * - Model against the transistors, wide range
     - largest error over VTUNE 0.2, 0.4, 0.6, 0.8 and 1.0 V
     - 0.51
     - 0.69
     - 0.86
     - %
     - within 1
     - model, against extracted
   * - Model against the transistors, fine range
     - as above
     - 0.20
     - 0.20
     - 0.44
     - %
     - within 1
     - model, against extracted

Tuning
------

Both varactor pairs tune against gates biased at the mean of their own tank
sides, about VDD, through resistors across their coupling capacitors, so the
carrier rises with VTUNE. With RANGE low both pairs follow VTUNE and the wide range spans
at least 6 % of its centre at every corner. With RANGE high the wide pair is
parked at VPARK, a divider of matched rppd segments from VDD, and VTUNE moves
the fine pair alone. VPARK is set so that the fine range contains
24.125 GHz at tt. Because VPARK and the tank move with process, supply and
temperature, the fine range lies at 23.496 to 23.849 GHz at slow_cold,
23.349 to 23.688 GHz at slow_hot, 24.443 to 24.749 GHz at fast_hot and
24.567 to 24.914 GHz at fast_cold, and only the wide range covers the band at
every corner. Below VTUNE 0.4 V the varactors are in inversion and the gain of
the wide range falls to 5 to 20 % of its peak, which the loop filter of a
synthesiser must allow for.

.. figure:: datasheet_tuning.png
   :alt: carrier frequency against VTUNE in both ranges at five corners

   Carrier frequency against VTUNE in 0.1 V steps, tuning bench of the signoff run of commit 7eafec5,
   extracted core, with the prescaler's tap and first two stages on the tank.

Output stage
------------

Q3 is two npn13G2 cells of eight emitters, one each side of the core's axis,
with its base at CN and eight 25 ohm rppd segments in parallel (3.1 ohm) in
its emitter. The collector is fed from VDD through 30 ohm of rppd and the
300 pH load inductor (Q 10), and 150 fF of cap_cmim couples it to RFOUT. The
bias is a replica of one sixteenth of Q3: QB has one emitter, two of the same
segments in series and a base feed of sixteen times Q3's, and RT (370 ohm)
from VDD sets its current, so Q3's current follows (VDD - VBE)/RT and not the
HBT corner. The fast corners carry the most current, and the load feed drops
their collector most, which keeps the peak VCE inside its row into a VSWR 2
load.

The table gives the stage at each corner, from the output and output_load
benches of the clean-clone run of commit 678baaf (extracted core, RFOUT into
50 ohm unless stated). Q3 at DC comes from the buffer_dc bench of the same
run, which simulates the buffer and its bias as schematics with the collector
fed as in the VCO. The output is taken over every VTUNE point
that the corner runs (0.2, 0.6 and 1.0 V, and 0.2 to 1.0 V in 0.1 V steps at
the fast corners), and each contact of Q3 carries the buffer current over the
80 collector contacts of its two cells (five on each emitter's collector
bar). The second harmonic near 48 GHz is given against the carrier at RFOUT.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 14 14 12 12 12

   * - Corner
     - Q3 at DC
     - Per contact
     - Output, wide
     - Output, fine
     - Peak VCE
     - Lowest VCE of Q3
     - Second harmonic
   * - tt
     - 11.39 mA
     - 0.143 mA
     - -3.90 to -2.13 dBm
     - -1.66 to -1.39 dBm
     - 1.178 V
     - 0.379 V
     - -26.0 dBc
   * - slow_cold
     - 7.60 mA
     - 0.096 mA
     - -5.93 to -3.03 dBm
     - -3.33 to -2.89 dBm
     - 1.157 V
     - 0.506 V
     - -28.6 dBc
   * - fast_hot
     - 16.45 mA
     - 0.205 mA
     - -2.90 to -0.41 dBm
     - -1.26 to -0.83 dBm
     - 1.169 V
     - 0.261 V
     - -22.6 dBc
   * - slow_hot
     - 8.63 mA
     - 0.108 mA
     - -8.01 to -5.33 dBm
     - -5.14 to -4.70 dBm
     - 1.061 V
     - 0.524 V
     - -29.8 dBc
   * - fast_cold
     - 14.44 mA
     - 0.181 mA
     - -1.07 to +1.31 dBm
     - +0.76 to +1.14 dBm
     - 1.357 V
     - 0.226 V
     - -24.0 dBc

The output is lowest at the bottom of the wide range at slow_hot, where the
series-loss tank has its lowest parallel resistance and the swing is
smallest, and it spans 9.3 dB over the corners, above the architecture's aim
of 6 dB. The single cell of eight emitters that the stage replaced spanned
7.9 dB, because at up to 2.5 mA an emitter its high injection compressed the
fast corners, and that cell ran its collector contacts at up to 0.44 mA each
against 0.3 mA. Q3 saturates at fast_cold (lowest VCE about 0.23 V) without
reaching a VCE limit. The replica holds Q3 at 15.98 to 16.06 times QB's
current over the five corners (``buffer_dc``, schematic, collector fed as in
the VCO),
and mismatch spreads that ratio with a sigma of 5.9 % (eight samples at tt),
because the kit draws one mismatch factor for each HBT instance.

.. figure:: datasheet_output.png
   :alt: output power against VTUNE in both ranges at five corners

   Carrier power into 50 ohm at VTUNE 0.2, 0.6 and 1.0 V, output bench of
   the signoff run of commit 678baaf, extracted core, without mismatch. The
   limit of the output rows is -10 dBm.

Load
~~~~

RFOUT may see any passive load within VSWR 2 at the carrier. Into VSWR 2
at 0, 90, 180 and 270 degrees (100, 40 + 30j, 25 and 40 - 30j ohm at
24.1 GHz, wide range) every HBT stays within 1.5 V. The highest is Q3's,
1.433 V into 40 - 30j ohm and 1.429 V into 100 ohm at fast_cold, VTUNE
0.8 V, and 1.256 V into 100 ohm at fast_hot, VTUNE 0.9 V (output_load bench,
run of commit 678baaf). The review of the output
stage swept the circle in twelve steps on the trial netlists and found at
most 4 mV more than the four phases. RFOUT must not be left open while VDD
is up: open, Q3 reaches 1.675 V at fast_cold (VTUNE 0.9 V) and 1.488 V at
fast_hot. At tt, small signal at the operating point, RFOUT presents a return
loss of 10.6 dB against 50 ohm at 24.1 GHz (output_match bench). The carrier
moves by 76.0 MHz peak to peak round the VSWR 2 circle at tt (wide range,
VTUNE 0.6 V), so the synthesiser loop must absorb a change of load as a step
of that size.

Supply pushing
~~~~~~~~~~~~~~

The carrier follows VDD, because the varactor gates are biased from the tank
nodes, which sit at VDD, and VPARK divides VDD. The pushing bench runs each
range at VDD - 60 mV and VDD + 60 mV and an AC run of the supply's transfer
to the varactors' gate-to-channel voltage (run of commit 678baaf, tt, VTUNE
0.6 V). The transfer at 1 MHz equals the static one within 0.02 %.

.. list-table::
   :header-rows: 1

   * - Range
     - Pushing
     - Phase noise from 30 nV/rtHz on VDD at 1 MHz
   * - wide
     - -3172 MHz/V
     - -83.4 dBc/Hz
   * - fine
     - -1733 MHz/V
     - -88.7 dBc/Hz

The phase noise is an estimate of narrow-band FM from the pushing at 1 MHz.
For the supply to add at most 1 dB to the -92 dBc/Hz of the phase-noise row,
VDD noise at 1 MHz must stay below about 5.6 nV/rtHz in the wide range and
10 nV/rtHz in the fine range. A varactor bias that does not follow VDD is
planned with the band trim.

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise is a Leeson
estimate from ``.noise`` at the operating point, and says so wherever it is
given. The noise bench runs ``.noise`` across TP and TN at 12.06 GHz in the
wide range at VTUNE 0.6 V, and a transient of the same circuit gives the core
frequency f0 and the tank swing A per side. The estimate is then:

- the noise factor F is the square of the total noise density across the
  tank over the part that comes from the tank's own loss,
- the tank holds the power Ps = (2A)^2 / (2 Rp), with Rp = Q 2 pi f0 L,
  L = 287.25 pH (the tank inductor with its lines and feeds) and Q = 15 (the
  inductor's rating, without the line and feed loss), both read from the
  tank's netlists as the model reads them,
- the core's phase noise at an offset df of 1 MHz is
  10 log(2 F k T / Ps (1 + (f0 / (2 Q df))^2)) dBc/Hz, and the carrier at
  2 f0 has 6 dB more.

The estimate holds no flicker noise, because ``.noise`` at the operating
point cannot fold it into the carrier, and it reads the noise factor at the
DC operating point rather than over the cycle. It is a stretch row, printed
and gating nothing.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - tt
     - slow_cold
     - fast_hot
     - slow_hot
     - fast_cold
   * - Phase noise at 1 MHz (dBc/Hz)
     - -99.88
     - -99.47
     - -100.17
     - -99.13
     - -100.41

The figures come from the noise bench of the signoff run of commit e311587,
on the extracted core.

Frequency model
---------------

The frequency model (``model/``, described in the model's own documentation)
predicts the carrier from block simulations at each corner: the tank of
``spice/inductors.spice`` and ``spice/stork.spice``, the leaf cells of
stork_core as schematics, driven together by a floating sine across TP and TN
with each block behind its own probes, and the capacitance of the extracted
core. It takes nothing from the oscillating VCO. The ``model`` bench compares
it with the extracted transistors at five VTUNE points in each range.

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 14 14 14 14

   * - Corner
     - Range
     - VTUNE 0.2 V
     - 0.4 V
     - 0.6 V
     - 0.8 V
     - 1.0 V
   * - tt
     - wide
     - 23.099 / 23.198
     - 23.197 / 23.285
     - 23.614 / 23.653
     - 24.620 / 24.537
     - 25.447 / 25.272
   * - tt
     - fine
     - 23.956 / 23.952
     - 23.979 / 23.976
     - 24.061 / 24.048
     - 24.230 / 24.197
     - 24.365 / 24.317
   * - slow_cold
     - wide
     - 22.455 / 22.534
     - 22.614 / 22.675
     - 23.470 / 23.417
     - 24.410 / 24.262
     - 24.778 / 24.567
   * - slow_cold
     - fine
     - 23.589 / 23.535
     - 23.623 / 23.564
     - 23.770 / 23.693
     - 23.936 / 23.840
     - 23.993 / 23.888
   * - fast_hot
     - wide
     - 23.856 / 23.977
     - 23.926 / 24.039
     - 24.099 / 24.195
     - 24.824 / 24.832
     - 25.841 / 25.727
   * - fast_hot
     - fine
     - 24.426 / 24.486
     - 24.441 / 24.499
     - 24.476 / 24.530
     - 24.604 / 24.643
     - 24.772 / 24.792
   * - slow_hot
     - wide
     - 22.490 / 22.565
     - 22.633 / 22.691
     - 23.261 / 23.236
     - 24.223 / 24.087
     - 24.752 / 24.542
   * - slow_hot
     - fine
     - 23.430 / 23.390
     - 23.459 / 23.415
     - 23.572 / 23.513
     - 23.736 / 23.657
     - 23.818 / 23.730
   * - fast_cold
     - wide
     - 23.822 / 23.949
     - 23.886 / 24.006
     - 24.098 / 24.199
     - 25.029 / 25.016
     - 26.045 / 25.918
   * - fast_cold
     - fine
     - 24.560 / 24.608
     - 24.573 / 24.620
     - 24.620 / 24.663
     - 24.779 / 24.804
     - 24.950 / 24.956

Each cell gives the model's carrier and the extracted transistors' carrier in
GHz, from the model bench of the signoff run of commit 0dfea92. The largest
error is 0.86 % (slow_cold, wide range, VTUNE 1.0 V). In the wide range the
model reads low at VTUNE 0.2 V and high at 1.0 V at every corner, because the
drawn varactors, 93 devices of one finger, tune over less capacitance than
the schematic's one device of 93 fingers. Hand runs of the drawn core at the
model's drive (commit 1e23b8e) account for the low readings at 0.2 V within
0.03 % and for most of the high ones at 1.0 V. The model's documentation
gives this and the smaller terms that it leaves out.

.. figure:: datasheet_model.png
   :alt: model tuning curves against the extracted transistors

   Model tuning curves in 10 mV steps (``make model-curves`` on commit
   15b1dbc, whose model and circuit are those of b33ed2b) against the
   transistors of the model bench of the signoff run of commit b33ed2b. The
   curves are the model alone. They describe the earlier buffer and the
   lossless tank lines at three corners, because ``make model-curves`` has
   not been run on the present design.

The model's tuning gain in the wide range peaks at 4.18 GHz/V at tt (VTUNE
0.69 V), 4.84 GHz/V at slow_cold (0.54 V) and 4.28 GHz/V at fast_hot
(0.83 V), and at VTUNE 0.3 V it is 0.55, 0.96 and 0.40 GHz/V. In the fine
range it peaks at 0.71, 0.73 and 0.70 GHz/V. These are central differences
over 10 mV of ``build/model/curves.csv`` from the same ``make model-curves``
run, so they read somewhat above the 0.1 V steps of the tuning bench. They too
describe the design of commit b33ed2b.

Divided output
--------------

A prescaler on its own supply VDDD divides the tank's half carrier by 32. The
divider tap, a differential npn13G2 pair AC-coupled to TP and TN through
5.2 fF cap_cmim, drives four static CML divide-by-two stages of sg13_lv MOS
(12, 6, 3 and 1.5 GHz inputs), and cml_to_cmos turns the last stage's output
into DIV32, rail to rail on VDDD. DIV32 is internal and clocks stork_ctrl,
which divides it again into DIVOUT (section DIVOUT below). Every figure in
this section comes from ``signoff run signoff/stork.toml`` in ``bash .ci/run``
on a clean clone of commit 0e15670, with the core extracted, the prescaler
and the pin cells as schematics and stork_ctrl as the kit's transistor
netlists of its cells, except where a row says otherwise. The divider bench
reads DIV32 in two passes at 1 ps, one a range, over one window of at least
four DIV32 periods that opens 8 ns after the operating point, with DIV32
driving the input stage of stork_ctrl's clock pins alone, and DIVOUT in a
third pass with stork_ctrl as transistors, at 8 ps in that run and at 10 ps
since (notes on stork_ctrl as transistors and on the divider bench's cost). It takes the carrier at RFOUT. Min and Max are taken over
the five corners and the points that a row names, and Typ is the figure at
tt, in the wide range at VTUNE 0.2 V where the row has ranges and points.

.. list-table::
   :header-rows: 1
   :widths: 24 28 8 8 8 7 17

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Carrier over DIV32
     - both ranges, VTUNE 0.2 and 1.0 V
     - 31.999
     - 32.000
     - 32.000
     -
     - 31.98 to 32.02
   * - DIV32 frequency
     - both ranges, VTUNE 0.2 and 1.0 V
     - 0.700
     - 0.721
     - 0.807
     - GHz
     -
   * - DIV32 duty cycle
     - both ranges, VTUNE 0.2 and 1.0 V
     - 49.69
     - 49.69
     - 50.40
     - %
     - 40 to 60 (own row)
   * - Duty cycle of cml_to_cmos alone, distance from 50 %
     - 0.35 and 0.81 GHz, 0.25 V of CML swing through 1 kohm, no mismatch
     - 0.08
     - 0.27
     - 1.01
     - %
     - at most 5 (own row); with mismatch up to 8.3 % (design review B3)
   * - Largest divider product at RFOUT
     - within 2 GHz of the carrier, both ranges
     - 
     - -84.3
     - -84.3
     - dBc
     - at most -30 (own row), -40 (stretch)
   * - Largest common-mode product at TP and TN
     - within 2 GHz of the carrier, against its common mode
     - 
     - -94.8
     - -89.7
     - dB
     - at most -45 (stretch)
   * - Largest differential product at TP and TN
     - within 2 GHz of the tank frequency, against the swing
     - 
     - -106.4
     - -89.7
     - dB
     - at most -50 (stretch)
   * - Ratio error after power-on
     - 13 to 21 ns, 8 samples, VTUNE 0.2 and 1.0 V, slow_cold
     - 0.0002
     - 
     - 0.0079
     - %
     - at most 0.1 (own row)
   * - Current from VDDD
     - wide range, VTUNE 0.6 V, stork_ctrl running, over one DIVOUT period
     - 
     - 5.89
     - 
     - mA
     - at most 6 (own row)
   * - Tank load of the tap per side
     - at its operating point, 12.06 GHz
     - 4.29
     - 4.51
     - 4.75
     - fF
     - at most 10 (own row)
   * - Tank conductance of the tap per side
     - at its operating point, 12.06 GHz
     - 0.030
     - 0.032
     - 0.033
     - mS
     - at most 0.1 (own row)
   * - Clock from the tap per side
     - 0.3 V per side from the tank at 12.06 GHz
     - 68
     - 92
     - 114
     - mV
     - at least 150 (stretch, missed)
   * - First stage's sensitivity
     - worst of 10.5, 12 and 13.5 GHz, 300 ohm source
     - 53.7
     - 53.7
     - 127.8
     - mV
     - at most 150 (own row)

The largest spur at RFOUT, -84.3 dBc, lies at tt, VTUNE 0.2 V, in the wide
range, 1.44 GHz below the carrier. The schematic holds no
shared ground, substrate or supply path between the prescaler and the tank,
so these products are only what the tap and the two supplies pass. The
model's term for the tap, from its large-signal drive, is 2.0 to 2.3 fF
across TP and TN, 4.0 to 4.6 fF per side, close to the AC figures above, and
the tap lowers the carrier by 0.15 to 0.17 % at tt against the design before
the prescaler.

The first stage's sensitivity curve is the least clock per side, at its pins
from a 300 ohm source, at which it still divides by two, loaded by the
second stage. Its minimum lies near the stage's free-running rate, 12 GHz at
tt and slow_hot, 11 GHz at slow_cold and 13.5 to 14 GHz at the fast corners.

.. figure:: datasheet_sensitivity.png
   :alt: sensitivity of the first divider stage against its clock frequency

   Least clock per side that the first stage divides, divider_sensitivity
   bench at five corners, signoff run of commit 7eafec5 (the same figures as
   the run of this section), schematic. The shaded box is
   the row's band, 10.5 to 13.5 GHz up to 150 mV. At slow_hot the stage did
   not divide at 16 GHz within the search's 500 mV.

The tap gives 68 to 113 mV per side at that clock, less than the 150 mV that
the architecture budgets, so the chain divides by locking the first stage
near its own rate. Over the tank's range at every corner the divider bench
divides by 32 in both ranges, and hand runs of the tap and the four stages
driven from a sine in place of the tank (design review P1) divided up to
12.65 GHz at slow_hot, about 3 % above the tank's highest frequency there,
and failed at 12.8 GHz. An inductor-free tap with more clock needs more
current than the 6 mA budget leaves, and is open on the pending list.

The prescaler and stork_ctrl draw 5.89 mA from VDDD at tt (7.1 mW), which
brings the IP's total to 26.5 mW with VDD and IREF (power bench of the
clean-clone run of commit 803bb55). stork_ctrl, its pin cells
and DIVOUT's load take about 0.35 mA of it, the difference against commit
54b9457, whose benches loaded DIV32 with the clock inverters of four
flip-flops. The prescaler's stages are biased by resistor
mirrors on VDDD, so the current follows VDDD and the corner. In the tap
bench, which holds the tap with the first two stages, that part draws 2.8 mA
at slow_cold and 5.5 mA at fast_hot.

Every device of the prescaler stays within the process specification's
ratings. The tap's HBTs, one emitter each, carry at most 0.7 mA (1.41 mA of
tail at fast_hot, shared by the pair) against 3.5 mA, with a peak VCE of
1.11 V at fast_cold (tap bench with 0.5 V from the tank, stand-in load of an
earlier cut of the bench). The MOS devices see at most VDDD, 1.26 V, across
their oxide at DC, and their AC-coupled clock and input gates swing by at most
about 0.6 V per side around bias points inside the rails, so no gate nears
the 1.65 V rating. No bench prints the prescaler's peak gate voltage. The
largest DC current of a stage, 2.8 mA in the first stage at fast_hot, splits
over two tails of 96 fingers each. These are counted from the bench figures
and the schematics, not from a layout, since the prescaler is not drawn.

DIVOUT
~~~~~~

stork_ctrl divides DIV32 by 2, 4, 8 or 16 as DIV[1:0] selects, and
divout_driver takes its last register to the DIVOUT pin, rail to rail on
VDDD, into one CMOS gate and 50 fF. DIVOUT is low while RESET_N is low.

.. list-table::
   :header-rows: 1
   :widths: 14 24 24

   * - DIV[1:0]
     - DIVOUT
     - at a 24.125 GHz carrier
   * - 0
     - carrier over 64
     - 376.95 MHz
   * - 1
     - carrier over 128
     - 188.48 MHz
   * - 2
     - carrier over 256
     - 94.24 MHz
   * - 3
     - carrier over 512
     - 47.12 MHz

The divider bench holds DIV at 0 and releases RESET_N at 1 ns, and its third
pass reads the carrier at RFOUT against DIVOUT over at least four DIVOUT
periods, wide range, at VTUNE 0.2 and 1.0 V, with stork_ctrl as the kit's
transistor netlists of its cells at a 10 ps step, where the carrier runs
3.3 to 4.6 % slow but every count holds (note on the divider bench's cost).
The DIV 0 figures below come from the clean-clone run of commit 803bb55
(extracted core). The other codes are shown by ``ctrl_rtl`` in Icarus, on the
RTL and on the gate-level netlist, and by ``make ctrl-gates``, which runs
the transistor netlist alone through its pin cells with DIV32 at 0.83 GHz
from a kit inverter and measures one DIVOUT period of each code after a
reset (five corners, one ``signoff sim`` a corner, on the bench of commit
56b5a13).

.. list-table::
   :header-rows: 1
   :widths: 24 28 8 8 8 7 17

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Carrier over DIVOUT
     - DIV 0, wide range, VTUNE 0.2 and 1.0 V
     - 63.996
     - 63.999
     - 64.002
     -
     - 63.95 to 64.05
   * - DIVOUT frequency
     - DIV 0, wide range, VTUNE 0.2 and 1.0 V, half the DIV32 of the 1 ps
       pass
     - 0.350
     - 0.360
     - 0.404
     - GHz
     -
   * - DIVOUT duty cycle
     - DIV 0, wide range, VTUNE 0.2 and 1.0 V
     - 49.67
     - 49.88
     - 50.06
     - %
     -
   * - DIVOUT rise, 10 to 90 %
     - DIV 0, one CMOS gate and 50 fF
     - 60
     - 84
     - 112
     - ps
     -
   * - DIVOUT fall, 90 to 10 %
     - DIV 0, one CMOS gate and 50 fF
     - 56
     - 74
     - 102
     - ps
     -
   * - DIV32 periods in a DIVOUT period
     - DIV 1, 2 and 3, 0.83 GHz, ``make ctrl-gates``
     - 3.998, 7.999, 15.997
     - 4.000, 8.000, 15.999
     - 4.002, 8.002, 16.001
     -
     - 4, 8, 16
   * - DIVOUT duty cycle
     - DIV 0 to 3, 0.83 GHz, ``make ctrl-gates``
     - 49.49
     - 49.97 to 49.99
     - 50.13
     - %
     -
   * - DIVOUT rise and fall, 10 to 90 %
     - DIV 0 to 3, 0.83 GHz, ``make ctrl-gates``
     - 55 (fall, fast_cold)
     - 88 and 79
     - 115 and 109 (slow_hot)
     - ps
     -
   * - DIVOUT in reset
     - ``make ctrl-gates``
     -
     - 0.66
     - 1.05
     - mV
     -
   * - Current from VDDD of stork_ctrl and its pin cells
     - 0.83 GHz, DIV 0 to 3, ``make ctrl-gates``
     - 0.30
     - 0.33 to 0.37
     - 0.41
     - mA
     -

Min, Typ and Max of the divider bench are taken over the five corners and
both VTUNE points of the clean-clone run named at the head of this section,
and Typ is the figure at tt, VTUNE 0.2 V. The figures of ``make ctrl-gates``
come from one period of each code after a reset, so its ratios spread by a
few picoseconds of period-to-period jitter. An open DIV or RESET_N pin reads
at most 2.1 mV at its cell's output (fast_hot, ``make ctrl-gates``), so an
open RESET_N holds stork_ctrl in reset.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Event
     - DIVOUT
   * - RESET_N falls
     - falls at once, through the reset of its register; about 1.1 ns from
       the pin at slow_cold (a probe run of the ctrl_gates deck)
   * - RESET_N rises
     - stork_ctrl leaves reset on the fourth DIV32 edge after it, or on the
       first edge after that on which two successive samples of DIV agree,
       and DIVOUT rises on the next edge: five DIV32 periods, about 7 ns at
       the lowest DIV32
   * - DIV changes
     - the new code is taken as the count of DIV32 wraps, every 16 periods,
       where two successive samples agree, at most 20 DIV32 periods after
       the pins change; every DIVOUT period is a whole one of the old ratio
       or of the new

RESET_N may be asserted at any time. It must stay low for at least 2.5 ns,
two DIV32 periods, which is the shortest reset that the benches ran on
transistors. The two bits of DIV must change within 1 ns of each other,
less than one DIV32 period: bits that arrive on adjacent DIV32 edges are
filtered, but bits more than a period apart can run the code between them
for one count of 16 DIV32 periods (design review L2).

stork_ctrl
~~~~~~~~~~

stork_ctrl is synthesisable SystemVerilog (``rtl/stork_ctrl.sv``) clocked by
DIV32 on VDDD. All its registers are cleared asynchronously by RESET_N or by
the release synchroniser.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 40

   * - Register
     - Bits
     - Reset
     - Function
   * - div_meta, div_sync, div_last
     - 2 each
     - 00
     - synchroniser of DIV and the sample before
   * - reset_chain
     - 4
     - 0000
     - release synchroniser, asserted by RESET_N at once
   * - count
     - 4
     - 0
     - free-running count of DIV32
   * - wrap
     - 1
     - 1
     - count wraps on this edge
   * - take
     - 1
     - 1
     - the two last samples of DIV agree
   * - code
     - 2
     - 00
     - the code in force
   * - divout
     - 1
     - 0
     - DIVOUT before divout_driver

Each ratio's period divides the count's 16 states, so a code taken as the
count wraps gives whole periods. DIVOUT is the selected bit of the count,
inverted, one edge later. The longest path runs from a register through two
gates to a register, because at the slow Liberty corner a gate takes 0.18 to
0.31 ns (note on stork_ctrl's setup).

``rtl/flow/ctrl_flow.tcl`` runs the kit's stock OpenROAD flow on it with the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a 1.1 ns
clock on DIV32, a 5 % derate and DIVOUT loaded by one gate and 50 fF, and
times the routed design with its extracted parasitics one corner at a time.
The figures below come from the ``ctrl_flow`` bench of the clean-clone run
named at the head of this section.

.. list-table::
   :header-rows: 1
   :widths: 40 16 14

   * - Figure
     - Value
     - Limit
   * - DRC violations after detailed routing
     - 0
     - 0
   * - worst setup slack, slow corner
     - +0.072 ns
     - at least 0
   * - worst hold slack, fast corner
     - +0.112 ns
     - at least 0
   * - standard cells, less fill and tap
     - 51
     -
   * - cell area
     - 1300.9 um2
     -
   * - die, with the kit's power ring
     - 140 by 140 um
     -

The flow's own synthesis places 19 flip-flops. The transistor netlist that
stork instantiates comes from a separate Yosys run on the typical Liberty
(``rtl/synth.tcl``): 46 kit cells, 19 of them flip-flops, with 752 MOS devices, written as
SPICE over the kit's cell subcircuits in their own pin order
(``rtl/spice_netlist.tcl``), with no routed parasitics. Icarus runs the
self-checking bench and the reset test on the RTL and on that gate-level
netlist (``ctrl_rtl``): every code, a reset at every edge of the count,
every change of DIV at every edge of the count, and changes whose bits cross
on adjacent edges, while running and as RESET_N rises, each against a
behavioural model and a monitor of every period and pulse width, with 0
failures and 0 unknown outputs after reset.

.. figure:: stork_ctrl_layout.png
   :alt: routed stork_ctrl

   stork_ctrl after ``make ctrl-flow`` and ``make ctrl-picture`` on the tree
   of commit 6e5464d: the cells in the middle of the 100 by 100 um core, fill
   around them, and the kit's power ring.

Layout
------

stork_core is drawn in Magic, mirrored about a vertical axis, with CN on the
axis between the buffer's two cells Q3A and Q3B, which are mirror images. TP and TN enter at the top on TopMetal2 with the centre-tap VDD
line between them, and EN and BUFC leave at the bottom. The range switch and
the VPARK divider sit off the axis on the right, because they carry DC only.
The tank inductor, the load inductor, the tail mirror, the buffer bias, the
output capacitor and the decoupling lie outside the drawn core.

Every RF path is drawn for a fraction of an ohm. The sign-off extracts the
core for capacitance only, so the series resistance of each path is measured
on the GDS (``make layout-resistance``) and put into the netlist that every
row simulates, at its 27 C value with its temperature coefficient (figures of
the drawn layout from the wiring bench in the clean-clone run of commit
d137002):

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Path, at 85 C
     - Resistance
     - Budget
   * - each varactor pair, gate node to gate node through its channels
     - 0.600 ohm wide, 0.884 ohm fine
     - 1.0 ohm
   * - each tank line's bridge to the top plate of its C1
     - 0.109 ohm
     - 0.25 ohm
   * - each C1 top plate to its CT
     - 0.056 ohm
     - 0.10 ohm
   * - each base, C2 to C1
     - 0.093 ohm
     - 0.15 ohm
   * - each emitter bar to the axis (and 0.282 ohm in the kit's HBT cell)
     - 0.303 ohm
     - 0.40 ohm

At slow_hot, wide, VTUNE 0.2 V this resistance lowers the output by 1.25 dB,
and at tt, VTUNE 0.6 V by 0.88 dB, against the capacitance-only netlist.

.. figure:: stork_core_layout.png
   :alt: layout of stork_core

   stork_core from ``make layout`` and ``make layout-picture``, redrawn for
   the series resistance of its RF paths.

The drawn core measures 161.37 by 117.27 um, or 19,203 um2, as signoff gives
its area in ``signoff run signoff/stork_core.toml``. The blocks outside the
core are not drawn yet and are not in that area. The sixteen
41 by 41 um cap_cmim units of the decoupling and damping alone take about
27,000 um2, and the tank and load inductors come on top.

Application notes
-----------------

Synthesiser loop
~~~~~~~~~~~~~~~~

DIVOUT gives a synthesiser's phase detector the carrier over N = 64 x 2^DIV,
so that an integer-N loop with a reference of the wanted carrier over N, or a
fractional-N loop whose own divider counts DIVOUT, locks the carrier. The
loop's charge pump and filter drive VTUNE. The model's run of commit
b33ed2b puts the wide range's tuning gain at its peak at 4.2 to 4.8 GHz/V and
below 1 GHz/V at VTUNE 0.3 V, and the fine range's at about 0.7 GHz/V
(section Frequency model, three corners), so the loop gain changes several times over the span and the filter must be
stable across it. Every row is judged with VTUNE inside 0.2 to 1.0 V, and the
loop must hold it there. Beyond that span the first divider stage's margin
is not shown (design review R37), and the varactors' oxide nears its rating
at VTUNE 1.2 V (design review R35).

Hold RESET_N low while VDD and VDDD come up, and release it once the
supplies have settled. DIVOUT is low until stork_ctrl leaves reset and rises
five DIV32 periods after the release, about 7 ns, which starts its first
whole period, so the phase detector can be enabled at that edge. DIV may
change while the loop runs, and DIVOUT then changes ratio within 20 DIV32
periods without a short pulse, but the loop sees its divider ratio step and
must reacquire. The two bits of DIV must change within 1 ns of each other.

DIVOUT's edges follow the carrier through the tap, four CML stages,
cml_to_cmos and stork_ctrl. DIV32's delay moves with VDDD, about 0.8 ps per
mV at slow_hot (design review R32), so noise on VDDD inside the loop's
bandwidth becomes phase noise of the carrier. Feed VDDD from a quiet regulator
and route DIVOUT to the phase detector as a CMOS line of at most one gate and
50 fF, as the benches load it.

Wake-up
~~~~~~~

The startup bench powers VDD, VDDD and IREF up from zero in 1 ns and prints
the time from the start of that ramp until the carrier stays within 2 MHz of
its value at the end of the 21 ns run, and until every DIV32 period holds the
carrier over 32 within 0.1 %. At slow_cold, eight mismatch samples at each of
VTUNE 0.2 and 1.0 V (clean-clone run of commit 678baaf, extracted core):

.. list-table::
   :header-rows: 1

   * - Range, VTUNE
     - Carrier within 2 MHz
     - DIV32 within 0.1 %
   * - wide, 0.2 V
     - 13.39 to 14.53 ns
     - 10.03 to 10.94 ns
   * - wide, 1.0 V
     - 9.13 to 10.17 ns
     - 9.91 to 12.00 ns
   * - fine, 0.2 V
     - 15.79 to 15.87 ns
     - 10.31 to 12.19 ns
   * - fine, 1.0 V
     - 15.87 to 16.94 ns
     - 9.96 to 12.05 ns

The fine carrier settles at nearly the same time in every sample, close to
where the tail current reaches its last 1 % (12.5 to 14.9 ns, stretch row
``review_tail_settle``). The bench runs VTUNE 0.2 and 1.0 V, where the range
switch conducts best. At mid-rail in the wide range its transmission gate is
slowest (776 ohm at 0.6 V, slow_cold): there the carrier was within 2 MHz
only from 21.6 ns after power-on in a run of the start-up deck at VTUNE
0.6 V, nominal (review of the faster biases). A chip that powers the VCO
down between frames should allow about 22 ns at slow_cold before it reads the
carrier or closes its loop, drive RANGE rather than leave it open (see RANGE
pin), and hold VTUNE and RANGE at VSS while VDD is off (see VTUNE source).

Supply decoupling
~~~~~~~~~~~~~~~~~

The carrier's common-mode current returns through the centre tap of the tank
inductor, so the centre tap must be an RF ground inside the IP. STORK carries
its own decoupling for this:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Element
     - Value
     - Placement
   * - centre-tap decoupling
     - 8 x 2.5 pF cap_cmim (20 pF), each behind about 10 pH of strap
     - where the centre-tap line meets the core
   * - damping
     - 4 x 2.5 pF cap_cmim, each behind about 18 ohm of rsil
     - beside the centre-tap decoupling
   * - load decoupling
     - 4 x 2.5 pF cap_cmim (10 pF)
     - beside the load inductor

The decoupling is part of the common-mode tank, and the trims of the core
were set with it in place. The damping units damp the ring of the supply
wiring with the decoupling near 1.3 GHz. Every bench feeds VDD from an ideal
source through 0.1 ohm in series with 0.5 nH, which stands for the chip's
supply wiring. Through 1 nH the carrier at VTUNE 0.6 V is -1.12 dBm at tt, -2.58 dBm at slow_cold, -1.61 dBm at fast_hot, -5.05 dBm at slow_hot and -0.43 dBm at fast_cold (signoff run of commit e311587, before the
prescaler, stretch row ``supply_1nh``, which ``make margins`` now runs
outside CI). The supply wiring of the chip should stay within
1 nH, the largest that was run. A supply network with a resonance of its own
near 1 GHz or 24 GHz has not been simulated.

The IP also depends on a short VSS return from the tail mirror to the
decoupling. That loop is estimated at 40 pH in the netlist, because Magic
extracts no inductance, and the output rows hold with 20 and 80 pH
(at worst -8.27 dBm in the wide range and -6.17 dBm in the fine range, both at slow_hot, VTUNE 0.2 V and 80 pH, stretch rows ``loop_output_wide`` and ``loop_output_fine`` of the same run, now in ``make margins``).

Tank inductor
~~~~~~~~~~~~~

The tank inductor lies outside the drawn core and is modelled in
``spice/inductors.spice`` as two coupled halves with series loss. The
inductor that is placed must meet the following values, which every row was
judged with.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Parameter
     - Value
     - Note
   * - differential inductance
     - 224 pH, +2.0 % and -1.8 %
     - between the feed ends, at 12.06 GHz
   * - quality factor
     - at least 15
     - differential, at 12.06 GHz
   * - coupling of the two halves
     - 0.45 +/- 0.05
     - sets the common-mode resonance near 22 GHz
   * - centre tap
     - to VDD through the centre-tap line
     - the line is part of the common-mode tank

The drawn lines from the core to the inductor add 63 pH differentially, and
their series loss at the carrier is estimated from their width, length and
the skin depth of TopMetal2 (89 mohm per line, 46 mohm per feed and 93 mohm
on the centre-tap line, in ``spice/stork.spice``). The output at k = 0.4 and
k = 0.5 and with twice the line loss is given by the stretch rows
``tank_k_output_wide``, ``tank_k_output_fine``, ``line_loss_output_wide``
and ``line_loss_output_fine`` at slow_hot and slow_cold, which ``make
margins`` runs outside CI. In the CI run of commit 0dfea92, before the
prescaler and with k = 0.3, the coupling at k - 0.05 and k + 0.05 left at least -7.81 dBm in
the wide range and -5.13 dBm in the fine range, and twice the line loss
-10.80 dBm (wide, slow_hot, VTUNE 0.2 V, missed) and -7.76 dBm (fine).
``make margins`` has not been run on the design with the prescaler, nor at
k = 0.45, which the redrawn varactors' common-mode capacitance needs (note on
the varactor junctions).

The inductance sets the carrier as the square root of the 287 pH that the
tank holds with its lines. At tt the fine range spans 23.952 to 24.317 GHz
(signoff run of commit e311587, extracted core), so it contains 24.125 GHz
for an inductor within +2.0 % and -1.8 % of 224 pH, and the wide range
covers 24.00 to 24.25 GHz within +10 % and -8.7 %. Until the band trim is
built, the fine-range tolerance is the one that an inductor must meet.

VDDD
~~~~

VDDD feeds the prescaler and stork_ctrl, so that their switching current
stays off the tank's decoupling. It
must sit within the same 1.14 to 1.26 V as VDD, because the tap's collectors
and the stages' loads sit on it and every figure here was taken with VDDD
equal to VDD. STORK holds 5 pF of its own cap_cmim decoupling on VDDD, half of
it behind the damping unit's rsil, because 5 pF of plain capacitance on a
0.5 nH feed rings near 3.1 GHz, the second stage's output rate. The benches
feed VDDD through 0.1 ohm and 0.5 nH, as VDD, and from its own source, so
the figures hold no coupling between the two supplies through a shared
feed, ground or substrate. The chip should route VDDD and its return apart
from VDD up to the pads, and add no large plain capacitance on VDDD without
damping. The prescaler's current follows VDDD and the corner, because its
stages are biased by resistor mirrors on VDDD.

VTUNE source
~~~~~~~~~~~~

VTUNE drives gates only. It reaches the control node of the fine varactor
pair through an rppd resistor and, with RANGE low, the control node of the
wide pair through the transmission gates of the range switch, so it draws
no DC current beyond leakage: at fast_hot, the worst corner, the pin draws
at most 145 nA inside 0.2 to 1.0 V, and 487 nA at 0 V and 20.9 nA at 1.2 V
with RANGE low (149 and 17.4 nA with RANGE high), mostly the varactors' gate
tunnelling (DC decks of the review of the faster biases). VTUNE and RANGE
must not be held above VSS while VDD is off: with VDD at 0 V and VTUNE held at
1.2 V through 1 kohm the transmission gates and their n-well draw 0.47 to
0.66 mA from the pin (RANGE low; 0.27 to 0.41 mA with RANGE at 1.2 V), which
discharges a loop filter that holds VTUNE between frames. The wide pair's
control node holds about 1 pF
(see the note on the VPARK divider). Every bench drives VTUNE from an ideal
source through 1 kohm. Note that the carrier follows VTUNE at up to 4 GHz/V
in the wide range, so noise on VTUNE at the offset frequency modulates the
carrier directly, which the phase-noise estimate does not hold.

RANGE pin
~~~~~~~~~

RANGE is a static CMOS input to VSS or VDD. A weak pull-down (an sg13_lv
NMOS of 0.15 by 10 um with its gate at VDD) holds an open pin low, which
selects the wide range. The stretch row ``range_open`` reads 0.300 V
on VWIDE with VTUNE at 0.3 V and RANGE open, where VPARK would give about
0.7 V. The benches drive RANGE through 1 kohm and never switch it while the
oscillator runs. After power-on VPARK is within 0.59 mV of its final
value at 20 ns (stretch row ``review_vpark_settle``).

An open pin is not a fast wake-up: at power-on RANGE couples up to 0.78 V
through the 96 um of transmission-gate gates and falls only through the weak
pull-down, 0.26 V at 35.5 ns (slow_cold, VTUNE 0.6 V, the review of the faster
biases), so the wide range is reached after more than 36 ns. Drive RANGE
where the VCO is powered down between frames. A buffered pin is open on the
pending list.

IREF
~~~~

IREF is a current into the pin from the chip's bias generator, 100 uA
nominal. The tail mirror multiplies it by 30 into the core pair, and its
error against 30 IREF is at most 3.48 % for 90 to 110 uA at a VDS of 0.18 V
(stretch row ``review_tail_error``, worst at slow_hot, signoff run of commit
e311587). On the present design the wide-range output at slow_hot, VTUNE
0.2 V, fails the -10 dBm row at 90 uA, so IREF must be 100 uA (see Operating
conditions). The tail current settles within 14.9 ns after a 1 ns power-on
ramp (stretch row ``review_tail_settle``). At tt the pin sat near 0.47 V at 100 uA, 0.45 V at
85 uA and 0.51 V at 125 uA on that design (power bench, other corners not read), and the
generator must hold its current down to that voltage. The benches feed IREF
from an ideal current source with 1 Mohm in parallel.

IREF also moves the carrier, because the tank swing averages the varactor
C-V. At tt and VTUNE 0.6 V on the design of commit 8d59b5e the wide range gave 23.579, 23.621 and
23.669 GHz at 85, 100 and 125 uA, about 2.2 MHz per uA, while the fine range
moved by under 0.3 MHz per uA. Noise on IREF therefore adds phase noise in
the wide range that the estimate does not hold.
