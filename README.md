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

The following table gives each row's figures with its run and source. Schematic means the xschem netlists with estimated wire loads (wire_scale 1), doubled wires means wire_scale 2, model estimate means an estimate from device noise (model bench), and model means the loop model after trim. Every figure comes from one whole sign-off run, `.ci/run` on a clean clone of commit cb6cb40 with an empty HOME on 8 cores, except where a make target or another run is named. Since that run the core gained the vctrl monitor and band tracking, the divider's spare select code counts, the pump has 7 fF on vrep, the trim counts the slope at the lock point, and the filter's capacitor is sized with the monitor's hold capacitors on vctrl (51.3 fF). The whole sign-off run of ae216b4 on a clean clone did not finish its rows: the loop and model benches stopped on the monitor's load (a fit criterion and the model bench's cell list, mended in the commit after it), so no whole run of the present design exists yet, and the rows that it would refresh keep the figures of cb6cb40. In that run 38 of the 42 items of the spec check were met, and the four that were not (model_gain, counted_gain, counted_gain_wires2, pump_slope) are listed in signoff/pending with their figures, so the run ended SIGNOFF OPEN. All four planted faults were caught. The run took 54.4 minutes and 331.1 CPU minutes. The doubled-wire figures of the loop bench at tt and ff and of the pfdcp bench come from `make wires2` on earlier commits with the former filter (datasheet section 6 names them). The transistor loop takes over 30 CPU minutes a corner, so the loop bench uses two runs: a settling run from the 250 ps step with the ring and dividers behavioural, and 32 cycles on transistors started in lock from the end state of a pump-off run as long as its slowest node needs. Both start from the band and pump code that the logic's calibration ends on at the corner. The datasheet (doc/datasheet.rst) has the full tables and the CPU time of each bench.

| Row (limit) | Wire scale 1 | Wire scale 2 | Run | Source | Status |
|---|---|---|---|---|---|
| Lock at tt, phase error (25 ps) | 1.57 ps | 0.92 ps ss | loop bench, transistor run, tt | schematic, doubled wires | met |
| Lock at tt, frequency error (100 ppm) | 23.6 ppm | 6.3 ppm ss | loop bench, transistor run, tt | schematic, doubled wires | met |
| Lock at every corner, phase error (25 ps) | 1.57 ps tt, 1.93 ss, 2.16 ff | 0.92 ps ss | loop bench, transistor run | schematic, doubled wires | met |
| Lock at every corner, frequency error (100 ppm) | 23.6 ppm tt, 7.7 ss, 38.5 ff | 6.3 ppm ss | loop bench, transistor run | schematic, doubled wires | met |
| Band and pump code of the loop bench against the model bench's calibration | 41/32 tt, 55/33 ss, 19/33 ff, equal | 57/34 ss, equal | loop bench, model bench | schematic, doubled wires | equal |
| Model agreement (20% of the step) | 4.21% tt, 7.12 ss, 7.32 ff | 7.36% ss | loop bench, model from the transistor run's start | model against schematic, doubled wires | met |
| Model gain over the first four edges after the step (0.95 to 1.05) | 1.367 tt after the refit (make loop on e367c2c); 1.306 tt, 0.997 ss, 1.098 ff before it (make loop on 62a4f37); 1.061, 0.975, 0.948 in the run of cb6cb40 | 1.088 ss (62a4f37) | make loop, cause open (doc/failures/monitor-vctrl-load.rst) | model against schematic, doubled wires | not met (pending) |
| Model slope at lock over the ring's slope 10 mV either side in a run outside the model's table (0.97 to 1.03) | 1.0007 tt, 0.9965 ss, 0.9991 ff, worst mode | | model bench, every corner, signoff run on a clean clone of ad45ad1, filter capacitor 92.45 fF before the monitor's load was counted | model against schematic | met |
| Trim's counted gain over the ring's slope at lock (0.97 to 1.03) | 0.9932 tt, 0.9873 ss, 1.0160 ff | 0.9964 tt, 0.9837 ss, 1.0088 ff | model bench, worst mode, three 384-cycle windows and the slope at the lock point, signoff run on a clean clone of ad45ad1, filter capacitor 92.45 fF before the monitor's load was counted | schematic, doubled wires | met |
| Pump charge slope at lock over its DC current (0.92 to 1.00, the trim budget's factor) | 0.964 tt, 0.981 ss, 0.943 ff | 0.960 ss | make loop at every corner on 62a4f37 (with the monitor, filter capacitor 92.45 fF), calibrated code | schematic, doubled wires | met in those runs |
| Settling run's ring slope at lock over the core ring's | 0.996 tt, 0.999 ss, 0.999 ff | 0.999 ss | loop bench, settling table against a core run 20 mV either side of lock | schematic, doubled wires | information |
| Preset count error (1 count) | 0.0002 counts tt, 0.0003 ss, 0.0002 ff; time constant 3.2 ns tt, 5.1 ss, 2.0 ff | 0.0003 counts; 5.1 ns ss | preset bench | schematic, doubled wires at ss | met |
| Settling from a 250 ps step | 1.16 ps tt, 6.86 ss, 2.08 ff after 80 cycles | 8.76 ps ss | loop bench, settling run | schematic, doubled wires, behavioural ring and divider | information |
| Pull-in from the middle preset and a 250 ps step, whole loop on transistors | within 25 ps after 172 ns; 2.41 ps, 11.6 ppm over the last 16 of 100 cycles | not run | make loop-pullin, tt, on commit 85201a1 with the former filter, 111.8 CPU minutes | schematic | information |
| Reference spur (-32 dBc) | -64.3 dBc tt, -64.0 ss, -62.1 ff | -65.0 dBc ss | loop bench, transistor run | schematic, doubled wires | met |
| Power at tt (12 mW, stretch 8 mW) | 3.01 mW, of which the pump side 0.238 mW | 2.02 mW ss | loop bench, transistor run and settling run, tt | schematic, doubled wires | met |
| Band coverage, low end (3.0 GHz) | 0.78 to 2.65 GHz | 0.76 to 2.59 GHz | ring bench, every corner | schematic, doubled wires | met |
| Band coverage, high end (4.0 GHz) | 5.21 to 12.01 GHz | 4.93 to 11.42 GHz | ring bench, every corner | schematic, doubled wires | met |
| Band overlap (10%) | 83.8% ss, 86.6 tt, 88.2 ff | 84.1% ss, 86.8 tt, 88.4 ff | ring bench, every corner | schematic, doubled wires | met |
| Ring start from common-mode states (0) | 0 | 0 | ring bench, every corner | schematic, doubled wires | met |
| Divider headroom (5%) | at least 12.5% | not run | divider bench, every corner | schematic | met |
| Divider wrong-ratio starts (0) | 0, from 315 starts (every state of each ratio and three releases of rst) and 96 ratio changes (every input cycle of each ratio) | not run | divider bench, every corner, `make divider` on 3b85cf9 | schematic | met |
| Phase spacing (31.25 +- 3 ps) | 29.14 to 33.44 ps | 28.93 to 33.44 ps | phases bench, every corner, 30 mismatch samples each, each retuned to 4.0 GHz | schematic, doubled wires | met |
| Duty cycle (48 to 52%) | 48.90 to 51.18% | 48.66 to 50.95% | phases bench, every corner, 30 samples each | schematic, doubled wires | met |
| Static phase error (25 ps) | 9.29 ps tt, 12.28 ss, 7.48 ff | 11.61 ps tt, 16.27 ss, 10.17 ff before the follower and filter change | pfdcp bench, every corner, 30 mismatch samples each, feedback through the retimer; wire scale 2 from make wires2 on earlier commits | schematic, doubled wires | met |
| Jitter, 10 kHz to 100 MHz (5 ps, stretch 4 ps) | 2.48 ps tt, 2.69 ss, 1.89 ff | 2.46 ps tt, 2.58 ss, 1.86 ff | model bench, every corner, mode, and band and code the logic can end on, worst case | model estimate from device noise | met |
| Crossover after trim (6 to 20 MHz) | 7.46 to 13.83 MHz | 7.46 to 13.83 MHz | model bench, every corner, mode, band, code and trim case, with the measured pump-current spread | model | met |
| Phase margin after trim (55 deg) | 62.2 deg tt, 62.3 ss, 59.9 ff | 62.1 deg tt, 62.2 ss, 59.9 ff | model bench, every corner, mode, band, code and trim case, with the whole vctrl node and the feedback delay | model | met |
| Logic bench failures (0) | 0 of 48 cases |  | logic bench, minocta_ctrl around the real-number model | model with the RTL | met |
| Unknown outputs after reset (0) | 0 |  | logic bench, Icarus reset test | RTL | met |
| Cold start, relock, mode change (stretch 10 us) | at most 8.78, 9.01, 8.76 us | at most 8.78 us (cold start) | model bench, every corner, longest of the three modes | model with the RTL | stretch met |
| Crossings of the ranges: slow and cold, fast and hot at low supply, passives against transistors | every row met at every crossing but counted_gain (1.119 ss_cold, 1.034 ff_hot_low, 1.055 ff_slow_passives); lowest crossover 7.03 MHz at ss_cold |  | make crossings on 01b31ec, 141.1 CPU minutes (datasheet section 5.6) | schematic, model | counted gain pending |
| Temperature tracking: lock windows that do not count 64 and restarts while the model, calibrated at -40 or 125 C, drifts to the other end over 1 ms and back (0) | 0 windows and 0 restarts at tt, ss and ff; 31, 22 and 48 band steps, feedback phase excursion 427, 446 and 322 ps | | model bench with the logic, mode 0: tt on e367c2c under sign-off's corner variables, ss by make model on e367c2c, ff by make model on 22d95ed | model with the RTL, ring tables from schematic runs at -40 and 125 C | met |
| Crossover and phase margin after trim at the temperature ends (6 to 20 MHz, 55 deg) | 6.22 MHz tt, 6.48 ss, 7.15 ff; 62.6 deg tt, 62.7 ss, 59.2 ff | | the same runs | model | met |
| vctrl monitor: worst offset of 30 mismatch samples against its allowance (the tracking band beyond one band step's move and inside the control window) | 10.6 mV of 61.4 tt, 11.4 of 52.7 ss, 10.6 of 70.3 ff; kickback 0.17 to 0.23 mV peak, 8 to 11 fs of output phase; 0.03 to 0.07 uA | not run | make monitor at tt, ss and ff on 813e70c (doc/vctrl_monitor.rst) | schematic | no miss |
| Band step in lock on transistors: windows that do not count 64, phase excursion at ph0 | 0 of 3 windows; 381 ps, back within 10 ps after 276 ns | not run | make loop-band-step, tt, on 54333f2, band 42 to 41, core without the monitor, 167.9 CPU minutes | schematic | no window miscounted |
| Logic through the stock OpenROAD flow: route violations (0), worst setup and hold slack at the slow and fast corners, 5% derate (0 ns) | 0 violations; setup 0.240 ns; hold 0.020 ns |  | flow bench, minocta_ctrl at 250 MHz and a 998 ps feedback clock, 1744 cells, 200.2 um^2, 45.8% utilisation; doc/plots/layout.png (an earlier run) | RTL through the kit's stock OpenROAD flow | met |

The trim budget's pump-current factor comes from the code-32 current over the corner's mismatch samples, which the model bench and the noise budget measure themselves (sigma 4.27% tt, 3.52% ss, 5.04% ff, the same as the pfdcp bench's). With that spread the 65-degree filter keeps no crossover with the 1-degree reserve over the margin limit, so the noise budget sweeps C1/C2 and takes 40 at a nominal 10.2 MHz, where the bias replica's headroom caps Icp R (doc/noise_budget.rst). The least margin after trim is 59.9 degrees (ff), and the worst jitter fell from 2.95 to 2.69 ps. The logic counts the band search's bracketing pair over 128 reference cycles, so the nearer band is kept and lock lands near the middle of the control window. The trim still counts the gain between presets 0.18 vdd either side of the middle, whose chord lies up to 7.5% from the ring's slope at lock at the base corners and 12% at the slow and cold crossing (doc/failures/counted-gain-at-lock.rst).

Rows of signoff/minocta.toml that are not met are listed in signoff/pending with their figures, beside the CI time. The fourth planted fault writes the Gray crossing's bound in ns in the flow's ps constraints and fails the flow_setup row.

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
