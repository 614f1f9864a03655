Ring bench CPU time against its 8-minute budget
===============================================

1. Failure
----------

The ring bench measures all 64 bands at the two window ends and the three
presets, then runs twelve start-up cases. In the whole sign-off run of
85201a1 it took 29.3, 45.4 and 20.5 CPU minutes at tt, ss and ff with the
schematic netlists, and 25.7, 39.5 and 18.6 with doubled wires, against the
8 CPU minutes a corner of the verification plan.

2. Cause
--------

The clock generator costs a fixed amount of CPU per simulated picosecond,
because the 1 ps maximum step sets the time points (3.2 Newton iterations a
point, 92% of it in the device models). The ring bench of 433b7db was run
again at ss with doubled wires (wire scale 2) and at ff with the schematic
netlists (wire scale 1), on the netlist build and the machine of the runs
in section 5. It spent its CPU as given in the following table. No stepped
run was retried.

==================  ===========  ====  ==============  =========  =======
Part                Corner       Runs  Simulated (ns)  CPU (min)  ms a ps
==================  ===========  ====  ==============  =========  =======
Anchor bands        ss, wires 2  3     20.5            1.74       5.1
Other bands         ss, wires 2  6     294.6           19.54      4.0
Start-up            ss, wires 2  12    57.7            4.46       4.6
Total               ss, wires 2  21    372.9           25.74
Anchor bands        ff           3     8.5             0.71       5.0
Other bands         ff           6     93.7            7.84       5.0
Start-up            ff           12    34.4            3.16       5.5
Total               ff           21    136.6           11.70
==================  ===========  ====  ==============  =========  =======

The CPU of a run rises with the load of the machine, which was 10 to 17 in
the whole sign-off run and about 8 here, so these figures are lower than
those of section 1.

Three parts of this time were not needed by any figure:

- The sixteen phase buffers and their 10 fF loads are 128 of the 312
  devices of the clock generator, and 40 to 50% of the CPU of every run.
- The period guesses of the bands between the anchors were straight lines
  in the band code between bands 63, 31 and 0, with a 10% margin. The period
  is convex in the band code, so the lines overestimated it by 6% on average
  and by up to 20% (tuning curves of ss, wire scale 2). With the margin the
  holds were 17% longer than the measured periods needed on average.
- A failed reading would have rerun its whole run of eleven bands at twice
  the periods.

3. Fix
------

The tuning-curve and start-up runs leave out the phase buffers and their
loads. The bench builds a clockgen_unbuffered subckt from the clockgen
netlist of the build, with the phase buffer instances removed and every
wire capacitor kept, and reads the eight converter outputs (d0 to d7). The
ring therefore keeps the eight converters as its load. The effect of the
buffers was measured with identical schedules, once with the whole clock
generator and once without the buffers. At tt and ss these were stepped
runs with the decks of minocta/ringsim.py at 433b7db. At ff they were runs
of 4 ns at one band and vctrl on 6b68b9f, with the frequency taken as the
mean over the last 2.5 ns. The following table gives the largest change.

==========================  ===============  ================================
Corner                      Bands            Largest change of frequency
==========================  ===============  ================================
tt, wire scale 1            50, 10           0.029% (band 50, vctrl 0.476 V)
ss, wire scale 2            63, 31, 0        0.007% (band 63, vctrl 0.333 V)
ff, wire scale 1            63, 40           0.006% (band 40, vctrl 0.35 V)
==========================  ===============  ================================

A start-up run of band 0 at the high preset at ss with doubled wires, from
the supply ramp, on 6b68b9f, oscillated at 0.770 GHz with and without the buffers. The
ring left the symmetric state about 0.2 ns later without them, well inside
the 2 ns that the start criterion allows.

The period guesses are a cubic in the band code through four anchor bands
(63, 42, 21 and 0) at each level, with a 3% margin. On the tuning curves of
ss with doubled wires the cubic lies within 1.6% of the measured periods.
Each reading must now start at least 5/8 of its own measured period after
its step, so a guess that was too short fails the band even when the phase
intervals agree within 1%. A band that fails is rerun alone, at 1.1 times
its measured periods, and a second failure stops the bench.

The level holds, the settling time before a reading and the length of the
start-up runs are unchanged.

4. Band changes
---------------

A band change that switches in a bank capacitor kicks the ring with the
charge that the capacitor held while it was off. Stepped runs at ss with
doubled wires on 6b68b9f (bands 50 to 46 and 33 to 30 in both orders, each
level held three periods) measured how far a reading at a given time after
a change lies from the reading 2.25 periods after it. The following table
gives the results for changes between adjacent codes.

==================  ===================  ===========  ===========  ===========
Change              Switched in          1.0 period   1.5 periods  2.0 periods
==================  ===================  ===========  ===========  ===========
48 to 47            20.8 fF              0.28%        0.006%       0.003%
47 to 48            four, 19.5 fF        0.46%        0.018%       0.001%
32 to 31            41.6 fF              0.14%        0.001%       0.001%
50 to 49            2.6 fF               0.047%       0.001%       0.001%
49 to 48            1.3 fF               0.000%       0.002%       0.003%
==================  ===================  ===========  ===========  ===========

The bench of 433b7db read a band 1.125 periods after its change. Its runs
of falling codes switched in one capacitor at each change, of up to 41.6 fF
(band 32 to band 30, around anchor 31). In a trial run of rising codes,
which switched in up to four capacitors at once, band 48 read 0.14% high at
the top of the window, and its gain ratio at ss with doubled wires rose
from 1.33 to 1.57. The bench now runs falling codes, and holds a band
change that switches in a capacitor larger than the half unit for one
period instead of half a period (1.625 periods before the reading).

5. Results
----------

The following table gives the CPU of the ring bench of 433b7db and of
6b68b9f, from the CPU record of each run (at most two ngspice runs at once,
on a machine shared with other runs).

===========  =======  =========  ===============  ==============
Corner       Commit   CPU (min)  Chain CPU (min)  Simulated (ns)
===========  =======  =========  ===============  ==============
ss, wires 2  433b7db  25.74      13.47            372.9
ss, wires 2  6b68b9f  15.30      8.21             356.3
ff           433b7db  11.70      6.03             136.6
ff           6b68b9f  5.89       3.14             133.0
===========  =======  =========  ===============  ==============

The following table gives every row figure and the other summary figures
of the same four runs.

==================  ============  ============  ============  ============
Figure              ss, wires 2   ss, wires 2   ff            ff
                    433b7db       6b68b9f       433b7db       6b68b9f
==================  ============  ============  ============  ============
cover_low_ghz       0.7619        0.7619        2.6496        2.6496
cover_high_ghz      4.9254        4.9257        12.0060       12.0126
band_overlap_pct    84.04         84.07         88.21         88.17
preset_overlap_pct  82.27         82.27         85.19         85.08
middle_step_pct     19.17         19.17         15.91         16.06
lock_band           57            57            19            19
lock_vctrl          0.3234        0.3235        0.3661        0.3662
lock_middle_half    1             1             1             1
gain_ratio_max      1.385         1.361         2.265         2.222
start_failures      0             0             0             0
==================  ============  ============  ============  ============

At tt with the schematic netlists the bench of 6b68b9f took 8.62 CPU
minutes (chain 4.53) for 205.5 ns. The bench of 433b7db was not run again
at tt. Its figures in the whole sign-off run of 85201a1 are compared with
those of 6b68b9f in the following table.

==================  ============  ============
Figure              tt, 85201a1   tt, 6b68b9f
==================  ============  ============
cover_low_ghz       1.47          1.4684
cover_high_ghz      7.90          7.9064
band_overlap_pct    86.7          86.63
preset_overlap_pct  84.1          84.07
lock_band           41            41
lock_vctrl          0.370         0.3718
gain_ratio_max      1.85          1.753
start_failures      0             0
==================  ============  ============

The readings of a band move by up to 0.06% at ss with doubled wires and
0.09% at ff, with no common direction, while the buffers move a frequency
by less than 0.03%. Three causes were found:

- Each reading starts 5/8 of a period after its vctrl step and is still up
  to 0.05% from its settled value after the large steps between a window
  end and the middle preset. The error changes sign with the direction of
  the step, which alternates from band to band in a run. The new anchors
  change the position of many bands in their runs, and with it the
  direction.
- The converter outputs switch 16 ps before the phase outputs at ff (a
  fifth of a period at 12 GHz), so a reading sees the ring later after its
  step. At 10 to 12 GHz the readings of one band and level also scatter by
  up to 0.1% between 1 and 2.25 periods after the step, because a reading
  spans only about 42 ps at the 1 ps step. The fastest band at ff (anchor
  63, read at the same time in both runs) moved by 0.055% at the low window
  end, against 0.004% in the run of 4 ns.
- The longer hold after a capacitor is switched in removes errors of up to
  0.05% at the first reading of the bands concerned.

The row figures (cover_low_ghz, cover_high_ghz, band_overlap_pct and
start_failures) move by far less than their margins. The gain ratios move
most, by up to 0.08 at ss with doubled wires and 0.17 at ff, because the
short segments at the window ends (13 to 35 mV) turn a 0.05% reading error
into 2 to 6% of a segment's gain. The largest ratio of 433b7db came from a
band read after a large capacitor was switched in, at both corners: band 47
after band 48 at ss with doubled wires (1.385, now 1.325) and band 30 after
band 32 at ff (2.265, now 2.165). In both, the window end that the band
read first was 0.05% high.

6. Remaining time
-----------------

At ss with doubled wires the 320 readings alone hold 249 ns at 1.25
periods each (5/8 of a period to settle and up to 5/8 to see five
successive phase edges), which is over 10 CPU minutes at the measured 2.5
ms a picosecond. The band changes add about 30 ns, the anchors 27 ns and
the start-up runs 58 ns. The 8 minutes of the plan cannot be met at ss with
these holds.

A shorter settling time is not sound. The phase-interval check passes 3/8
of a period after a step, but the reading is then up to 0.26% off at ss
with doubled wires, and 0.05% off at 5/8. A settling time of one period
would bring the level-step error within 0.008% and would cost about 30%
more time.
