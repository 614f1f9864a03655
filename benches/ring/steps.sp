* ==============================================================================
* steps.sp   vctrl and band steps of the anchor run of band 63 at tt
* ==============================================================================
* The benches write their own steps for each run.  These are the window ends
* and the three presets at tt, each held for about 1.25 periods.
Bvctrl vctrl 0 v=0.2+0.024*0.5*(1+tanh((time-4.910714e-10)/3.000e-12))+0.126*0.5*(1+tanh((time-7.142857e-10)/3.000e-12))+0.126*0.5*(1+tanh((time-9.375000e-10)/3.000e-12))+0.024*0.5*(1+tanh((time-1.160714e-09)/3.000e-12))
Bband0 band0 0 v=0.7
Bband1 band1 0 v=0.7
Bband2 band2 0 v=0.7
Bband3 band3 0 v=0.7
Bband4 band4 0 v=0.7
Bband5 band5 0 v=0.7
