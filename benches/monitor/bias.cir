* bias cell operating point, for the .nodeset of the search copies
* ==============================================================================
* bias.cir   Operating point of the bias cell as the search copies load it
* ==============================================================================
.include corner.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* bias with the pump and follower as resistors, as in each search copy
Xbias     ibias vpreset2 vpreset1 vpreset0 ibias_follower vtrack_hi vtrack_lo vdd 0 bias
Rpump     ibias 0 5k
Rfollower ibias_follower 0 10k

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* A transient of two points, so the operating point is written with a time
* column like every other run
.tran 1p 2p
.control
if $?data = 0
  set data = bias.dat
end
set wr_singlescale
set wr_vecnames
run
wrdata $data v(xbias.vset) v(xbias.vr) v(xbias.gate) v(xbias.oa) v(xbias.tail) v(ibias) v(ibias_follower) v(vtrack_lo) v(vtrack_hi)
.endc
.end
