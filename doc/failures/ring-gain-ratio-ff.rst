Band gain ratio over 2:1 at ff
==============================

1. Failure
----------

The ring bench at ff (0.735 V, -40 C, wire scale 1) gave gain ratios of 2.00
to 2.10 for bands 0 to 47 (gain_ratio_max = 2.102 at band 30), against the
2:1 that a band's gain may vary over the control window. With doubled wires
at ff the worst band gives 2.117. At tt the worst band gives 1.68 and at ss
1.32 (1.30 with doubled wires). In every band at ff the gain is highest at the low
end of the window (4.36 GHz/V at band 30 between 0.200 and 0.235 V) and lowest
at the high end (2.07 GHz/V between 0.500 and 0.535 V).

2. Cause
--------

The two vctrl devices were scaled by eight together, so their balance is
that of the first cut. At ff and -40 C the slvt pull-up, whose gain peaks at
the low end of the window, gains more than the long current steal, whose
gain peaks at the high end.

3. Fix, not yet made
--------------------

The current steal should take a larger share (for example 10 fins against
the pull-up's 8, or a shorter length), which raises the gain at the high end
at every corner. The change needs the ring bench at every corner and wire
scale again, and it was not made in this round.

4. On the final ring
--------------------

With the 6 fF fixed capacitors, the 2.6 fF band unit and the wider
converters, the sign-off run of 85201a1 gave a largest gain ratio of 2.29 at
ff (2.18 with doubled wires), 1.85 at tt (1.79) and 1.43 at ss (1.39). The
smaller fixed capacitance leaves the vctrl devices a larger share of the
fast bands' load, so the ratio at ff grew. The model bench takes the local
gain at the lock point against the slope between the presets as a trim
factor, and its rows loop_bandwidth and phase_margin are met at ff. The fix
of section 3 is still not made.
