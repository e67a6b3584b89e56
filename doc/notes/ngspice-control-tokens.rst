ngspice control loops
=====================

Three traps of the ngspice control language were met while writing the benches.

- A list item such as ``0p20`` is read as a number with a unit prefix, so a
  file named from it became ``wave_wide_0.txt``. Loop items now start with a
  letter (``wide_0p20``), and the value comes from an indexed vector.
- ``if $tag eq fine`` compares vectors, not strings, and failed with "vector
  wide is not available". Loops count their passes instead.
- ``ac lin 2`` between two frequencies gives one point. Benches use three
  points and read the first and the last.
