The prescaler front's load in the benches without a divided output
===================================================================

Failure
-------
Every bench whose rows need no divided output (tuning, output, noise, the
model's transistors and tap decks, tank_cm) ran the tank with the prescaler's
front: the divider tap and the first two divider stages. In a 7 ns transient
of the tuning deck at 1 ps (tt, wide, VTUNE 0.6 V) the two stages' 30 PSP
devices took 0.60 of the CPU time: 23.3 s with them, 16.7 s with the second
stage replaced by 10 fF a side and 9.6 s with no front at all. The front made
every oscillating transient of these benches about 2.4 times as long as the
core's own, and those benches carried about a third of the sign-off's CPU
time.

Cause
-----
The tank sees the prescaler only through the tap: two 1.8 um coupling
capacitors into a small HBT pair. The tap's input admittance depends on its
collector load through the base-collector capacitance, and the first stage's
switching reaches the tank through the tap's reverse isolation, but the
second stage reaches it only through the first stage's clock inputs as well.

Fix
---
``prescaler_front`` is now the tap and the first stage, with each output of
the first stage loaded by a series 266 ohm and 17.7 fF to VSS: the second
stage's clock input admittance, 0.11 mS and 17.2 fF at 6 GHz, from an AC
analysis of the tap and both stages at their operating point at tt with a
differential drive at the second stage's inputs. The first stage, which
loads the tap and kicks back into the tank through it, stays as transistors,
as the STORK architecture asks (section on the divided output). The whole
prescaler stays in the vco, power, startup and divider benches.

Hand runs of the tuning deck on the extracted core of commit 205fb1f, VTUNE 0.6 V, carrier
read from 6 ns, against
the tap with both stages:

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Tap and stages 1, 2
     - Stage 2 as 266 ohm and 17.7 fF (now)
     - Stage 1's input as 16.8 ohm and 95.6 fF (not taken)
   * - tt, wide
     - 23.59300 GHz, 23.3 s
     - 23.59299 GHz, 15.3 s
     - 23.59092 GHz (-2.1 MHz), 11.9 s
   * - slow_cold, wide
     - 23.33309 GHz, 23.2 s
     - 23.33308 GHz, 17.7 s
     - 23.33214 GHz (-0.95 MHz), 12.6 s
   * - slow_cold, fine
     - 23.67081 GHz, 23.5 s
     - 23.67082 GHz, 18.1 s
     - 23.66950 GHz (-1.31 MHz), 12.6 s
   * - fast_hot, wide
     - 24.13335 GHz, 24.7 s
     - 24.13324 GHz, 18.0 s
     - 24.13350 GHz (+0.15 MHz), 14.0 s
   * - fast_hot, fine
     - 24.51808 GHz, 24.7 s
     - 24.51810 GHz, 19.3 s
     - 24.51835 GHz (+0.27 MHz), 13.8 s

With the second stage as its input the carrier moves by at most 0.11 MHz and
the tank swing by less than 0.1 mV. Loading the tap with the first stage's
input alone (AC admittance 0.85 mS and 94 fF at 12 GHz) would save about a
quarter more, but it moves the carrier by up to 2.1 MHz and leaves out the
first stage's kickback, which the architecture keeps on the tank. The tt runs
ran four or two at a time and the others twelve at a time beside four
start-up runs on 8 cores, so the CPU times compare within a row. Every figure
of the benches at five corners is compared in the note on the settled
windows.
