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

The following table gives each row's figures with its run and source. Schematic means the xschem netlists with estimated wire loads (wire_scale 1), doubled wires means wire_scale 2, model estimate means an estimate from device noise (model bench), and model means the loop model after trim. Every figure comes from one whole sign-off run, `.ci/run` on a clean clone of commit 4f19ecd with an empty HOME on 8 cores, except where a make target outside CI is named. In that run 39 of the 40 items of the spec check were met. The model gain ratio at ff, 1.052 against at most 1.05, was not, so the run ended SIGNOFF FAIL; signoff/pending now lists that row with its figure. All four planted faults were caught. The run took 64.6 minutes and 428.5 CPU minutes, over the 60-minute budget and under the 75 minutes allowed for the flow's run (signoff/pending, ci_time). The doubled-wire figures of the loop bench at tt and ff and of the pfdcp bench come from `make wires2` on earlier commits with the same circuits (datasheet section 6 names them). The transistor loop takes over 30 CPU minutes a corner, so the loop bench uses two runs: a settling run from the 250 ps step with the ring and dividers behavioural, and 32 cycles on transistors started in lock from the end state of a pump-off run as long as its slowest node needs. The datasheet (doc/datasheet.rst) has the full tables and the CPU time of each bench.

| Row (limit) | Wire scale 1 | Wire scale 2 | Run | Source | Status |
|---|---|---|---|---|---|
| Lock at tt, phase error (25 ps) | 1.93 ps | 0.57 ps ss | loop bench, transistor run, tt | schematic, doubled wires | met |
| Lock at tt, frequency error (100 ppm) | 23.6 ppm | 6.9 ppm ss | loop bench, transistor run, tt | schematic, doubled wires | met |
| Lock at every corner, phase error (25 ps) | 1.93 ps tt, 2.40 ss, 2.67 ff | 0.57 ps ss | loop bench, transistor run | schematic, doubled wires | met |
| Lock at every corner, frequency error (100 ppm) | 23.6 ppm tt, 9.6 ss, 41.2 ff | 6.9 ppm ss | loop bench, transistor run | schematic, doubled wires | met |
| Model agreement (20% of the step) | 0.75% tt, 5.40 ss, 3.71 ff | 4.78% ss | loop bench, model from the transistor run's start | model against schematic, doubled wires | met |
| Model gain over the first four edges after the step (0.95 to 1.05) | 1.011 tt, 0.992 ss, 1.052 ff | 1.002 ss | loop bench, model from the transistor run's start, with the pump's measured charge curve | model against schematic, doubled wires | not met at ff (pending) |
| Model slope at lock over the ring's local slope (0.97 to 1.03) | 1.0000 in every mode | 1.0000 in every mode | model bench, every corner | model against schematic, doubled wires | met |
| Pump charge slope at lock over its DC current (0.92 to 1.00, the trim budget's factor) | 0.948 tt, 0.961 ss, 0.925 ff | 0.952 ss | loop bench, charge curve with the core's feedback path | schematic, doubled wires | met |
| Preset count error (1 count) | 0.0002 counts tt, 0.0003 ss, 0.0002 ff; time constant 5.3 ns tt, 8.1 ss, 3.4 ff | 0.0003 counts; 8.1 ns ss | preset bench | schematic, doubled wires at ss | met |
| Settling from a 250 ps step | 1.64 ps tt, 8.60 ss, 2.14 ff after 80 cycles | 10.27 ps ss | loop bench, settling run | schematic, doubled wires, behavioural ring and divider | information |
| Pull-in from the middle preset and a 250 ps step, whole loop on transistors | within 25 ps after 172 ns; 2.41 ps, 11.6 ppm over the last 16 of 100 cycles | not run | make loop-pullin, tt, on commit 85201a1, 111.8 CPU minutes | schematic | information |
| Reference spur (-32 dBc) | -70.6 dBc tt, -71.5 ss, -67.1 ff | -72.4 dBc ss | loop bench, transistor run | schematic, doubled wires | met |
| Power at tt (12 mW, stretch 8 mW) | 3.01 mW, of which the pump side 0.234 mW | 2.02 mW ss | loop bench, transistor run and settling run, tt | schematic, doubled wires | met |
| Band coverage, low end (3.0 GHz) | 0.78 to 2.65 GHz | 0.76 to 2.59 GHz | ring bench, every corner | schematic, doubled wires | met |
| Band coverage, high end (4.0 GHz) | 5.21 to 12.01 GHz | 4.93 to 11.42 GHz | ring bench, every corner | schematic, doubled wires | met |
| Band overlap (10%) | 83.8% ss, 86.6 tt, 88.2 ff | 84.1% ss, 86.8 tt, 88.4 ff | ring bench, every corner | schematic, doubled wires | met |
| Ring start from common-mode states (0) | 0 | 0 | ring bench, every corner | schematic, doubled wires | met |
| Divider headroom (5%) | at least 12.5% | not run | divider bench, every corner | schematic | met |
| Divider wrong-ratio starts (0) | 0 | not run | divider bench, every corner | schematic | met |
| Phase spacing (31.25 +- 3 ps) | 29.14 to 33.44 ps | 28.93 to 33.44 ps | phases bench, every corner, 30 mismatch samples each, each retuned to 4.0 GHz | schematic, doubled wires | met |
| Duty cycle (48 to 52%) | 48.90 to 51.18% | 48.66 to 50.95% | phases bench, every corner, 30 samples each | schematic, doubled wires | met |
| Static phase error (25 ps) | 9.37 ps tt, 12.22 ss, 7.56 ff | 11.61 ps tt, 16.27 ss, 10.17 ff before the follower and filter change | pfdcp bench, every corner, 30 mismatch samples each, feedback through the retimer; wire scale 2 from make wires2 on earlier commits | schematic, doubled wires | met |
| Jitter, 10 kHz to 100 MHz (5 ps, stretch 4 ps) | 2.83 ps tt, 2.95 ss, 2.23 ff | 2.63 ps tt, 2.80 ss, 2.10 ff | model bench, every corner, mode, and band and code the logic can end on, worst case | model estimate from device noise | met |
| Crossover after trim (6 to 20 MHz) | 6.16 to 10.72 MHz | 6.16 to 10.72 MHz | model bench, every corner, mode, band, code and trim case, with the pump's charge slope in the trim budget | model | met |
| Phase margin after trim (55 deg) | 56.8 deg tt, 55.5 ss, 55.7 ff | 56.7 deg tt, 55.4 ss, 55.6 ff | model bench, every corner, mode, band, code and trim case, with the whole vctrl node and the feedback delay | model | met |
| Logic bench failures (0) | 0 of 44 cases |  | logic bench, minocta_ctrl around the real-number model | model with the RTL | met |
| Unknown outputs after reset (0) | 0 |  | logic bench, Icarus reset test | RTL | met |
| Cold start, relock, mode change (stretch 10 us) | at most 8.27, 8.50, 8.25 us | at most 8.27, 8.50, 8.25 us | model bench, every corner, longest of the three modes | model with the RTL | stretch met |
| Crossings of the ranges: slow and cold, fast and hot at low supply, passives against transistors | every row met but the crossover at ss_cold, 5.18 MHz in mode 1 (model bench at ss_cold on aad5ce9) |  | make crossings of a857443, and the model bench at ss_cold on aad5ce9 (datasheet section 5.6) | schematic, model | one row pending |
| Logic through the stock OpenROAD flow: route violations (0), worst setup and hold slack at the slow and fast corners, 5% derate (0 ns) | 0 violations; setup 0.240 ns slow, 0.244 fast; hold 0.048 ns slow, 0.021 fast |  | flow bench, minocta_ctrl at 250 MHz and a 998 ps feedback clock, 1731 cells, 201.1 um^2, 45.1% utilisation; doc/plots/layout.png | RTL through the kit's stock OpenROAD flow | met |

The phase margin includes the whole vctrl node (mostly the ring's tuning gates, measured at each lock point) and the feedback path's delay. With the pump's charge slope at lock in the gain trim budget the noise budget finds no crossover that keeps the 1-degree reserve over the margin limit at every corner, and its worst case keeps 0.81 degrees (doc/failures/pump-slope-trim.rst); the model bench's least margin is 55.4 degrees at ss with doubled wires. The model's pump gives the net charge per comparison that the loop bench measures with the core's feedback path.

Every row of signoff/minocta.toml but the model gain ratio at ff is met. signoff/pending lists what is still open with its reason: that row, the CI time and the crossover at the slow and cold crossing (outside CI). All four planted faults are written. The fourth writes the Gray crossing's bound in ns in the flow's ps constraints and fails the flow_setup row (-0.153 ns).

## Set-up and use

The project needs ngspice 45 with OSDI, xschem, Icarus Verilog 13, Verilator 5, Python 3.11 with NumPy, SciPy, Matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`, and the `signoff` command. `signoff` judges the project: only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending.

The main job, the closed loop at the typical corner:

    make setup loop CORNER=tt

The tests, then the whole sign-off:

    make setup check

`.ci/run` installs what is missing and runs the second command. The first command was run from a clean clone of a5176d4 with an empty HOME and gave the loop bench's tt figures of the whole sign-off run digit for digit (phase error 1.55 ps, 17.9 ppm, 2.98 mW, model gain 1.035) in 35.5 CPU minutes, and the second is what that sign-off run was. Other targets: `make netlist`, `make ring|phases|divider|pfdcp|loop CORNER=ss WIRE_SCALE=2`, `make loop-long` (the loop bench with 64 transistor cycles), `make loop-pullin` (the whole loop on transistors at tt from the middle preset with the 250 ps step, 100 reference cycles), `make wires2` (the loop bench at tt and ff and the pfdcp bench at every corner with doubled wires, the runs that sign-off leaves out), `make crossings` (each block's shortest bench, ring, phases, divider, pfdcp, preset and model, at the four crossings of the specification's ranges in signoff/crossings.toml, outside CI, about 155 CPU minutes, with a table in build/crossings/table.rst against the rows; `MINOCTA_CORNER=ss_cold python3 benches/ring.py` runs one bench at one crossing), `make area` (fins, capacitance and an area estimate of the analog blocks, datasheet section 9), `make budget` (noise budget, writes model/filter.spice and the plots), `make lint` (Verilator on rtl/, then the IP top rtl/top/minocta.sv and its connection check), `make logic-clock-load` (the logic's clock load on ref_out and fb_out, spice/logic_clock_load.sp, from a yosys synthesis), `make logic` (the logic bench), `make flow` (minocta_ctrl through the kit's stock OpenROAD flow from `$FLOW_HOME`, about 4 minutes on 3 cores, into build/flow; `make -C flow` runs the flow alone), `make model CORNER=ss` (the model bench), `make preset CORNER=ss` (the preset sequence on transistors) and `make plots` (the lock transient from the loop bench at tt, and the phase noise by source of the worst model-bench corner). `python3 model/run_model.py --params FILE` gives the model's cold-start, relock and mode-change times.

## Layout of the repository

| Path | Contents |
|------|----------|
| xschem/ | Leaf cells as xschem schematics (the divider, PFD, charge pump and loop filter drawn from sub-cells with their own symbols), the project's ASAP7 device symbols and xschemrc |
| spice/ | Upper levels as SPICE subcircuits: ring, clockgen (ring, converters, buffers), core, and the logic's generated clock load |
| scripts/netlist.py | Netlisting with the wire loads, into build/spice; scripts/flatten.py compares a cell drawn from sub-cells with its flat netlist |
| rtl/ | Control logic minocta_ctrl in SystemVerilog |
| rtl/top/ | IP top minocta: the control logic and the core's black box |
| flow/ | minocta_ctrl through the kit's stock OpenROAD flow: configuration, constraints and the post-tree repair script |
| benches/ | Command benches: ring, phases, divider, pfdcp, preset, model, loop, logic (its testbenches in benches/logic), flow; the plain ngspice decks of the ring, phases, divider, pfdcp and preset benches in their folders (`make decks CORNER=tt` to run one by hand) |
| minocta/ | Shared bench code: corners and runs, measurements, oscillator runs |
| model/ | Real-number SystemVerilog model of the loop, noise budget and the generated filter values |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, noise budget, design review, control-logic rules and design failure notes |
| tests/ | pytest tests of the measurement code and the logic; test inputs in tests/cases, planted faults in tests/faults |
