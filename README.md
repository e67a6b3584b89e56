# STORK

STORK is a 24 GHz push-push LC VCO for a body-worn contactless vital-sign radar in IHP SG13G2. A cross-coupled npn13G2 pair oscillates near 12 GHz. Its bases are driven from the opposite collectors through cap_cmim dividers, and the common node CN of the dividers cancels the fundamental and carries the second harmonic. A degenerated common-emitter npn13G2 buffer takes CN to a load inductor and couples the carrier into 50 ohm. The static pin RANGE selects a wide tuning range for FMCW ranging or a fine range for CW Doppler sensing.

```
              VDD ──┬──────────────────┬──────────────────┐
          tank inductor           buffer_bias        load inductor
          (Q 15, centre tap)           │ VBUF             │ BUFC
             TP │  │ TN                │                  │
   ┌────────────┴──┴───────────────────┴──────────────────┴───┐
   │ stork_core                                                 │
   │   core_pair      Q1 Q2, C1 C2 dividers, RB ─── CN          │
   │   varactor_pair  wide, control VWIDE                       │
   │   varactor_pair  fine, control VTUNE                       │
   │   range_switch   RANGE selects VTUNE or VPARK onto VWIDE   │
   │   buffer_stage   Q3, base at CN, RE ─── BUFC               │
   └──────────────────────────┬─────────────────────────────────┘
                              │ EN
                         tail_mirror ── IREF      output_network ── RFOUT
```

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.14 to 1.26 V | the only supply |
| VSS | ground | 0 V | ground and substrate |
| VTUNE | analog input | 0.2 to 1.0 V | tuning voltage, gate load only |
| RANGE | static input | VSS or VDD | low selects the wide range, high the fine range; an open pin reads low |
| IREF | current input | 85 to 125 uA into the pin, 100 uA nominal (measured range, see the datasheet) | reference of the tail mirror |
| RFOUT | RF output | 24.0 to 24.25 GHz | carrier into 50 ohm, AC-coupled |

## Results

Every figure below comes from one run of `signoff run signoff/stork.toml` (`bash .ci/run` on a clean clone, commit b33ed2b), with the drawn stork_core extracted by Magic (capacitance only, its identical fingers merged) and every other block as a schematic. Every bench feeds VDD through 0.1 ohm in series with 0.5 nH. The tank line, feed and EN loop inductance that extraction cannot see are estimates in `spice/stork.spice`. "Worst" is the worst value over the corners tt, slow_cold (ss, 1.14 V, -20 C) and fast_hot (ff, 1.26 V, 85 C), over VTUNE points and mismatch samples where the row has them.

| Row | Limit | Typical | Worst | Where |
|---|---|---|---|---|
| carrier, wide range, VTUNE 0.6 V | at least -10 dBm | -3.8 dBm at 23.62 GHz | -4.6 dBm | slow_cold |
| wide tuning range | at least 6 % | 8.1 % | 6.4 % | fast_hot |
| wide range at typical | 24.00 to 24.25 GHz covered | 23.16 to 25.12 GHz | | tt |
| fine tuning range | at least 250 MHz | 344 MHz | 281 MHz | fast_hot |
| fine over wide peak tuning gain | at most 0.25 | 0.168 | 0.179 | slow_cold |
| fine range at typical | contains 24.125 GHz | 23.958 to 24.302 GHz | | tt |
| output, wide range, VTUNE 0.2, 0.6, 1.0 V | at least -10 dBm | -6.2 dBm | -8.0 dBm | slow_cold, VTUNE 0.2 V |
| output, fine range, VTUNE 0.2, 0.6, 1.0 V | at least -10 dBm | -3.3 dBm | -5.0 dBm | slow_cold, VTUNE 0.2 V |
| peak VCE of every HBT | below 1.5 V at fast_hot | | 1.432 V | fast_hot, VTUNE 1.0 V |
| fundamental at the output, wide range, 8 samples at VTUNE 0.2, 0.6, 1.0 V | at most -15 dBc | | -38.1 dBc | tt, VTUNE 1.0 V |
| fundamental at the output, fine range, 8 samples at VTUNE 0.2, 0.6, 1.0 V | at most -15 dBc | | -40.4 dBc | tt, VTUNE 1.0 V |
| start-up, wide range, 8 samples, VTUNE 0.2 and 1.0 V | at least -13 dBm | | -8.5 dBm | slow_cold, VTUNE 0.2 V |
| start-up, fine range, 8 samples, VTUNE 0.2 and 1.0 V | at least -13 dBm | | -5.5 dBm | slow_cold, VTUNE 0.2 V |
| total power | at most 30 mW | 10.8 mW | | tt |
| phase noise at 1 MHz (stretch, Leeson estimate from .noise) | at most -92 dBc/Hz | -101.3 dBc/Hz | -100.7 dBc/Hz | slow_cold |
| model against the extracted transistors, wide range, VTUNE 0.2 to 1.0 V | within 1 % | 0.66 % | 0.97 % | slow_cold, VTUNE 0.6 V |
| model against the extracted transistors, fine range, VTUNE 0.2 to 1.0 V | within 1 % | 0.72 % | 0.82 % | slow_cold, VTUNE 0.6 V |

The mismatch samples draw one variation for each merged group of fingers, which overstates the length and width mismatch of the varactors and the range switch (see the note on extracted fingers).

The drawn core alone (`signoff run signoff/stork_core.toml` on commit dd63bfd, with the buffer of nine rppd) gives 1.4 dBm at 23.73 GHz at tt, 0.3 dBm at 23.41 GHz at slow_cold, 1.2 dBm at 24.28 GHz at fast_hot, -1.8 dBm at 23.25 GHz at slow_hot and 2.9 dBm at 24.31 GHz at fast_cold for the same carrier row, with zero DRC errors and an LVS match. The rows above come from the earlier buffer and were not run again.

Stretch rows that are printed as missed, each with its worst figure from the same run: the common-mode impedance of the tank over 22.5 to 25.9 GHz (41.3 ohm against a 60 ohm budget, slow_cold), the carrier at CN (52.2 mV against 65 mV, slow_cold, VTUNE 0.2 V), the output network's rejection of 12 GHz (6.5 dB against an 8 dB credit, slow_cold), and the saturation of the core pair at fast_hot (lowest VCE 0.137 V against 0.3 V, highest forward base-collector voltage 0.698 V against 0.5 V, VTUNE 1.0 V). The saturation budget is still missed after three recorded attempts (see the note on core saturation). The margin targets (output at least -8.5 dBm, every VCE at most 1.44 V, 150 MHz of fine range on each side of 24.125 GHz) are met.

The datasheet (`doc/datasheet.rst`) describes STORK for a chip designer, with its electrical characteristics over the corners, tuning curves, output power against VTUNE and application notes. The frequency model (`model/`, described in `doc/model.rst`) predicts the carrier from block simulations alone: the tank of `spice/inductors.spice` and `spice/stork.spice`, the leaf cells of stork_core driven by a floating sine across TP and TN, and the capacitance of the extracted core. The `model` bench compares it with the extracted transistors at five VTUNE points per range at every corner. The largest term it leaves out is the difference between the drawn and the schematic MOS varactors, which makes it read high where the varactors are steepest.

`signoff/pending` lists every open item, and CI prints it. The design review findings and the runs that cover them are in `doc/design_review.rst`, and each design failure met on the way has a short note in `doc/notes/`.

## Layout

`layout/stork_core.tcl` draws stork_core in Magic, mirrored about a vertical axis, with CN and Q3 on the axis. TP and TN enter at the top on TopMetal2 with the centre-tap VDD line between them. BUFC and VSS, a TopMetal1 strap, leave at the bottom on the axis, and EN leaves through two mirrored pins beside them. Every DC path is drawn for its current (see the note on current densities). The HBTs and the rppd resistors are the kit's KLayout PCells (`layout/pcell.py`), read into Magic as fixed GDS. `layout/varactor_pair.tcl` and `layout/range_switch.tcl` draw the tuning cells that the core places. `make layout` writes `build/layout/stork_core.gds`, and `make layout-picture` renders the picture below from it. `make extracted` writes the netlist that signoff extracts from it (`signoff extract`) and a copy in which the fingers of each MOS device are one instance with `m` (`layout/merge_devices.tcl`). Magic puts the area of a shared diffusion on one finger and writes zero on the others, and the kit's MOS subcircuits replace a zero with larger areas of their own, so the copy shares each device's extracted areas and perimeters equally over its fingers. `signoff/stork.toml` simulates that copy through the cell's `extracted` key, because it runs about four times faster (see the note on extracted fingers). `signoff/stork_core.toml` simulates signoff's own extraction, which keeps the overstated junction areas, while `signoff/stork.toml` simulates the merged copy.

![stork_core layout](doc/stork_core_layout.png)

The drawn core is 161.4 x 98.5 um, and signoff gives its area as 15,895 um2 (commit dd63bfd).

## Use

Two commands do the whole set-up on a fresh machine of this kind, from the project's root:

    make vco          # netlists and the drawn core, then the VCO at typical: carrier frequency and power
    bash .ci/run      # installs make, patch, numpy and pytest, then `make check`, as CI does

`make check` is the test command. It builds every netlist from the xschem sources and the drawn core from its Magic script, runs the tests of the measurement and model code (`make test`), runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending`. The whole `.ci/run` took 1934 s (32 minutes) on 8 cores on a clean clone of commit b33ed2b, while two or three other ngspice runs shared the machine: 1108 s for the rows of `signoff/stork.toml`, 705 s for its three faults and about 2 minutes for `signoff/stork_core.toml`. On commit 490d15b, under the same kind of load, it took 2347 s (1474 s, 734 s and about 2 minutes). Neither run shows the 30-minute aim met, and `signoff/pending` says so.

`signoff` is a tool that this project needs and does not contain. It is installed on the machines of this kind, together with xschem, ngspice, Magic, KLayout, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

`signoff/stork_core.toml` judges the drawn core alone: zero DRC errors in the kit's deck, an LVS match and the carrier row on its extraction, with the rest of the VCO as schematics. `signoff/stork.toml` judges every row of the specification on the whole VCO with the core extracted. Four faults are planted by patches in `tests/faults/`: the buffer load returned to VSS (caught by function_typical), the range switch's transmission gates on the wrong phase in both its schematic and its layout script (caught by wide_range), the fine pair's coupling capacitor mistyped in `spice/varactor_fine.spice` (caught by model_fine), and one C2 drawn at C1's size (caught by LVS of the drawn core).

`make model-curves` runs the model alone at every corner in 10 mV steps of VTUNE, in about 20 minutes on six cores, and writes `build/model/curves.csv` for the datasheet's tuning curves. `make datasheet-plots` redraws the datasheet's plots from a finished `signoff run`.

One bench at one corner is run with `signoff sim signoff/stork.toml BENCH --corner tt`. With `--schematic` the core's schematic is simulated instead, without its estimated wire loads, which went when the core was drawn. The startup and output benches probe the core's inner nets by their names in the extracted netlist (for example `xdut.xcore.xwide_gp`), so the startup bench runs on the extraction only.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: core_pair, varactor_pair, range_switch, buffer_stage, tail_mirror, buffer_bias, output_network |
| `spice/` | stork_core and stork, hand-written above the leaf cells, the fine varactor pair (varactor_pair at its fine sizes, kept in one place), and the lumped tank and load inductors |
| `layout/` | the Magic scripts of the drawn core and its tuning cells, the KLayout PCell generator, the picture script and the finger merge of the extracted netlist |
| `benches/` | ngspice decks, one per bench; `benches/post/measure.py` measures their waveforms |
| `signoff/` | the configurations of the VCO and of the drawn core, the locked limits and the pending list |
| `model/` | the frequency model and its command bench |
| `tests/` | tests of the measurement and model code, their input cases, and the planted faults |
| `doc/` | the datasheet, the model's documentation, the design review table and the design notes |
