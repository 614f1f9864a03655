* preset source resistance into vctrl and C1, middle preset
* ==============================================================================
* source.cir   Preset source admittance into vctrl and C1
* ==============================================================================
.include corner.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

* supply and the middle preset (psel 01)
Vdd     vdd     0 {vdd}
Vpreset preset  0 {vdd}
Vpsel1  psel1   0 0
Vpsel0  psel0   0 {vdd}

* bias with the pump and follower as resistors
Xbias     ibias vp2 vp1 vp0 ibias_follower vth vtl vdd 0 bias
Rpump     ibias 0 5k
Rfollower ibias_follower 0 10k

* vctrl held at the middle tap; the current of Vt gives the admittance into
* vctrl, then a current into C1 gives its impedance
Vt      vctrl 0 dc {vdd/2} ac 1
Xfilter vctrl preset psel1 psel0 vp2 vp1 vp0 vdd 0 loop_filter
Iz      0 xfilter.vz dc 0 ac 0

* ------------------------------------------------------------------------------
* Analysis at 100 kHz
* ------------------------------------------------------------------------------

.control
if $?data = 0
  set data = source.dat
end
set wr_singlescale
set wr_vecnames

* Vt moves to the tap, then two AC runs.  The admittance is fetched from the
* first run's plot by the name kept in $admittance, because plot numbers
* depend on what ran before.
op
let held = v(vp1)
alter Vt dc = $&held
op
ac lin 1 100k 100k
let yre = -real(i(Vt))
let yim = -imag(i(Vt))
set admittance = $curplot
alter Vt ac=0
alter Iz ac=1
ac lin 1 100k 100k
let zre = real(v(xfilter.vz))
let zim = imag(v(xfilter.vz))
let yre = {$admittance}.yre
let yim = {$admittance}.yim
wrdata $data yre yim zre zim
.endc
.end
