.. ==============================================================================
.. control_logic.rst   Rules for minocta_ctrl, not yet built
.. ==============================================================================

1. Control logic
================

The control logic, minocta_ctrl, is not built yet. Its outputs are static during
a transistor loop run, which starts from preset codes, so the first closed loop
does not need it. This page holds the rules that it must follow when it is
written, including those added after the second review of the plan. Each rule
is listed in signoff/pending until the logic bench covers it.

1.1 Sequence
------------

After reset, and after any write to CTRL, MODE, BAND_OVR or TRIM, the sequencer
resets the divider in the new ratio, disables the pump (cp_en low), holds vctrl
at the middle preset and sets band 32. Band search is a six-step binary search
at the middle preset that counts feedback cycles in windows of 64 reference
cycles. The two bands that bracket the target are both measured, and the one
whose frequency at the middle preset lies nearer the target is kept.

1.2 Gain measurement and pump code
----------------------------------

The kept band is counted over 512 reference cycles at the low and at the high
preset. The presets are fixed fractions of vdd (0.32, 0.50 and 0.68), so their
spacing is known to the logic as 0.36 vdd and the count difference maps to a
gain without a supply-dependent error. Calibration succeeds only if the target
count lies between the two counts with at least one count of margin at each
end. The pump code is then set to hold Icp Kvco / N at the TRIM target.

Each count can be off by almost one, so a difference can be off by almost two.
Over 512 cycles an 8% band span is 41 counts, and the count error moves the
measured gain by at most 5%. The model's bandwidth and phase-margin rows must
include this worst count error on top of the spread of the other trim factors.

1.3 Lock and loss of lock
-------------------------

Lock is declared after four consecutive gapless windows of exactly 64 counts.
While lock is declared, any single window that is not exactly 64 is a loss of
lock. This catches a loop that slips one cycle every few hundred reference
cycles, such as a ring held 0.3% slow with vctrl at its limit, which reads 63
in only one window of about five. Loss of lock restarts the sequence. A
watchdog restarts the sequence if lock is not declared within 16 windows of the
release, and after three restarts it sets cal_fail. Lock is never declared
while cal_fail is set.

1.4 Cases the logic bench must hold
-----------------------------------

The following cases must be in the self-checking bench when the logic is built.

========================================================  ==========================
Case                                                      Expected
========================================================  ==========================
Constant 0.3% frequency error after lock                  lock lost, sequence restarts
Target midway between the two most widely spaced bands    nearer band kept, lock
Target at the top edge of the fastest band at ss          lock, or cal_fail if outside
MODE write in every sequencer state                       sequence restarts
Stopped feedback clock                                    count zero, lock lost
Counts stuck at 63 and at 65                              no lock, cal_fail after 3
Calibration that cannot succeed                           cal_fail, no lock
========================================================  ==========================
