xschem wrote no parameters on the varactor pair
===============================================

The varactor pair is used twice with different sizes, so its sizes are
subcircuit parameters. xschem 3.4.7 takes only the pin order from the symbol
when a cell is netlisted as the top with ``top_is_subckt``, and wrote a
``.subckt`` line without defaults. ngspice then refused the instance
parameters.

A second fault made xschem exit with code 10 and no netlist: the symbol pin VC
had ``dir=in`` while the schematic port is an iopin.

Fix
---
The symbol's ``format`` string carries the defaults as ``@var_w=162u`` tokens
ahead of ``@symname``. xschem echoes them onto the top ``.subckt`` line and
prints nothing for them on an instance line. The template holds the same
defaults and must be kept in step. The pin is now ``dir=inout``.
