Pump current spread above 3% sigma
==================================

What failed
-----------

The bias and pump were resized so that the code-32 pump current holds within
3% sigma under mismatch. The pfdcp bench (30 samples, sink and source at
mid window, each sample's own bias) gives the following spread against the
nominal devices' current.

======  ===========  ===========  ========  ========
Corner  Up nominal   Dn nominal   Up sigma  Dn sigma
======  ===========  ===========  ========  ========
tt      19.84 uA     19.96 uA     4.38%     3.75%
ss      15.51 uA     15.69 uA     3.67%     3.08%
ff      26.18 uA     26.53 uA     5.13%     4.46%
======  ===========  ===========  ========  ========

Before the change the same current spread 17% (sink) and 18% (source) at tt
in a static operating-point run of the bias, follower and pump with 30
mismatch samples (a design study, not one of the benches), of which the bias
alone gave 15%.

Cause
-----

On this kit the threshold mismatch of a device is sigma_vt_1fin over the
square root of its fins, whatever its length, and a mirror's current error
is that shift times gm/Id. The bias amplifier's offset on the 0.28 V replica
and the bias output mirror now give about 2.6% at tt (static run, bias
mismatch alone). The rest is in the pump's mirrors, most of it on the source
side, where the current passes four mirror devices (N1, N3, N5, N35) against
two on the sink side. Each of these devices is held to a gm/Id that leaves
the legs in saturation at the window ends at ss. At ff (-40 C) gm/Id is
higher and the spread is largest.

Pump mirrors of 8 fins a unit at 2 um (NMOS) and 1 um (PMOS) cut the pump's
share by about a third in the same study, but with 4 um bias mirrors they
took over 30 ns to settle after the supply ramp (pump-mirror-settling.rst).
PMOS legs of 2 um lost 19% of the source current at the top of the window at
ss.

Fix
---

Not fixed. The sizes in the schematics are the largest that settle within
the pfdcp bench's 20 ns ramp and keep the pump current within 10% of nominal
over the window. A further step needs the pump's PMOS reference fed from the
bias directly (one mirror fewer on the source side) or more gate area with a
longer start.

With the bias replica of two filter resistors in series (0.30 V across it at
tt, the filter resized to 15.21 kohm), the pfdcp bench gave 4.34% at tt,
3.61% at ss and 5.13% at ff over 30 samples each, about as before, because
the replica voltage is about the same.

Budget
------

The trim budget no longer holds the spread as two constants. The factor
pump_current spans 2.58 sigma of the code-32 current over the mismatch
samples, which the model bench and the noise budget measure at their own
corner with the pfdcp bench's decks. The model bench on 8451ea8 (schematic
netlists, wire scale 1) measured 4.27% at tt, 3.52% at ss, 5.04% at ff and
4.95% at ss_cold, and the filter with C1/C2 = 40 keeps the crossover and the
margin's reserve over the wider gain spread (Noise budget, section 3.2).
