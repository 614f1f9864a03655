.. ==============================================================================
.. datasheet.rst   Minocta clock PLL datasheet
.. ==============================================================================

Minocta datasheet
=================

1. Description
--------------

Minocta is an integer-N charge-pump PLL on ASAP7 at 0.7 V. It multiplies a
250 MHz reference by 16, 14 or 12 and delivers eight phases 45 degrees apart
at 4.0, 3.5 or 3.0 GHz. The oscillator is a four-stage ring of tail-less
pseudo-differential cells. Each ring output drives a differential-to-single
converter (dts) that restores 50% duty, and each converter drives one output
buffer and one tap buffer of the same size. Thirty-two bands of switched
capacitors set the coarse frequency and vctrl sets the fine frequency. A
current-steering pump with a unity-gain follower and a passive second-order
filter close the loop. The divider output is retimed by a flip-flop clocked
from a later ring phase, so the feedback edge is an oscillator edge.

All figures in this datasheet come from the xschem netlists with estimated
wire loads (schematic), from the same netlists with every wire load doubled
(doubled wires), or from the noise budget (model estimate). Each names its
run. No figure comes from an extracted layout, because nothing analog is
drawn.

2. Ports
--------

The core (spice/core.sp) has the ports in the following table. The control
inputs are static during a transistor loop run.

==============  =========  ===================================================
Port            Direction  Function
==============  =========  ===================================================
ref_in          in         250 MHz reference, fed through 50 ohm
band[4:0]       in         Oscillator band, 31 fastest
icp[5:0]        in         Pump code, current = code / 32 of nominal
cp_en           in         Pump enable; low steers both currents to the follower
preset          in         Holds vctrl at the level that psel picks
psel[1:0]       in         Preset level: 00 low, 01 middle, 10 high
div_rst         in         Divider reset, high while preset
div_sel[1:0]    in         Ratio: 00 16, 01 14, 10 12
ph[7:0]         out        Phases, ph(k) at 45k degrees, 10 fF load each
vctrl           inout      Control voltage, for observation
vdd, vss        supply     0.7 V plus or minus 5%
==============  =========  ===================================================

3. Blocks
---------

Each leaf is one xschem schematic, with the reason for each size beside the
device. The following table summarises the cells.

==============  =======  =====================================================
Cell            Devices  Design
==============  =======  =====================================================
ring_cell       20       NMOS input pair (6 fins), cross-coupled pair (4),
                         fixed PMOS loads on vload (6), slvt PMOS pull-up and
                         long NMOS current steal on vctrl, five binary PMOS
                         switches with 0.4 fF unit capacitors on each output
dts             12       Input inverters into a weak cross-coupled pair
phase_buffer    8        Four inverters, non-inverting, 32/28 fins last stage
divider         112      TSPC divide-by-2, then a self-correcting TSPC
                         Johnson counter by 8, 7 or 6 with latched select
retimer         11       TSPC flip-flop and output inverter, clocked on tap7
refbuf          4        Two inverters
pfd             62       Static flip-flops, reset through a NAND and three
                         inverters (about 40 ps)
charge_pump     75       Binary lvt legs, slvt steering switches, dummies
follower        23       Complementary input halves, class-A output stage
loop_filter     34       R, C1, C2 and three transmission-gate preset switches
bias            8        Pump current across a replica of R/4, vload and
                         preset ladders
==============  =======  =====================================================

The vctrl part of the ring load is a slvt PMOS pull-up together with a long
NMOS current steal. No single device keeps strong inversion with 0.2 V of gate
drive at the top of the control window, but the two gains peak at opposite
ends, so a band's gain stays within 1.4:1 over the window (ring bench at tt and
ff, schematic). The band capacitors are switched by PMOS devices, so a higher
band code is a faster band.

4. Loop parameters
------------------

The noise budget (doc/noise_budget.rst, run ``make budget`` at tt, mode 0,
schematic) sized the filter in the following table. The values are written
to model/filter.spice, which the filter and the bias read. The bias block
sets the pump current from the same file.

=====================  ==============  =======================================
Parameter              Value           Source
=====================  ==============  =======================================
Band at 4.0 GHz        19              tt, middle-preset search
Kvco                   -1.59 GHz/V     tt, slope at the lock vctrl
Icp                    20 uA           code 32
R                      37.47 kohm      times rscale
C1                     1.698 pF        times cscale
C2                     87.5 fF         times cscale
Crossover              11.3 MHz        nominal loop gain
Phase margin           56.7 deg        with reference sampling and 40 ps delay
Jitter estimate        5.69 ps rms     10 kHz to 100 MHz, model estimate
=====================  ==============  =======================================

The budget found that no nominal crossover keeps 55 degrees over the whole
0.56 to 1.8 loop-gain spread once reference sampling is counted. It sized the
filter at the top of the range that keeps 6 to 20 MHz (10.5 to 11.3 MHz),
where the worst margin is 45 degrees. The in-band noise meets the
high-pass-shaped oscillator noise at 55 MHz, outside that range for any pump
current the pump can give. Both are unmet and listed in signoff/pending.

5. Results
----------

RESULTS_SECTION

6. Jitter budget
----------------

The following table gives the jitter of each source at tt in mode 0, from the
noise budget (model estimate from device noise and impulse sensitivity of the
schematic netlists, crossover 11.3 MHz).

================================  ==============
Source                            ps rms
================================  ==============
Ring (thermal and flicker)        4.71
vload from the bias divider       2.97
Charge pump, follower and bias    0.96
Filter resistor                   0.63
Reference (-150 dBc/Hz floor)     0.15
Reference buffer and PFD          0.08
Retimer                           0.07
Converters and phase buffers      0.02
Total                             5.69
================================  ==============

The ring and vload together exceed the plan's 1.5 ps for the oscillator.
The vload divider (85 kohm and 15 kohm, 1 pF) passes its noise above the loop
bandwidth, and the ring's frequency moves 16.8 GHz/V with vload. A larger
decoupling capacitor or a filter in series with vload, and a ring with more
current, are the next steps.

7. Power
--------

The following table gives the power of each block at tt, 4.0 GHz. The pump
side figures come from benches/pump_dev.py, the converter and buffer figure
from benches/phases.py, and the divider figure from benches/divider.py, all
schematic, wire scale 1, with the first ring sizing. The whole loop's power is
the power row of section 5.

============================================  ==========
Block                                         Power (mW)
============================================  ==========
Ring, 4 cells with band loads                 0.25
dts and phase buffers, 16 buffers             0.66
Divider and retimer                           0.007
refbuf, pfd, charge pump, follower, bias      0.18
============================================  ==========

8. CPU time
-----------

CPU_SECTION

9. Bring-up
-----------

The loop was first closed with the oscillator and the dividers behavioural
(the settling run of the loop bench) and the reference buffer, PFD, pump,
follower, bias and filter on transistors. The transistor ring, converters,
buffers, divider and retimer were then added in one step. A first whole
transistor run of 20 reference cycles at tt, started from a band and vctrl
of an earlier ring sizing, ran at 3.5 GHz and pulled in toward 4.0 GHz with
vctrl driven below the window, which confirmed the loop's sign and the
feedback ratio. The blocks were not swapped in one at a time.
