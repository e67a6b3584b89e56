Q3 saturates at fast_cold
=========================

With Q3 split into two cells of eight emitters (note on the buffer's
collector contacts), its lowest VCE at fast_cold falls to about 0.2 V into
50 ohm, against the 0.3 V of the ``review_buffer_saturation`` row that the
single cell met (0.309 V).

Cause
-----
The single cell ran at up to 2.5 mA an emitter at the fast corners, where
high injection compressed its gain, so the fast corners swung less. Sixteen
emitters at 0.5 to 1 mA each do not compress, and the fast corners now have
the largest gain. The peak VCE into a VSWR 2 load, a binding row, and the
lowest VCE then move against each other: a lower collector (a longer load
feed or more current) lowers the peak and the lowest VCE alike.

Attempts
--------
Each line is ``signoff sim signoff/stork.toml output`` and ``output_load``
(four phases of VSWR 2) at fast_cold, wide, VTUNE 0.8 V, on the extracted
core of commit ac35832 with the two cells substituted in its netlist, and the
output at slow_hot, wide, VTUNE 0.2 V.

==================  ==========  ===============  ===============  ============
RT, load feed       Q3 current  Lowest VCE,      Peak VCE,        slow_hot
                    fast_cold   50 ohm           VSWR 2           output
==================  ==========  ===============  ===============  ============
447 ohm, 25 ohm     12.7 mA     0.294 V          1.529 V          -8.50 dBm
370 ohm, 25 ohm     14.5 mA     0.240 V          1.470 V          -8.30 dBm
370 ohm, 30 ohm     14.4 mA     0.205 V          1.398 V          -8.36 dBm
370 ohm, 35 ohm     14.2 mA     0.184 V          1.331 V          -8.44 dBm
==================  ==========  ===============  ===============  ============

No setting holds both 0.3 V and 1.5 V. The third line is built, so that the
binding VSWR row keeps about 0.1 V of margin, and the saturation row stays a
printed miss. A resistive shunt across the load would lower both the swing
and the slow_hot output, which keeps 1.5 dB over its row only.
