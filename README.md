# Minocta

Minocta is an integer-N charge-pump PLL on ASAP7 FinFETs at 0.7 V that generates the forwarded clock of a chiplet's die-to-die PHY. From a 250 MHz reference it delivers eight phases, 45 degrees apart, at 4.0 GHz (3.5 and 3.0 GHz modes divide by 14 and 12). The oscillator is a four-stage ring of tail-less pseudo-differential cells with 32 switched-capacitor bands. The loop bandwidth is chosen by a noise budget from ngspice `.noise` and impulse-sensitivity runs.

```
 ref_in ─► refbuf ─► pfd ─ up/upb, dn/dnb ─► charge_pump ─► loop_filter ─ vctrl ─► ring ─► dts ×8 ─► phase_buffer ×16 ─► ph[7:0]
                      ▲                     cp_en, icp[5:0]  │ follower   preset, psel   ▲ band[4:0]      │ tap0, tap7
                      │                          bias ─ ibias, vload, vpreset[2:0]        │                ▼
                      └──── retimer (tap7) ◄──── divider ÷12/14/16 (div_rst, div_sel) ◄──────────────── tap0
```

## Results

The following table gives the figures of the last whole sign-off run, except where a row names another run. Each names its run and its source: schematic means the xschem netlists with estimated wire loads (wire_scale 1), doubled wires means wire_scale 2, model estimate means an estimate from device noise (model bench or noise budget), and model means the loop model after trim. The transistor loop takes over 30 CPU minutes a corner, so the loop bench uses two runs: a settling run from the 250 ps step with the ring and dividers behavioural, and 32 cycles on transistors started in lock from the end state of a 70 ns pump-off run. The datasheet (doc/datasheet.rst) has the full tables and the CPU time of each bench.

| Row (limit) | Figure | Run | Source | Status |
|---|---|---|---|---|
| Lock at tt, phase error (25 ps) | 1.12 ps | loop bench, transistor run started in lock, tt | schematic | met |
| Lock at tt, frequency error (100 ppm) | 25.9 ppm | loop bench, transistor run, tt | schematic | met |
| Lock at every corner, phase error (25 ps) | 1.12 ps tt, 2.19 ss, 1.38 ff | loop bench, transistor run | schematic | met |
| Lock at every corner, frequency error (100 ppm) | 25.9 ppm tt, 20.6 ss, 37.1 ff | loop bench, transistor run | schematic | met |
| Lock at ss, doubled wires (25 ps, 100 ppm) | 3.19 ps, 14.2 ppm | loop bench, transistor run, ss | doubled wires | met |
| Settling from a 250 ps step | 1.3 to 3.7 ps after 80 cycles | loop bench, settling run, every corner | schematic, behavioural ring and divider | information |
| Reference spur (-32 dBc) | -67.8 to -73.9 dBc | loop bench, transistor run, every corner | schematic, doubled wires at ss | met |
| Power at tt (12 mW, stretch 8 mW) | 1.16 mW | loop bench, transistor run, tt | schematic | met |
| Band coverage, low end (3.0 GHz) | 0.98 to 2.79 GHz | ring bench, every corner | schematic | met |
| Band coverage, high end (4.0 GHz) | 4.42 to 13.8 GHz | ring bench, every corner | schematic | met |
| Band coverage with doubled wires, low end (3.0 GHz) | 3.92 GHz at ss, 1.50 tt, 2.50 ff | ring bench, every corner | doubled wires | missed at ss |
| Band overlap (10%) | -9.3% at ss, 14.4% tt, 30.9% ff | ring bench | schematic | missed at ss |
| Ring start from common-mode states (0) | 0 | ring bench, every corner and wire scale | schematic | met |
| Divider headroom (5%) | at least 12.5% | divider bench, every corner | schematic | met |
| Divider wrong-ratio starts (0) | 0 | divider bench, every corner | schematic | met |
| Phase spacing (31.25 +- 3 ps) | 26.1 to 38.2 ps | phases bench, tt, ss and ff, 30 mismatch samples each | schematic | missed |
| Phase spacing with doubled wires | 26.5 to 37.7 ps | phases bench, every corner | doubled wires | missed |
| Duty cycle (48 to 52%) | 46.1 to 53.0% | phases bench, tt, ss and ff, 30 mismatch samples each | schematic | missed |
| Duty cycle with doubled wires | 44.3 to 52.3% | phases bench, every corner | doubled wires | missed |
| Static phase error (25 ps) | 20.45 ps at ss, 17.69 tt, 15.73 ff | pfdcp bench, tt, ss and ff, 30 mismatch samples each | schematic | met |
| Jitter, 10 kHz to 100 MHz (5 ps) | 7.54 ps tt, 9.16 ss, 6.19 ff (worst mode) | model bench, every corner | model estimate from device noise | missed |
| Crossover after trim (6 to 20 MHz) | 5.97 to 9.05 MHz tt, 5.94 to 9.37 ff; none at ss (mode 0 does not calibrate) | model bench, every mode and trim case | model | missed |
| Phase margin after trim (55 deg) | 56.2 deg tt, 50.5 ff; none at ss | model bench, every mode and trim case | model | missed at ff |
| Logic bench failures (0) | 0 of 44 cases | logic bench, minocta_ctrl around the real-number model | model with the RTL | met |
| Unknown outputs after reset (0) | 0 | logic bench, Icarus reset test | RTL | met |
| Cold start, relock, mode change (stretch 10 us) | at most 12.36, 12.60, 12.35 us | model bench, every corner, longest of the three modes | model with the RTL | stretch missed |

Rows that are not met yet, and parts not built yet, are listed in signoff/pending with their reasons. The control logic (minocta_ctrl) and its real-number model are built. The logic bench runs them together, and the model bench fits the model to block runs at every corner (doc/model_bench.rst). The comparison of the model with the transistor loop, two of the four planted faults and the logic's OpenROAD flow are not built yet.

## Set-up and use

The project needs ngspice 45 with OSDI, xschem, Icarus Verilog 13, Verilator 5, Python 3.11 with NumPy, SciPy, Matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`, and the `signoff` command. `signoff` judges the project: only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending.

The main job, the closed loop at the typical corner:

    make setup loop CORNER=tt

The tests, then the whole sign-off:

    make setup check

`.ci/run` installs what is missing and runs the second command. Other targets: `make netlist`, `make ring|phases|divider|pfdcp|loop CORNER=ss WIRE_SCALE=2`, `make loop-long` (the loop bench with 64 transistor cycles), `make budget` (noise budget, writes model/filter.spice and the plots), `make lint` (Verilator on rtl/), `make logic` (the logic bench), `make model CORNER=ss` (the model bench) and `make plots`. `python3 model/run_model.py --params FILE` gives the model's cold-start, relock and mode-change times.

## Layout of the repository

| Path | Contents |
|------|----------|
| xschem/ | Leaf cells as xschem schematics, the project's ASAP7 device symbols and xschemrc |
| spice/ | Upper levels as SPICE subcircuits: ring, clockgen (ring, converters, buffers) and core |
| scripts/netlist.py | Netlisting with the wire loads, into build/spice |
| rtl/ | Control logic minocta_ctrl in SystemVerilog |
| benches/ | Command benches: ring, phases, divider, pfdcp, model, loop, logic (its testbenches in benches/logic) |
| minocta/ | Shared bench code: corners and runs, measurements, oscillator runs |
| model/ | Real-number SystemVerilog model of the loop, noise budget and the generated filter values |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, noise budget, design review, control-logic rules and design failure notes |
| tests/ | pytest tests of the measurement code and the logic; test inputs in tests/cases, planted faults in tests/faults |
