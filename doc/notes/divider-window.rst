Divided period settled late
===========================

The divider bench first opened its windows as the vco bench does, at 5 ns in
the wide range and 20 ns in the fine range. At tt, VTUNE 0.2 V, the wide range
read a carrier-to-DIV32 ratio of 31.989 and a largest product of -43 dBc at
370 MHz from the carrier, while the fine range read 32.000 and -82 dBc
(divider bench on a working tree that held an earlier cut of divider_stage,
never committed).

Cause
-----
Each DIV32 period held fewer than 32 carrier periods while the prescaler
settled: 31.988 at 5.7 ns, 31.996 at 11 ns and 31.9997 at 21 ns in a hand run
of the same deck (tt, wide, VTUNE 0.2 V), a time constant of about 4 ns. A
hand run of the startup deck with every stage output saved showed that the
tank-to-DIV32 delay moves while the tank-to-tap delay does not, and the first
stage's clock inputs, 22 um coupling capacitors on 5.2 kohm to their bias,
settle with 3.8 ns. At slow_cold, fine, VTUNE 1.0 V the divided period was
still 0.036 carrier periods long at 11 ns. The -43 dBc line was the carrier's
own leakage in the spectrum of that drifting window, not a divider product.

Fix
---
Both windows open at 18 ns and close at 25.5 ns, four DIV32 periods at the
lowest carrier. The ratio then reads 31.9997 to 32.0013 at every corner, both
ranges and VTUNE 0.2 and 1.0 V. Divider products are read at whole multiples
of the DIV32 frequency from the carrier, where the dividers put them, with a
Hann window over whole DIV32 periods.

The startup bench takes its ratio 22 to 30 ns after power-on, where the period
is still 0.02 to 0.03 carrier periods long at slow_cold (0.08 % against the
0.1 % row, VTUNE 0.2 V, nominal sample).
