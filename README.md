# STORK

STORK is a 24 GHz push-push LC VCO for a body-worn contactless vital-sign radar in IHP SG13G2. A cross-coupled npn13G2 pair oscillates near 12 GHz. Its bases are driven from the opposite collectors through cap_cmim dividers, and the common node CN of the dividers cancels the fundamental and carries the second harmonic. A degenerated common-emitter npn13G2 buffer takes CN to a load inductor and couples the carrier into 50 ohm. The static pin RANGE selects a wide tuning range for FMCW ranging or a fine range for CW Doppler sensing. A prescaler on its own supply VDDD takes the half carrier from the tank and divides it by 32 into DIV32, and stork_ctrl, the IP's only logic, divides DIV32 by 2, 4, 8 or 16 into DIVOUT, the carrier over 64 to 512 for a synthesiser loop's phase detector, as the pins DIV[1:0] select.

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

   TP TN ── divider_tap ── divider_stage x4 (12, 6, 3, 1.5 GHz in) ── cml_to_cmos ── DIV32   (all on VDDD)
                                                                                     │
                           DIV[1:0], RESET_N ── digital_input ── stork_ctrl ── divout_driver ── DIVOUT
```

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.14 to 1.26 V | supply of the VCO |
| VDDD | supply | 1.14 to 1.26 V, as VDD | supply of the prescaler and stork_ctrl, with 5 pF of its own decoupling |
| VSS | ground | 0 V | ground and substrate |
| VTUNE | analog input | 0.2 to 1.0 V | tuning voltage, gate load only |
| RANGE | static input | VSS or VDD | low selects the wide range, high the fine range; an open pin reads low |
| IREF | current input | 100 uA into the pin; at 90 uA the wide-range output at slow_hot fails the -10 dBm row (see the datasheet, section IREF) | reference of the tail mirror |
| RFOUT | RF output | 24.0 to 24.25 GHz | carrier into 50 ohm, AC-coupled; any load within VSWR 2, never open while VDD is up |
| DIVOUT | CMOS output on VDDD | VSS to VDDD | the carrier over 64, 128, 256 or 512, into one CMOS gate and 50 fF; low in reset |
| DIV[1:0] | static inputs on VDDD | VSS or VDDD | ratio select, 0 for the carrier over 64 to 3 for 512; an open pin reads low |
| RESET_N | input on VDDD | VSS or VDDD | low holds stork_ctrl in reset with DIVOUT low; an open pin reads low |

## Results

Every figure below comes from one run of `signoff run signoff/stork.toml` (`bash .ci/run` on a clean clone, commit d137002), with the drawn stork_core extracted by Magic (capacitance only, its fingers merged, its varactors' junctions as drawn and the measured resistance of its RF wiring put in; see the section Layout), stork_ctrl as the kit's transistor netlists of its synthesised cells and every other block as a schematic. Every bench feeds VDD and VDDD each through 0.1 ohm in series with 0.5 nH. The tank line, feed, centre-tap and EN loop inductance and the line, feed and centre-tap loss that extraction cannot see are estimates in `spice/stork.spice`. Limit is the specification's. Typical is the figure at tt and VTUNE 0.6 V, or at the point that the row names, and for a figure taken over the whole VTUNE span (a tuning range, a gain ratio or the model's error) it is that figure at tt. Worst is the worst value over the five corners of the lock, tt, slow_cold (ss, 1.14 V, -20 C), fast_hot (ff, 1.26 V, 85 C), slow_hot (ss, 1.14 V, 85 C) and fast_cold (ff, 1.26 V, -20 C), and over the VTUNE points and mismatch samples that the row has. Where gives the corner and VTUNE point of the worst value, or tt for a row that is judged at tt alone. Every row runs with the prescaler's tap and first stage on the tank, the first stage loaded by the second stage's clock inputs as series RC (note on the prescaler front's load), and the divider, vco, power and startup benches with the whole prescaler. stork_ctrl runs as transistors in the power bench and in the divider bench's third pass, which reads DIVOUT, and the other whole-prescaler runs load DIV32 with the input stage of its clock pins alone (note on stork_ctrl as transistors). The buffer is two cells of eight emitters with a replica bias of one sixteenth, a 30 ohm load feed and a 300 pH load (design review, section Output stage with two cells and a replica bias, and the note on the load inductor's retune). The core was redrawn for the series resistance of its RF paths, and the tank re-centred on it with CT, VPARK and the tank coupling (k = 0.45; notes on the wiring's cost and on the varactor junctions).

| Row | Limit | Typical | Worst | Where |
|---|---|---|---|---|
| carrier, wide range, VTUNE 0.6 V | at least -10 dBm | -3.0 dBm at 23.54 GHz | -6.0 dBm | slow_hot |
| wide tuning range | at least 6 % | 8.6 % | 7.0 % | fast_hot |
| wide range at typical | 24.00 to 24.25 GHz covered | 23.207 to 25.287 GHz | | tt |
| fine tuning range | at least 250 MHz | 335 MHz | 271 MHz | fast_hot |
| fine over wide peak tuning gain | at most 0.25 | 0.160 | 0.163 | slow_cold |
| fine range at typical | contains 24.125 GHz | 23.959 to 24.294 GHz | | tt |
| output, wide range, VTUNE 0.2, 0.6, 1.0 V | at least -10 dBm | -3.0 dBm | -9.2 dBm | slow_hot, VTUNE 0.2 V |
| output, fine range, VTUNE 0.2, 0.6, 1.0 V | at least -10 dBm | -2.0 dBm | -6.0 dBm | slow_hot, VTUNE 0.2 V |
| peak VCE of every HBT, VTUNE 0.2 to 1.0 V in 0.1 V steps | below 1.5 V at fast_hot | | 1.147 V | fast_hot, VTUNE 0.9 V |
| fundamental at the output, wide range, 8 samples at VTUNE 0.2, 0.6, 1.0 V | at most -15 dBc | | -37.8 dBc | tt, VTUNE 1.0 V |
| fundamental at the output, fine range, 8 samples at VTUNE 0.2, 0.6, 1.0 V | at most -15 dBc | | -40.4 dBc | tt, VTUNE 1.0 V |
| start-up, wide range, 8 samples, VTUNE 0.2 and 1.0 V | at least -13 dBm | | -7.8 dBm | slow_cold, VTUNE 0.2 V |
| start-up, fine range, 8 samples, VTUNE 0.2 and 1.0 V | at least -13 dBm | | -5.0 dBm | slow_cold, VTUNE 0.2 V |
| total power, VDD, VDDD and IREF, stork_ctrl running | at most 30 mW | 26.6 mW | | tt |
| phase noise at 1 MHz (stretch, Leeson estimate from .noise) | at most -92 dBc/Hz | -99.0 dBc/Hz | -98.3 dBc/Hz | slow_hot |
| model against the extracted transistors, wide range, VTUNE 0.2 to 1.0 V | within 1 % | 0.52 % | 0.77 % | slow_cold |
| model against the extracted transistors, fine range, VTUNE 0.2 to 1.0 V | within 1 % | 0.11 % | 0.29 % | fast_hot |
| carrier at RFOUT over DIV32, both ranges, VTUNE 0.2 and 1.0 V | 31.98 to 32.02 | 32.000 | 31.999 | slow_cold |
| carrier at RFOUT over DIVOUT, DIV 0, wide range, VTUNE 0.2 and 1.0 V | 63.95 to 64.05 | 64.000 | 63.995 | fast_hot, VTUNE 0.2 V |
| stork_ctrl against its behavioural model in Icarus, RTL and gate-level netlist | 0 failures | 0 | | |
| stork_ctrl's outputs unknown after reset, in Icarus | 0 | 0 | | |
| DRC violations of the routed stork_ctrl | 0 | 0 | | |
| worst setup slack of stork_ctrl, 1.1 ns, 5 % derate | at least 0 ns | | +0.072 ns | slow Liberty corner |
| worst hold slack of stork_ctrl, 5 % derate | at least 0 ns | | +0.112 ns | fast Liberty corner |

The project adds binding rows of its own, from the same run: every HBT's peak VCE at most 1.5 V at fast_cold over the nine VTUNE points (1.318 V, VTUNE 0.8 V), with RFOUT into VSWR 2 at four phases (100, 40 + 30j, 25 and 40 - 30j ohm) at both fast corners (1.434 V, fast_cold, VTUNE 0.8 V; 1.241 V at fast_hot, VTUNE 0.9 V), Q3's collector current at most 0.3 mA for each of its 80 collector contacts at both fast corners (0.205 mA, fast_hot), the varactors' peak gate-to-channel and gate-to-bulk voltage at most 1.65 V, the thin-oxide rating, at both fast corners (1.518 V, fast_cold, VTUNE 1.0 V), and the drawn core's wiring within the budgets of the section Layout (the worst cut of its RF paths at 0.11 of its rating). For the prescaler they hold DIV32's duty cycle within 40 to 60 % (49.72 to 50.37 %) and that of cml_to_cmos driven alone, loaded by the input stage of stork_ctrl's 19 clock pins, within 5 % of 50 % (at most 1.0 %, slow_cold, at 0.35 and 0.81 GHz, without mismatch; design review B3), the largest divider product at RFOUT within 2 GHz of the carrier at most -30 dBc (-88.3 dBc, slow_hot, VTUNE 1.0 V), the ratio's error 13 to 21 ns after power-on within 0.1 % for every start-up sample at slow_cold (at most 0.0107 %), the current from VDDD at most 6 mA at tt with stork_ctrl running (5.89 mA, 0.35 mA above commit 54b9457, whose benches loaded DIV32 with the clock inverters of four flip-flops in place of stork_ctrl), the tap's load at most 10 fF and 0.1 mS per side (4.75 fF and 0.033 mS), and the first stage dividing with at most 150 mV per side over 10.5 to 13.5 GHz (127.8 mV, fast_hot, 10.5 GHz). stork_ctrl's own rows come from its command benches: ctrl_rtl runs the self-checking bench and the reset test in Icarus on the RTL and on the gate-level netlist of its synthesis, and ctrl_flow runs the kit's stock OpenROAD flow, which places 51 cells (19 flip-flops, 1300.9 um2 of cells) and routes them with no violation. The output spans 9.8 dB over the five corners, both ranges and the VTUNE points of the output rows (-9.16 dBm at slow_hot, wide, VTUNE 0.2 V, to +0.65 dBm at fast_cold, wide, VTUNE 1.0 V), which is above the 6 dB that the architecture aims at and stands on the pending list with its attempts. The buffer carries 7.60 to 16.45 mA at its DC point with its collector fed as in the VCO, 15.98 to 16.06 times the replica's current (`buffer_dc`, the buffer and its bias as schematics). After power-on at slow_cold the carrier settles within 2 MHz of its final value 10.1 to 14.6 ns after the supply ramp starts in the wide range and 15.8 to 17.0 ns in the fine range, and DIV32 within 0.1 % of the carrier over 32 from 10.0 to 13.3 ns (startup bench; the datasheet's wake-up table).

The mismatch samples draw one variation for each merged group of fingers, which overstates the length and width mismatch of the varactors and the range switch (see the note on extracted fingers).

The drawn core alone (`signoff run signoff/stork_core.toml`, same run, with signoff's own extraction, without the wiring resistance, and the whole prescaler in the vco bench) gives -3.5 dBm at 23.65 GHz at tt, -3.5 dBm at 23.47 GHz at slow_cold, -4.0 dBm at 24.14 GHz at fast_hot, -5.8 dBm at 23.27 GHz at slow_hot and -2.1 dBm at 24.15 GHz at fast_cold for the same carrier row (frequencies as the vco bench's 3 ps step reads them, about 0.4 % low), with zero DRC errors and an LVS match, and ends in SIGNOFF PASS.

Stretch rows that are printed as missed, each with its worst figure from the same run: the varactor oxide against the 1.5 V budget in the section Operating point and budgets of the STORK architecture (1.518 V, fast_cold, VTUNE 1.0 V), the common-mode impedance of the tank over 22.5 to 25.9 GHz (38.1 ohm against a 60 ohm budget, slow_cold), the carrier at CN (25.2 mV against 65 mV, slow_cold, VTUNE 0.2 V, a budget that assumed the earlier buffer's gain of 2.6), the saturation of the core pair at the fast corners (lowest VCE 0.203 V against 0.3 V at fast_hot, highest forward base-collector voltage 0.657 V against 0.5 V at fast_cold, both at VTUNE 1.0 V) and of Q3 (lowest VCE 0.255 V against 0.3 V, fast_cold, VTUNE 1.0 V; note on the buffer's saturation), the clock that the divider tap gives the first stage (68 mV per side against the architecture's 150 mV, slow_cold; design review P1, and `tap_clock` on the pending list), Q3's peak VCE with RFOUT open (1.675 V, fast_cold, VTUNE 0.8 V, against 1.5 V; design review OS2), the load pulling over the four VSWR 2 phases (66.4 MHz peak to peak at tt against 25 MHz), the replica ratio's spread under mismatch (sigma 5.9 % of the mean over eight samples at tt against 3.3 %; design review OS3), the supply pushing (-3077 MHz/V wide and -1683 MHz/V fine at tt against 590 MHz/V) and the phase noise that 30 nV/rtHz on VDD adds through it (-83.7 and -88.9 dBc/Hz against -98 dBc/Hz; design review R28), and the output margin target in the wide range (-9.16 dBm at slow_hot, VTUNE 0.2 V, against -8.5 dBm, which the wiring resistance costs; note on the wiring's cost). The saturation budget of the core pair is still missed after three recorded attempts (see the note on core saturation). Met among the new ones: the tank's common-mode resonance (22.1 GHz at slow_cold against at least 21.7 GHz, with k = 0.45), the return loss at RFOUT (11.7 dB at tt, small signal), the replica ratio at five corners (15.98 to 16.06 against 16 +- 10 %), and the second harmonic near 48 GHz at RFOUT (at most -24.1 dBc, fast_hot). The other margin targets at all five corners (fine-range output at least -8.5 dBm, every VCE at most 1.44 V) and 150 MHz of fine range either side of 24.125 GHz at tt (23.959 and 24.294 GHz) are met. The IREF stretch rows run in `make margins`. In the run of commit 678baaf the wide-range output at 80 uA missed (-11.17 dBm at slow_hot, VTUNE 0.2 V; design review OS1), and the fine-range output at 80 uA (at least -7.86 dBm, slow_hot) and the peak VCE and varactor oxide at 120 uA (1.435 V and 1.593 V, fast_cold) were met. The tolerance rows of the tank, the EN loop and 1 nH of supply wiring now run in `make margins`, and their last figures, from the run of commit 0dfea92 before the prescaler, are in the datasheet.

The datasheet (`doc/datasheet.rst`) describes STORK for a chip designer, with its electrical characteristics over the corners, tuning curves, output power against VTUNE and application notes. The frequency model (`model/`, described in `doc/model.rst`) predicts the carrier from block simulations alone: the tank of `spice/inductors.spice` and `spice/stork.spice`, the leaf cells of stork_core driven by a floating sine across TP and TN, and the capacitance of the extracted core. The `model` bench compares it with the extracted transistors at five VTUNE points per range at every corner. The largest term it leaves out is the difference between the drawn varactors, 93 devices of one finger, and the schematic's one device of 93 fingers, which makes it read low at VTUNE 0.2 V and high at 1.0 V in the wide range (hand runs of the drawn core at the model's drive on commit 1e23b8e, in the model's documentation).

`signoff/pending` holds every binding row that is not met, every row, cell and fault of the specification that is not built yet, and the project's own open items. Rows have keys of the form `stork:spec:NAME`, and the other items keys with no colon. CI prints the list. Stretch rows that are printed as missed gate nothing and are not on it. The paragraph on stretch rows above lists them instead. The design review findings and the runs that cover them are in `doc/design_review.rst`, and each design failure met on the way has a short note in `doc/notes/`.

## Layout

`layout/stork_core.tcl` draws stork_core in Magic, mirrored about a vertical axis, with CN on the axis between the buffer's two cells Q3A and Q3B, which are mirror images, each under four of the eight RE segments. TP and TN enter at the top on TopMetal2 with the centre-tap VDD line between them. BUFC and VSS, a TopMetal1 strap, leave at the bottom on the axis, and EN leaves through two mirrored pins beside them. Every DC path is drawn for its current (see the note on current densities). The HBTs and the rppd resistors are the kit's KLayout PCells (`layout/pcell.py`), read into Magic as fixed GDS. `layout/varactor_pair.tcl` and `layout/range_switch.tcl` draw the tuning cells that the core places. `make layout` writes `build/layout/stork_core.gds`, and `make layout-picture` renders the picture below from it. `make extracted` writes the netlist that signoff extracts from it (`signoff extract`) and a copy in which the fingers of each MOS device are one instance with `m` (`layout/merge_devices.tcl`). Magic puts the area of a shared diffusion on one finger and writes zero on the others, and the kit's MOS subcircuits replace a zero with larger areas of their own, so the copy shares each device's extracted areas and perimeters equally over its fingers. `signoff/stork.toml` simulates the merged copy, with the junctions and wiring resistance below put in, through the cell's `extracted` key, because it runs about four times faster (see the note on extracted fingers). `signoff/stork_core.toml` simulates signoff's own extraction, which keeps the overstated junction areas and holds no wiring resistance.

The sign-off's extraction is capacitance only, so the series resistance of the RF wiring is measured on the GDS and put into the simulated netlist. `make layout-resistance` runs the wiring bench (`benches/wiring.py`), which extracts each net of the drawn core with KLayout's resistance extractor and prints the resistance of each RF path at 85 C, its coefficient from 27 C and the worst current of one cut against its DC rating (note on the wiring bench). The `wiring` rows of `signoff/stork.toml` hold each path to the budget of the architecture's section Layout (figures of the drawn layout from the wiring bench in the clean-clone run of commit d137002):

| Path | Resistance | Budget | Resistor in the simulated core, between |
|---|---|---|---|
| each varactor pair, gate node to gate node through the channels | 0.600 ohm wide, 0.884 ohm fine | 1.0 ohm | the bottom plate of each coupling capacitor and the gates, and each half's source and drain and the control net on the axis |
| each TP and TN bridge to the top plate of its C1 | 0.109 ohm | 0.25 ohm | TP (TN) and the top plate of C1B (C1A) |
| each C1 top plate to the CT beside it | 0.056 ohm | 0.10 ohm | the top plate of C1B (C1A) and the bottom plate of CTB (CTA) |
| each base, C2 top plate to C1 bottom plate | 0.093 ohm | 0.15 ohm | the top plate of C2A (C2B) and the rest of b1 (b2) |
| each emitter bar to the axis | 0.303 ohm, and 0.282 ohm in the kit's HBT cell | 0.40 ohm | each emitter and EN |

`make extracted` writes signoff's extraction, a copy with the fingers of each MOS device merged (`layout/merge_devices.tcl`), that copy with each varactor's source and drain junction as drawn (`layout/set_junctions.tcl`, because Magic adds the control node's Metal1 to one finger's junction; note on the varactor junctions), and that one with the resistor of each path, at its 27 C value with its temperature coefficient (`layout/add_wiring.tcl`). `signoff/stork.toml` simulates the last, `build/merged/stork_core.spice`; `-D core=build/merged/stork_core.plain.spice` runs a bench without the wiring resistance. At slow_hot, wide, VTUNE 0.2 V the resistance costs 1.25 dB of output, and each group of paths more than a tenth of the row's margin (note on the wiring's cost).

![stork_core layout](doc/stork_core_layout.png)

The drawn core is 161.4 x 117.3 um, and signoff gives its area as 19,203 um2 (`signoff run signoff/stork_core.toml --only drc,lvs` on the tree of this layout). The redraw for the wiring resistance made it 19 um taller, for the taller band of the bridges, and 2 um wider, for the varactor pairs. The kit's deck as signoff runs it does not report the space beside a wide line (M1.e, M2.e, M5.f) at three places of the core, which a probe run here by hand did find; those spaces now meet the rules (note on spaces beside wide lines).

stork_ctrl is placed and routed by the kit's stock OpenROAD flow (`rtl/flow/`) in a die of 140 x 140 um, which the kit's power ring needs, with its cells in the middle of the 100 x 100 um core and fill around them. `make ctrl-flow` and `make ctrl-picture` on the tree of commit 6e5464d made the picture below.

![stork_ctrl routed](doc/stork_ctrl_layout.png)

## Use

Two commands do the whole set-up on a fresh machine of this kind, from the project's root:

    make vco          # netlists, stork_ctrl's netlist and the drawn core, then the VCO at typical: carrier frequency and power
    bash .ci/run      # installs make, patch, tcllib, time, numpy and pytest, then `make check`, as CI does

`make check` is the test command. It builds every netlist from the xschem sources, stork_ctrl's transistor netlist from its RTL and the drawn core from its Magic script, then runs `signoff run signoff/stork.toml` whole and, beside it, the tests of the measurement and model code (`make test`, which builds the drawn core first, because one test holds the VCO benches' start, `benches/vco_start.spice`, to the device names of the simulated core) and `signoff run` of every other configuration in `signoff/`, whose logs it prints after it, and prints `signoff/pending`. The whole `.ci/run` was timed on clean clones with an empty HOME and `../shared` beside them, each alone on one machine (`/usr/bin/time -v`, user plus system). In one session on its 8 cores, one right after the other, commit d994fec took 1399 s and 146.9 CPU-minutes and commit 803bb55 1105 s and 120.9 CPU-minutes, 0.82 of d994fec, above the 0.75 aimed at (pending item `ci_cost`). The machine's speed moves by up to a third within a day, so only such pairs are compared: in an earlier session commit edec097, the first with stork_ctrl, took 2524 s and 245.4 CPU-minutes and commit 7b7df8a, with the benches of d994fec, 1716 s and 181.3. Every row, corner, mismatch sample and VTUNE point stays, and every binding figure lies within a tenth of its margin of the run before, except the peak VCE at fast_cold, which the output bench had read from an extrapolated first row (note on the cost of the sign-off, which gives the CPU time of every bench). In a later session, on the same 8 cores, commit fc49611 took 1216 s and 136.1 CPU-minutes and commit d137002, with the spaces beside wide lines and the VCO benches' start, 1226 s and 136.3 CPU-minutes, 1.00 of it. Under `taskset -c 0,1` commit 803bb55 passed in 3586 s (59.8 minutes) and 117.6 CPU-minutes, within the 75 minutes aimed at there. In an earlier session a clean clone of commit f8015ef, whose benches are those of 7b7df8a, passed the same way in 6333 s (105.5 minutes) and 204.3 CPU-minutes.

`signoff` is a tool that this project needs and does not contain. It is installed on the machines of this kind, together with xschem, ngspice, Magic, KLayout, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

`signoff/stork_core.toml` judges the drawn core alone: zero DRC errors in the kit's deck, an LVS match and the carrier row on its extraction, with the rest of the VCO as schematics. `signoff/stork.toml` judges every row of the specification on the whole VCO with the core extracted. Six faults are planted by patches in `tests/faults/`: the buffer load returned to VSS instead of its feed (caught by function_typical), the range switch's transmission gates on the wrong phase in both its schematic and its layout script (caught by wide_range_typical), the fine pair's coupling capacitor mistyped in `spice/varactor_fine.spice` (caught by model_fine_typical), the fourth divider stage wired to the second stage's outputs in `spice/prescaler.spice` (caught by prescaler_wide_typical, which runs at VTUNE 0.2 V alone), stork_ctrl's ratio select decoded one code step off in `rtl/stork_ctrl.sv`, so that code 1 gives the carrier over 64 (caught by ctrl_bench), and one C2 drawn at C1's size (caught by LVS of the drawn core). A planted fault reruns its row at each of the row's corners, so the three faults of the VCO's circuit name rows of the project's own that hold wide_range, model_fine and prescaler_wide at tt alone. Each fault moves its figure alike at every corner.

`make margins` runs the tolerance rows of `margins/stork.toml` at the corners and points that they name (1 nH of supply wiring at five corners, half and twice the EN loop inductance, the tank coupling at k - 0.05 and k + 0.05 and twice the tank's line loss at slow_hot and slow_cold) and writes each row's verdict to `build/margins/rows.txt`. They are stretch rows, too long for CI, and their figures in the datasheet come from the run that it names.

`make model-curves` runs the model alone at every corner in 10 mV steps of VTUNE and writes `build/model/curves.csv` for the datasheet's tuning curves. It ran at tt, slow_cold and fast_hot on commit 7eafec5 (2136 s and 197 CPU-minutes on 8 cores), before the target covered all five corners, which the datasheet's plot needs, so the datasheet's curves still come from the earlier model run that they name. `make sensitivity-curve` runs the first stage's sensitivity search at all eleven frequencies from 8 to 16 GHz at every corner into `build/sensitivity/runs`, where CI runs only the three frequencies of the row (note on the sensitivity curve). `make datasheet-plots` redraws the datasheet's plots from a finished `signoff run` and that curve.

`make ctrl-netlist` synthesises stork_ctrl with Yosys onto the kit's cells (`rtl/synth.tcl`) and writes its gate-level netlist as Verilog, for Icarus, and as one SPICE subcircuit over the kit's cell subcircuits in their own pin order (`rtl/spice_netlist.tcl`), into `build/ctrl/`. `make ctrl-flow` runs the kit's stock OpenROAD flow on stork_ctrl into `build/ctrl/flow` (about 2 minutes on one core; `NUM_CORES` sets more), `make ctrl-picture` renders the routed block into `doc/stork_ctrl_layout.png`, and `make ctrl-gates` runs the transistor netlist through its pin cells at every code and corner (about 2.5 CPU-minutes a corner), which CI does not.

One bench at one corner is run with `signoff sim signoff/stork.toml BENCH --corner tt`. With `--schematic` the core's schematic is simulated instead, without its estimated wire loads, which went when the core was drawn. The startup and output benches probe the core's inner nets by their names in the extracted netlist (for example `xdut.xcore.xwide_gp`), so both run on the extraction only.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: core_pair, varactor_pair, range_switch, buffer_stage, tail_mirror, buffer_bias, output_network, divider_tap, divider_stage, cml_to_cmos, and the pin cells of stork_ctrl, digital_input and divout_driver |
| `rtl/` | stork_ctrl in SystemVerilog, its Yosys script, the Tcl step that writes its gate-level netlist as SPICE over the kit's cells (`make ctrl-netlist`, into `build/ctrl/`), and the configuration, SDC and script of the stock OpenROAD flow (`rtl/flow/`) |
| `spice/` | stork_core and stork, hand-written above the leaf cells, the fine varactor pair (varactor_pair at its fine sizes, kept in one place), the prescaler (its four stages at their sizes, its front and the whole chain), the input stage of stork_ctrl's clock pins for the runs that read no DIVOUT, and the lumped tank and load inductors |
| `layout/` | the Magic scripts of the drawn core and its tuning cells, the KLayout PCell generator, the picture script and the finger merge of the extracted netlist |
| `benches/` | ngspice decks, one per bench; `benches/post/measure.py` measures their waveforms; stork_ctrl's Icarus benches in `benches/ctrl_rtl/`, which `benches/ctrl_rtl.tcl` runs on the RTL and the gate-level netlist |
| `signoff/` | the configurations of the VCO and of the drawn core, the locked limits and the pending list |
| `margins/` | the tolerance rows that `make margins` runs outside CI |
| `model/` | the frequency model and its command bench |
| `tests/` | tests of the measurement and model code, their input cases, and the planted faults |
| `doc/` | the datasheet, the model's documentation, the design review table and the design notes |
