# Minocta

Minocta is an integer-N charge-pump PLL on ASAP7 FinFETs at 0.7 V that generates the forwarded clock of a chiplet's die-to-die PHY. From a 250 MHz reference it delivers eight phases, 45 degrees apart, at 4.0 GHz (3.5 and 3.0 GHz modes divide by 14 and 12). The oscillator is a four-stage ring of tail-less pseudo-differential cells with 32 switched-capacitor bands. The loop bandwidth is chosen by a noise budget from ngspice `.noise` and impulse-sensitivity runs.

```
 ref_in ─► refbuf ─► pfd ─ up/upb, dn/dnb ─► charge_pump ─► loop_filter ─ vctrl ─► ring ─► dts ×8 ─► phase_buffer ×16 ─► ph[7:0]
                      ▲                     cp_en, icp[5:0]  │ follower   preset, psel   ▲ band[4:0]      │ tap0, tap7
                      │                          bias ─ ibias, vload, vpreset[2:0]        │                ▼
                      └──── retimer (tap7) ◄──── divider ÷12/14/16 (div_rst, div_sel) ◄──────────────── tap0
```

## Results

The following table gives the figures of the runs made so far. Each names its run and its source: schematic means the xschem netlists with estimated wire loads (wire_scale 1), doubled wires means wire_scale 2, and model means an estimate from the noise budget. The datasheet (doc/datasheet.rst) has the full tables and the CPU time of each bench.

RESULTS_TABLE

Rows that are not met yet, and parts not built yet, are listed in signoff/pending with their reasons. The control logic (minocta_ctrl), the real-number model and the planted faults are not built yet.

## Set-up and use

The project needs ngspice 45 with OSDI, xschem, Python 3.11 with NumPy, SciPy, Matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`, and the `signoff` command. `signoff` judges the project: only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending.

The main job, the closed loop at the typical corner:

    make setup loop CORNER=tt

The tests, then the whole sign-off:

    make setup check

`.ci/run` installs what is missing and runs the second command. Other targets: `make netlist`, `make ring|divider|loop CORNER=ss WIRE_SCALE=2`, `make budget` (noise budget, writes model/filter.spice and the plots) and `make plots`.

## Layout of the repository

| Path | Contents |
|------|----------|
| xschem/ | Leaf cells as xschem schematics, the project's ASAP7 device symbols and xschemrc |
| spice/ | Upper levels as SPICE subcircuits: ring, clockgen (ring, converters, buffers) and core |
| scripts/netlist.py | Netlisting with the wire loads, into build/spice |
| benches/ | Command benches: ring, phases, divider, pfdcp, loop |
| minocta/ | Shared bench code: corners and runs, measurements, oscillator runs |
| model/ | Noise budget and the generated filter values |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, noise budget, design review, control-logic rules and design failure notes |
| tests/ | pytest tests of the measurement code; test inputs in tests/cases |
