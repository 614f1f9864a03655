Divider stopped by the spare select code
========================================

What failed
-----------

The first run of the divider bench's starts from every state (divider bench
at tt on the divider of 2044310, schematic netlists) found 16 wrong starts.
Every one had the select latches holding a and b both low, the one code of
the two latches that no ratio selects. From counter states 0100 and 0101
the divider stopped in every ratio: its output stayed high and the latches,
which open only at the terminal count, never opened again. From 1100 and
1101 with ratio 16 its third output cycle was still wrong, because the
counter ran two short cycles of 6 input cycles before the latches opened. The ratio changes in
every input cycle all divided correctly.

The spare code can be held at power-up. It can also be left by a change of
the selects from 16 to 12 whose edge meets the closing edge of the latch
enable, because latch b takes sel1 directly and latch a takes it through the
NOR gate.

Cause
-----

The first counter flop's input is i1 = not ((q3 and a) or (o4 and b)). With
a and b both low it is high in every state, so o1 is cleared at every
rising edge of ck2, and the counter settles at 0101, where the latch enable
(y and o3) stays low.

Fix
---

The spare code now counts as ratio 16. The o4 branch of the i1 gate takes
b or not a, through an inverter on a, an n-device beside the b device and a
p-device in series with it, four devices of one fin each (116 in the
divider). The three used codes keep their logic. Only ratio 12 pulls i1 up
through the series device, and i1 has a half-rate cycle of slack there.

With the fix every start and change divided correctly at tt, ss and ff,
and the headroom stayed at the sweep's top of 12.5% (datasheet, section
5.3).
