# Minocta

Minocta is an integer-N charge-pump PLL on ASAP7 FinFETs at 0.7 V that generates the forwarded clock of a chiplet's die-to-die PHY. From a 250 MHz reference it delivers eight phases, 45 degrees apart, at 4.0 GHz (3.5 and 3.0 GHz modes divide by 14 and 12). The oscillator is a four-stage ring of tail-less pseudo-differential cells with 64 switched-capacitor bands. The control logic finds the band, measures the oscillator gain and sets the pump current from it. The loop bandwidth is chosen by a noise budget from ngspice `.noise` and impulse-sensitivity runs.

```
 ref_in ─► refbuf ─► pfd ─ up/upb, dn/dnb ─► charge_pump ─► loop_filter ─ vctrl ─► ring ─► dts ×8 ─► phase_buffer ×16 ─► ph[7:0]
                      ▲                     cp_en, icp[5:0]  │ follower   preset, psel   ▲ band[5:0]      │ tap0, tap7
                      │                          bias ─ ibias, vpreset[2:0]               │                ▼
                      └──── retimer (tap7) ◄──── divider ÷12/14/16 (div_rst, div_sel) ◄──────────────── tap0
 vctrl_monitor (vctrl against bias vtrack_lo, vtrack_hi on mon_clk) ─► vc_low, vc_high
 minocta_ctrl (ref, fb): sequencer, band search, gain trim, lock detect, band tracking, registers ─► band, icp, div_sel, div_rst, preset, psel, cp_en, mon_clk
```

## Results

The following table gives each row's figures with its run and source. Schematic means the xschem netlists with estimated wire loads (wire_scale 1), doubled wires means wire_scale 2, model estimate means an estimate from device noise (model bench), and model means the loop model after trim. The figures come from one whole sign-off run, `.ci/run` on a clean clone of commit 6fc9883 with an empty HOME on 8 cores, except where a make target or another run is named. In that run all 46 items of the spec check were met and all four planted faults were caught, and it ended SIGNOFF PASS. It took 78.1 minutes and 519.7 CPU minutes, over the plan's 60 minutes and 400 CPU minutes, which signoff/pending lists with the one row of the crossings that is not met (counted_gain at ss_cold). The doubled-wire figures of the pfdcp bench come from `make wires2` on earlier commits with the former filter (datasheet section 6 names them). The transistor loop takes over 30 CPU minutes a corner, so the loop bench uses two runs: a settling run from the 250 ps step with the ring and dividers behavioural, and 32 cycles on transistors started in lock from the end state of a pump-off run as long as its slowest node needs. Both start from the band and pump code that the logic's calibration ends on at the corner. The datasheet (doc/datasheet.rst) has the full tables and the CPU time of each bench.

| Row (limit) | Wire scale 1 | Wire scale 2 | Run | Source | Status |
|---|---|---|---|---|---|
| Lock at tt, phase error (25 ps) | 1.32 ps | 1.36 ps ss | loop bench, transistor run, tt, whole sign-off run of 6fc9883 | schematic, doubled wires | met |
| Lock at tt, frequency error (100 ppm) | 18.0 ppm | 5.5 ppm ss | loop bench, transistor run, tt, whole sign-off run of 6fc9883 | schematic, doubled wires | met |
| Lock at every corner, phase error (25 ps) | 1.32 ps tt, 1.50 ss, 1.96 ff | 1.36 ps ss | loop bench, transistor run with the monitor clocked in the counted window, whole sign-off run of 6fc9883 | schematic, doubled wires | met |
| Lock at every corner, frequency error (100 ppm) | 18.0 ppm tt, 8.1 ss, 35.3 ff | 5.5 ppm ss | loop bench, transistor run, whole sign-off run of 6fc9883 | schematic, doubled wires | met |
| Band and pump code of the loop bench against the model bench's calibration | 41/33 tt, 55/33 ss, 19/33 ff, equal | 57/34 ss, equal | loop bench, model bench, whole sign-off run of 6fc9883 | schematic, doubled wires | equal |
| Model agreement (20% of the step) | 3.12 % tt, 6.23 ss, 2.46 ff | 6.49 % ss | loop bench, model from the transistor run's start, whole sign-off run of 6fc9883 | model against schematic, doubled wires | met |
| Model gain over the first four edges after the step (0.95 to 1.05) | 0.9885 tt, 0.9888 ss, 1.0088 ff | 0.9840 ss | loop bench, model from C1 and vctrl's mean at the transistor run's start, whole sign-off run of 6fc9883 (doc/failures/loop-monitor-hold-restart.rst) | model against schematic, doubled wires | met |
| Model slope at lock over the ring's slope 10 mV either side in a run outside the model's table (0.97 to 1.03) | 1.0007 tt, 0.9965 ss, 0.9991 ff, worst mode | | model bench, every corner, whole sign-off run of 6fc9883 | model against schematic | met |
| Trim's counted gain over the ring's slope at lock (0.97 to 1.03) | 0.9932 tt, 0.9873 ss, 1.0160 ff | 0.9964 tt, 0.9837 ss, 1.0088 ff | model bench, worst mode, three 384-cycle windows and the slope at the lock point, whole sign-off run of 6fc9883 | schematic, doubled wires | met |
| Pump charge slope at lock over its DC current (0.92 to 1.00, the trim budget's factor) | 0.942 tt, 0.956 ss, 0.923 ff | 0.936 ss | loop bench, calibrated code, whole sign-off run of 6fc9883 | schematic, doubled wires | met |
| Settling run's ring slope at lock over the core ring's | 0.9981 tt, 0.9999 ss, 0.9980 ff | 1.0098 ss | loop bench, settling table against two core restarts 20 mV either side of lock, whole sign-off run of 6fc9883 | schematic, doubled wires | information |
| Preset count error (1 count) | 0.0002 counts tt, 0.0002 ss, 0.0001 ff | 0.0002 counts ss | preset bench, whole sign-off run of 6fc9883 | schematic, doubled wires at ss | met |
| Settling from a 250 ps step | 1.36 ps tt, 5.66 ps ss, 2.12 ps ff after 80 cycles | 7.63 ps ss | loop bench, settling run, whole sign-off run of 6fc9883 | schematic, doubled wires, behavioural ring and divider | information |
| Pull-in from the middle preset and a 250 ps step, whole loop on transistors | within 25 ps after 172 ns; 2.41 ps, 11.6 ppm over the last 16 of 100 cycles | not run | make loop-pullin, tt, on commit 85201a1 with the former filter, 111.8 CPU minutes | schematic | information |
| Reference spur (-32 dBc) | -64.6 dBc tt, -64.1 ss, -62.2 ff | -65.0 dBc ss | loop bench, transistor run, whole sign-off run of 6fc9883 | schematic, doubled wires | met |
| Power at tt (12 mW, stretch 8 mW) | 3.02 mW, of which the pump side 0.246 mW | 2.03 mW ss | loop bench, transistor run and settling run, tt, whole sign-off run of 6fc9883 | schematic, doubled wires | met |
| Band coverage, low end (3.0 GHz) | 0.78 to 2.65 GHz | 0.76 to 2.59 GHz | ring bench, every corner, whole sign-off run of 6fc9883 | schematic, doubled wires | met |
| Band coverage, high end (4.0 GHz) | 5.21 to 12.01 GHz | 4.93 to 11.42 GHz | ring bench, every corner, whole sign-off run of 6fc9883 | schematic, doubled wires | met |
| Band overlap (10%) | 86.6% tt, 83.8 ss, 88.2 ff | 86.8% tt, 84.1 ss, 88.4 ff | ring bench, every corner, whole sign-off run of 6fc9883 | schematic, doubled wires | met |
| Ring start from common-mode states (0) | 0 | | ring bench, every corner, whole sign-off run of 6fc9883 | schematic | met |
| Divider headroom (5%) | at least 12.5% | not run | divider bench, every corner, whole sign-off run of 6fc9883 | schematic | met |
| Divider wrong-ratio starts (0) | 0, from 315 starts (every state of each ratio and three releases of rst) and 96 ratio changes (every input cycle of each ratio) | not run | divider bench, every corner, whole sign-off run of 6fc9883 | schematic | met |
| Phase spacing (31.25 +- 3 ps) | 29.14 to 33.44 ps | 28.93 to 33.44 ps | phases bench, every corner, 30 mismatch samples each, each retuned to 4.0 GHz, whole sign-off run of 6fc9883 | schematic, doubled wires | met |
| Duty cycle (48 to 52%) | 48.90 to 51.18% | 48.66 to 50.95% | phases bench, every corner, 30 samples each, whole sign-off run of 6fc9883 | schematic, doubled wires | met |
| Static phase error (25 ps) | 8.68 ps tt, 12.47 ss, 8.11 ff | 11.61 ps tt, 16.27 ss, 10.17 ff before the follower and filter change (make wires2 on earlier commits) | pfdcp bench, every corner, 30 mismatch samples each, feedback through the retimer, whole sign-off run of 6fc9883 | schematic, doubled wires | met |
| Jitter, 10 kHz to 100 MHz (5 ps, stretch 4 ps) | 2.48 ps tt, 2.69 ss, 1.86 ff | 2.46 ps tt, 2.58 ss, 1.87 ff | model bench, every corner, mode, and band and code the logic can end on, worst case, whole sign-off run of 6fc9883 | model estimate from device noise | met |
| Crossover after trim (6 to 20 MHz), the end nearer its limit | 8.07 MHz tt, 7.94 ss, 8.14 ff | 8.05 MHz tt, 7.92 ss, 8.10 ff | model bench, every corner, mode, band, code and trim case, with the measured pump-current spread, whole sign-off run of 6fc9883 | model | met |
| Phase margin after trim (55 deg) | 62.8 deg tt, 63.1 ss, 60.4 ff | 62.6 deg tt, 62.9 ss, 60.4 ff | model bench, every corner, mode, band, code and trim case, with the whole vctrl node and the feedback delay, whole sign-off run of 6fc9883 | model | met |
| Logic bench failures (0) | 0 |  | logic bench, minocta_ctrl around the real-number model, whole sign-off run of 6fc9883 | model with the RTL | met |
| Unknown outputs after reset (0) | 0 |  | logic bench, Icarus reset test, whole sign-off run of 6fc9883 | RTL | met |
| Cold start, relock, mode change (stretch 10 us) | at most 9.47, 9.70, 9.46 us | at most 9.47 us (cold start) | model bench, every corner, longest of the three modes, whole sign-off run of 6fc9883 | model with the RTL | stretch met |
| Crossings of the ranges: slow and cold, fast and hot at low supply, passives against transistors | every row met at every crossing but counted_gain at ss_cold (1.081, mode 0); lowest crossover 7.17 MHz at ss_cold |  | make crossings on 499814c, 202.2 CPU minutes of ngspice, base columns from the whole sign-off run of 6fc9883 (datasheet section 5.6) | schematic, model | counted gain at ss_cold not met (pending) |
| Temperature tracking: lock windows that do not count 64 and restarts while the model, calibrated at -40 or 125 C, drifts to the other end over 250 us and back (0) | windows 0 tt, 0 ss, 0 ff; restarts 0 tt, 0 ss, 0 ff | | model bench with the logic, mode 0, whole sign-off run of 6fc9883 | model with the RTL, ring tables from schematic runs at -40 and 125 C | met |
| Crossover and phase margin after trim at the temperature ends (6 to 20 MHz, 55 deg) | 6.22 MHz tt, 6.48 ss, 7.15 ff; 62.6 deg tt, 62.7 ss, 59.2 ff | | model bench, calibration's code at the band and vctrl where tracking leaves the loop, whole sign-off run of 6fc9883 | model | met |
| vctrl monitor: worst offset of 30 mismatch samples against its allowance (the tracking band beyond one band step's move and inside the control window) | 10.6 mV of 61.4 tt, 11.4 of 52.7 ss, 10.6 of 70.3 ff; kickback 0.17 to 0.23 mV peak, 8 to 11 fs of output phase; 0.03 to 0.07 uA | not run | make monitor at tt, ss and ff on 813e70c (doc/vctrl_monitor.rst) | schematic | no miss |
| Band step in lock on transistors: windows that do not count 64, phase excursion at ph0 | 0 of 3 windows; 381 ps, back within 10 ps after 276 ns | not run | make loop-band-step, tt, on 54333f2, band 42 to 41, core without the monitor, 167.9 CPU minutes | schematic | no window miscounted |
| Logic through the stock OpenROAD flow: route violations (0), worst setup and hold slack at the slow and fast corners, 5% derate (0 ns) | 0 violations; setup 0.241 ns; hold 0.020 ns |  | flow bench, minocta_ctrl at 250 MHz and a 998 ps feedback clock, whole sign-off run of 6fc9883; doc/plots/layout.png (an earlier run) | RTL through the kit's stock OpenROAD flow | met |

The trim budget's pump-current factor comes from the code-32 current over the corner's mismatch samples, which the model bench and the noise budget measure themselves (sigma 4.27% tt, 3.52% ss, 5.04% ff, the same as the pfdcp bench's). With that spread the 65-degree filter keeps no crossover with the 1-degree reserve over the margin limit, so the noise budget sweeps C1/C2 and takes 40 at a nominal 10.2 MHz, where the bias replica's headroom caps Icp R (doc/noise_budget.rst). The least margin after trim is 60.4 degrees (ff) and the worst jitter 2.69 ps (ss) in the whole sign-off run of 6fc9883; the C1/C2 sweep moved the worst jitter from 2.95 to 2.69 ps. The logic counts the band search's bracketing pair over 128 reference cycles, so the nearer band is kept and lock lands near the middle of the control window. The trim counts the kept band at the three presets, 0.18 vdd apart, and takes the slope of the parabola through the three counts at the lock point; that slope lies within 1.6% of the ring's slope at lock at the base corners and at three crossings, and 8.1% above it at the slow and cold crossing (doc/failures/counted-gain-at-lock.rst, section 5).

Every row of signoff/minocta.toml is met in the whole sign-off run of 6fc9883; signoff/pending lists what is not met outside it, the CI time and counted_gain at the slow and cold crossing, with their figures. The fourth planted fault writes the Gray crossing's bound in ns in the flow's ps constraints and fails the flow_setup row.

## Set-up and use

The project needs ngspice 45 with OSDI, xschem, Icarus Verilog 13, Verilator 5, Python 3.11 with NumPy, SciPy, Matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`, and the `signoff` command. `signoff` judges the project: only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is listed in signoff/pending.

The main job, the closed loop at the typical corner:

    make setup loop CORNER=tt

The tests, then the whole sign-off:

    make setup check

`.ci/run` installs what is missing and runs the second command. The second command is what the whole sign-off run above was. The first was last run on its own from a clean clone of a5176d4, with an earlier filter, in 35.5 CPU minutes. Other targets: `make netlist`, `make ring|phases|divider|pfdcp|loop CORNER=ss WIRE_SCALE=2`, `make loop-long` (the loop bench with 64 transistor cycles), `make loop-charge CORNER=ff` (the loop bench's pump charge curve alone at the calibrated code and lock point, about 3 CPU minutes; `C2="51.3e-15 266e-15"` runs it once for each filter C2 in place of the design's), `make loop-pullin` (the whole loop on transistors at tt from the middle preset with the 250 ps step, 100 reference cycles), `make loop-band-step` (the whole loop on transistors at tt, locked on the band beside the calibrated one near an edge of the tracking band and stepped back to it, two lock windows after the step), `make monitor CORNER=ss` (the vctrl monitor's offset over 30 mismatch samples, kickback and current, doc/vctrl_monitor.rst), `make wires2` (the loop bench at tt and ff and the pfdcp bench at every corner with doubled wires, the runs that sign-off leaves out), `make crossings` (each block's shortest bench, ring, phases, divider, pfdcp, preset and model, at the four crossings of the specification's ranges in signoff/crossings.toml, outside CI, about 155 CPU minutes, with a table in build/crossings/table.rst against the rows; `MINOCTA_CORNER=ss_cold python3 benches/ring.py` runs one bench at one crossing), `make area` (fins, capacitance and an area estimate of the analog blocks, datasheet section 9), `make budget` (noise budget, writes model/filter.spice and the plots), `make lint` (Verilator on rtl/, then the IP top rtl/top/minocta.sv and its connection check), `make logic-clock-load` (the logic's clock load on ref_out and fb_out, spice/logic_clock_load.sp, from a yosys synthesis), `make logic` (the logic bench), `make flow` (minocta_ctrl through the kit's stock OpenROAD flow from `$FLOW_HOME`, about 4 minutes on 3 cores, into build/flow; `make -C flow` runs the flow alone), `make model CORNER=ss` (the model bench), `make preset CORNER=ss` (the preset sequence on transistors) and `make plots` (the lock transient from the loop bench at tt, and the phase noise by source of the worst model-bench corner). `python3 model/run_model.py --params FILE` gives the model's cold-start, relock and mode-change times.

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
