# Minocta

Minocta is an integer-N charge-pump PLL on ASAP7 FinFETs at 0.7 V that generates the forwarded clock of a chiplet's die-to-die PHY. From a 250 MHz reference it delivers eight phases, 45 degrees apart, at 4.0 GHz (3.5 and 3.0 GHz modes divide by 14 and 12). The oscillator is a four-stage ring of tail-less pseudo-differential cells with 64 switched-capacitor bands. The control logic finds the band, measures the oscillator gain and sets the pump current from it. The loop bandwidth is chosen by a noise budget from ngspice `.noise` and impulse-sensitivity runs.

```
 ref_in ─► refbuf ─► pfd ─ up/upb, dn/dnb ─► charge_pump ─► loop_filter ─ vctrl ─► ring ─► dts ×8 ─► phase_buffer ×16 ─► ph[7:0]
                      ▲                     cp_en, icp[5:0]  │ follower   preset, psel   ▲ band[5:0]      │ tap0, tap7
                      │                          bias ─ ibias, vpreset[2:0]               │                ▼
                      └──── retimer (tap7) ◄──── divider ÷12/14/16 (div_rst, div_sel) ◄──────────────── tap0
 minocta_ctrl (ref, fb): sequencer, band search, gain trim, lock detect, registers ─► band, icp, div_sel, div_rst, preset, psel, cp_en
```

## Results

The following table gives each row's figures with its run and source: schematic means the xschem netlists with estimated wire loads (wire_scale 1), doubled wires means wire_scale 2, model estimate means an estimate from device noise (model bench or noise budget), and model means the loop model after trim. The whole sign-off run is that of commit 85201a1 on a clean clone; the rows that later changes moved name their own runs. The transistor loop takes over 30 CPU minutes a corner, so the loop bench uses two runs: a settling run from the 250 ps step with the ring and dividers behavioural, and 32 cycles on transistors started in lock from the end state of a 70 ns pump-off run. The datasheet (doc/datasheet.rst) has the full tables and the CPU time of each bench.

| Row (limit) | Figure | Run | Source | Status |
|---|---|---|---|---|
| Lock at tt, phase error (25 ps) | 1.97 ps | loop bench, transistor run, tt (read again from its waveforms with the end-edge fix) | schematic | met |
| Lock at tt, frequency error (100 ppm) | 24.8 ppm | loop bench, transistor run, tt (read again) | schematic | met |
| Lock at every corner, phase error (25 ps) | 1.97 ps tt, 1.52 ss, 2.76 ff | loop bench, transistor run (tt and ss read again) | schematic | met |
| Lock at every corner, frequency error (100 ppm) | 24.8 ppm tt, 18.2 ss, 39.7 ff | loop bench, transistor run | schematic | met |
| Lock at ss, doubled wires (25 ps, 100 ppm) | 1.86 ps, 14.3 ppm | loop bench, transistor run, ss | doubled wires | met |
| Model agreement (20% of the step) | 2.5% tt, 4.2 ss, 13.1 ff, 14.5 ss with doubled wires | loop bench, model from the transistor run's start | model against schematic | met |
| Settling from a 250 ps step | 1.8 to 8.2 ps after 80 cycles | loop bench, settling run, every corner | schematic, behavioural ring and divider | information |
| Pull-in from the middle preset and a 250 ps step, whole loop on transistors | within 25 ps after 172 ns; 2.41 ps, 11.6 ppm over the last 16 of 100 cycles | make loop-pullin, tt, 111.8 CPU minutes | schematic | information |
| Reference spur (-32 dBc) | -67.7 to -75.6 dBc | loop bench, transistor run, every corner | schematic, doubled wires at ss | met |
| Power at tt (12 mW, stretch 8 mW) | 2.95 mW | loop bench, transistor run, tt | schematic | met |
| Band coverage, low end (3.0 GHz) | 0.78 to 2.65 GHz | ring bench, every corner | schematic | met |
| Band coverage, high end (4.0 GHz) | 5.21 to 11.99 GHz | ring bench, every corner | schematic | met |
| Band coverage with doubled wires (3.0 and 4.0 GHz) | 0.76 to 2.59 GHz, 4.92 to 11.41 GHz | ring bench, every corner | doubled wires | met |
| Band overlap (10%) | 83.8% at ss, 86.7 tt, 88.3 ff; 84.1 to 88.4 with doubled wires | ring bench | schematic, doubled wires | met |
| Ring start from common-mode states (0) | 0 | ring bench, every corner and wire scale | schematic | met |
| Divider headroom (5%) | at least 12.5% | divider bench, every corner | schematic | met |
| Divider wrong-ratio starts (0) | 0 | divider bench, every corner | schematic | met |
| Phase spacing (31.25 +- 3 ps) | 29.12 to 33.76 ps; 29.02 to 33.68 with doubled wires | phases bench after the converter re-skew, every corner, 30 mismatch samples each | schematic, doubled wires | met |
| Duty cycle (48 to 52%) | 48.90 to 51.18%; 48.66 to 50.94 with doubled wires | phases bench after the converter re-skew, every corner, 30 samples each | schematic, doubled wires | met |
| Static phase error (25 ps) | 14.67 ps at ss, 11.75 tt, 10.11 ff | pfdcp bench, tt, ss and ff, 30 mismatch samples each | schematic | met |
| Jitter, 10 kHz to 100 MHz (5 ps, stretch 4 ps) | 2.93 ps ss, 2.84 tt, 2.15 ff (worst mode) | model bench after the converter re-skew (`signoff sim`, commit 2cb64b6), every corner and mode | model estimate from device noise | met |
| Crossover after trim (6 to 20 MHz) | 6.57 to 10.65 MHz | model bench (`signoff sim`, 2cb64b6), every corner, mode and trim case | model | met |
| Phase margin after trim (55 deg) | 55.5 deg ss, 57.0 tt, 57.2 ff | model bench (`signoff sim`, 2cb64b6), every corner, mode and trim case | model | met |
| Logic bench failures (0) | 0 of 44 cases | logic bench, minocta_ctrl around the real-number model | model with the RTL | met |
| Unknown outputs after reset (0) | 0 | logic bench, Icarus reset test | RTL | met |
| Cold start, relock, mode change (stretch 10 us) | at most 8.27, 8.50, 8.25 us | model bench (`signoff sim`, 2cb64b6), every corner, longest of the three modes | model with the RTL | stretch met |
| Logic through the stock OpenROAD flow | not built | | | listed |

The whole run of 85201a1 ended SIGNOFF FAIL on faults mended since, each with its own run named above: the lock phase error at tt and ss read a period off at the run's end (doc/failures/loop-last-edge.rst), the pfdcp bench timed out, the duty row missed at ss before the converter output was re-skewed (doc/failures/phases-mismatch-fins.rst), and the model bench stopped on the planted pump fault's copy at ff when the model ended in cal_fail. No whole run has been made since those mends.

Rows that are not met yet, and parts not built yet, are listed in signoff/pending with their reasons: the logic's OpenROAD flow, the layout fault, the runs at the ranges' crossings and the CI time. Three of the four planted faults are written.

## Set-up and use

The project needs ngspice 45 with OSDI, xschem, Icarus Verilog 13, Verilator 5, Python 3.11 with NumPy, SciPy, Matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`, and the `signoff` command. `signoff` judges the project: only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending.

The main job, the closed loop at the typical corner:

    make setup loop CORNER=tt

The tests, then the whole sign-off:

    make setup check

`.ci/run` installs what is missing and runs the second command. Other targets: `make netlist`, `make ring|phases|divider|pfdcp|loop CORNER=ss WIRE_SCALE=2`, `make loop-long` (the loop bench with 64 transistor cycles), `make loop-pullin` (the whole loop on transistors at tt from the middle preset with the 250 ps step, 100 reference cycles), `make budget` (noise budget, writes model/filter.spice and the plots), `make lint` (Verilator on rtl/), `make logic` (the logic bench), `make model CORNER=ss` (the model bench) and `make plots` (the lock transient from the loop bench at tt, and the phase noise by source of the worst model-bench corner). `python3 model/run_model.py --params FILE` gives the model's cold-start, relock and mode-change times.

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
