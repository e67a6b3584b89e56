Whole-circuit transients with the prescaler
===========================================

The architecture holds the whole prescaler only in the divider, vco, power and
startup benches, and every other row runs with the tap and the first two stages
(``prescaler_front``), because those are what load the tank and kick back into
it. The cost of one whole-circuit transient was timed before the rows were
written: the vco bench at tt (7 ns at 1 ps), one ngspice on one thread, with
``/usr/bin/time``.

.. list-table::
   :header-rows: 1

   * - Circuit
     - CPU time
   * - the VCO alone (commit cf4c589)
     - 11 s
   * - the VCO with the tap and the first two stages
     - 23.7 s
   * - the VCO with the whole prescaler, DIV32 into 20 fF
     - 38 s
   * - the VCO with the whole prescaler and four kit flip-flops (sg13g2_dfrbp_1) on DIV32
     - 84 s

The tap and the first two stages alone double a VCO transient, which the plan
did not foresee, and the model bench at tt took 2356 CPU-seconds against
about 1050 before. Four flip-flops as transistors more than double the whole
circuit again, so DIV32 is loaded in the benches by the clock inverters of
four such flip-flops (n 0.74 um, p 1.12 um, as in the kit's cell) and 20 fF
of wiring, which the logic will replace.

A netlist that instantiates the kit's standard cells is also judged by signoff
as a schematic of those cells ("met on the schematic"), which the extracted
sign-off of the VCO's rows cannot take.

Later, the second stage outside the divided-output benches was replaced by its
clock-input load, which keeps the carrier within 0.11 MHz at 0.66 to 0.78 of
the CPU time (note on the prescaler front's load).
