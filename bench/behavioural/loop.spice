* behavioural mdll loop at 250 MHz
.param vdd=0.7 wire=1 rspread=1 cspread=1
.param fref=250e6 band=128 vpreset=0.35 error0=10p periods=40
.param f0=4e9 code0=128 kband=0.005 kv=1e9 beta=0.333
.param tref0=1n
.param finitial={f0*(1 + kband*(band - code0)) + kv*(vpreset - vdd/2)}
.param first={floor(finitial*(tref0 + error0) + 0.5)}

.include ../../spice/osc_behavioural.spice
.include ../../spice/divider_behavioural.spice
.include pfd.spice
.include pump.spice
.include loop_filter.spice

* supplies and bench levels
Vdd vdd 0 {vdd}
Vdiv_en div_en 0 {vdd}
Vref ref 0 pulse(0 {vdd} {tref0 - 10p} 20p 20p {0.5/fref - 20p} {1/fref})

* band code bits
Vband7 band7 0 {vdd*(floor(band/128) - 2*floor(band/256))}
Vband6 band6 0 {vdd*(floor(band/64) - 2*floor(band/128))}
Vband5 band5 0 {vdd*(floor(band/32) - 2*floor(band/64))}
Vband4 band4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
Vband3 band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vband2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vband0 band0 0 {vdd*(band - 2*floor(band/2))}

* oscillator and divider
* phase0 puts natural edge number "first" exactly error0 after the first reference edge.
Xosc vctrl band7 band6 band5 band4 band3 band2 band1 band0 ref sel a out tape tapl vdd 0
+ osc_behavioural f0={f0} code0={code0} kband={kband} kv={kv} vmid={vdd/2} beta={beta}
+ fnom={16*fref} phase0={first - finitial*(tref0 + error0)}
Xdiv a tape tapl div_en vdd sel selb div vdd 0 divider_behavioural first={first} threshold={vdd/2}

* feedback edge of the replaced cycle
Bfb fb 0 v = v(a)*0.5*(1 + tanh((v(sel) - 0.5*vdd)/0.03))

* pfd, pump and filter
Xpfd ref fb up upb dn dnb vdd 0 pfd_behavioural
Xpump up dn vctrl vdd 0 pump_behavioural icp=10u
Xfilter vctrl 0 loop_filter r=10k c1=200f c2=20f preset={vpreset}
Cwire_vctrl vctrl 0 {2f*wire} ic={vpreset}

.tran 1p {tref0 + periods/fref} 0 1p uic
.control
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata loop.txt v(ref) v(a) v(out) v(sel) v(fb) v(up) v(dn) v(vctrl)
.endc
.end
