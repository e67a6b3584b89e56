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
| IREF | current input | 100 uA into the pin | reference of the tail mirror |
| RFOUT | RF output | 24.0 to 24.25 GHz | carrier into 50 ohm, AC-coupled |

## Results

Every figure below comes from one run of `signoff run signoff/stork.toml` on the schematic netlists with estimated wire loads (no layout yet). "Worst" is the worst value over the corners tt, slow_cold (ss, 1.14 V, -20 C) and fast_hot (ff, 1.26 V, 85 C), over VTUNE points and mismatch samples where the row has them.

| Row | Limit | Typical | Worst | Where |
|---|---|---|---|---|
| carrier, wide range, VTUNE 0.6 V | at least -10 dBm | -5.4 dBm at 23.71 GHz | -6.4 dBm | slow_cold |
| wide tuning range | at least 6 % | 9.3 % | 7.7 % | fast_hot |
| wide range at typical | 24.00 to 24.25 GHz covered | 23.19 to 25.45 GHz | | tt |
| fine tuning range | at least 250 MHz | 355 MHz | 301 MHz | fast_hot |
| fine over wide peak tuning gain | at most 0.25 | 0.149 | 0.155 | slow_cold |
| fine range at typical | contains 24.125 GHz | 23.99 to 24.35 GHz | | tt |
| output, wide range, VTUNE 0.2, 0.6, 1.0 V | at least -10 dBm | -7.1 dBm | -9.5 dBm | slow_cold, VTUNE 0.2 V |
| output, fine range, VTUNE 0.2, 0.6, 1.0 V | at least -10 dBm | -4.9 dBm | -6.7 dBm | slow_cold, VTUNE 0.2 V |
| peak VCE of every HBT | below 1.5 V at fast_hot | | 1.461 V | fast_hot, VTUNE 1.0 V |
| fundamental at the output, worst of 8 samples | at most -15 dBc | -42.3 dBc | -42.3 dBc | tt |
| start-up, wide range, 8 samples, VTUNE 0.2 and 1.0 V | at least -13 dBm | | -10.4 dBm | slow_cold |
| start-up, fine range, 8 samples, VTUNE 0.2 and 1.0 V | at least -13 dBm | | -7.3 dBm | slow_cold |
| total power | at most 30 mW | 11.6 mW | | tt |
| phase noise at 1 MHz (stretch, Leeson estimate from .noise) | at most -92 dBc/Hz | -100.7 dBc/Hz | -100.1 dBc/Hz | slow_cold |
| model against transistors | within 1 % | not built | | |
| RANGE left open (stretch) | VWIDE follows VTUNE | 0.300 V at VTUNE 0.3 V | 0.300 V | every corner |

The frequency model, the drawn core and the datasheet are not built yet. `signoff/pending` lists them and every other open item, and CI prints it. The design review findings and the runs that cover them are in `doc/design_review.rst`, and each design failure met on the way has a short note in `doc/notes/`.

## Use

Two commands do the whole set-up on a fresh machine of this kind, from the project's root:

    make vco          # netlists, then the VCO at typical: carrier frequency and power
    bash .ci/run      # installs make, patch, numpy and pytest, then `make check`, as CI does

`make check` is the test command. It builds every netlist from the xschem sources, runs the tests of the measurement code (`make test`), runs `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending`. The whole run took about 4 minutes on 8 cores.

`signoff` is a tool that this project needs and does not contain. It is installed on the machines of this kind, together with xschem, ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

One bench at one corner is run with `signoff sim signoff/stork.toml BENCH --corner tt`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: core_pair, varactor_pair, range_switch, buffer_stage, tail_mirror, buffer_bias, output_network |
| `spice/` | stork_core and stork, hand-written above the leaf cells, the fine varactor pair (varactor_pair at its fine sizes, kept in one place), and the lumped tank and load inductors |
| `benches/` | ngspice decks, one per bench; `benches/post/measure.py` measures their waveforms |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their input cases and the planted circuit fault |
| `doc/` | the design review table and the design notes |
