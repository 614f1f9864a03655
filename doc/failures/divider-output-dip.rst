Divider counter outputs dipped at clock edges
=============================================

What failed
-----------

With every TSPC stage of the counter at one fin, a held-high counter output
dipped at each rising edge of the divide-by-2 clock. At 6 GHz the first
counter output fell to 0.36 V at tt and the others to 0.38 to 0.51 V at tt
and ss, near the switching threshold of the gates that read them
(build/runs/divider/glitch, minimum over each held-high interval, one input
period clear of its own edges). The divider still counted correctly.

Cause
-----

At the clock edge the output stage's clocked pull-down conducts before its
second-stage node has fallen. The 0.15 fF wire load on the node between the
two pull-down devices adds charge sharing with the output, which carries
little more load than that node.

Fix
---

The second stage of each counter flop has 2 fins and the output pull-down
1 fin, with the clocked device next to the output. Moving the clocked
device to the foot of the stack was tried and was no better, because the
charge sharing then happens when the second stage precharges. A third fin
in the second stage gained only 0.03 V. The remaining dip is at most 0.19 V
(0.47 V at ss, 0.52 V at tt, 0.56 V at ff).
