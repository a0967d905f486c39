* wavrix_ctrl in d_cosim from reset, REF at 250 MHz
.include corner.spice
.include cosim_ctrl.spice

vdd vdd 0 {vdd}

* reference, the divider 10 ps behind it, and reset
vref ref_source 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
vdiv div_source 0 pulse(0 {vdd} 2.01n 20p 20p 1.98n 4n)
vreset reset_n_source 0 pwl(0 0 21n 0 21.02n {vdd})

* EL reads late, early, late, late, early, late for the six search bits, so the search ends on
* coarse code 45 (band 728). With the reset released at 21 ns the bits are decided at 334 ns and
* every 48 ns after, and EL moves 10 ns after each decision.
vel el_source 0 pwl(0 {vdd} 344n {vdd} 344.02n 0 392n 0 392.02n {vdd} 488n {vdd} 488.02n 0 536n 0 536.02n {vdd})

* INWIN is asserted after the search, so that REPL_EN rises once it has held
vinwin inwin_source 0 pwl(0 0 600n 0 600.02n {vdd})

* window comparator idle
vvchi vc_hi_source 0 0
vvclo vc_lo_source 0 0

* sources through 1 kohm and the wires
rref ref_source ref 1k
rdiv div_source div 1k
rreset reset_n_source reset_n 1k
rel el_source el 1k
rinwin inwin_source inwin 1k
rvchi vc_hi_source vc_hi 1k
rvclo vc_lo_source vc_lo 1k
cref ref 0 {2f*wire}
cdiv div 0 {2f*wire}
creset reset_n 0 {2f*wire}
cel el 0 {2f*wire}
cinwin inwin 0 {2f*wire}
cvchi vc_hi 0 {2f*wire}
cvclo vc_lo 0 {2f*wire}

xctrl vdd 0 ref div reset_n el inwin vc_hi vc_lo
+ band9 band8 band7 band6 band5 band4 band3 band2 band1 band0 cp_en vc_pre div_en repl_en lock wavrix_ctrl

* block inputs on the logic's outputs
xload9 band9 vdd 0 ctrl_data_pin
xload8 band8 vdd 0 ctrl_data_pin
xload7 band7 vdd 0 ctrl_data_pin
xload6 band6 vdd 0 ctrl_data_pin
xload5 band5 vdd 0 ctrl_data_pin
xload4 band4 vdd 0 ctrl_data_pin
xload3 band3 vdd 0 ctrl_data_pin
xload2 band2 vdd 0 ctrl_data_pin
xload1 band1 vdd 0 ctrl_data_pin
xload0 band0 vdd 0 ctrl_data_pin
xloadcp cp_en vdd 0 ctrl_data_pin
xloadpre vc_pre vdd 0 ctrl_data_pin
xloaddiv div_en vdd 0 ctrl_data_pin
xloadrepl repl_en vdd 0 ctrl_data_pin
xloadlock lock vdd 0 ctrl_data_pin

.control
set norefvalue
save v(ref) v(inwin) v(band9) v(band8) v(band7) v(band6) v(band5) v(band4) v(band3) v(band2) v(band1) v(band0) v(cp_en) v(vc_pre) v(div_en) v(repl_en) v(lock)
* At ff and -40 C runs with a largest step of 10 ps stopped on a time step too small at an edge of
* a kit-transistor pin, once with a singular matrix at a FinFET's thermal node. With KLU, a 1 Tohm
* shunt on every node (under 1 pA) and a largest step of 2 ps the run completes.
option klu
option rshunt=1e12
tran 1p 900n 0 2p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata cosim_smoke.txt v(ref) v(inwin) v(band9) v(band8) v(band7) v(band6) v(band5) v(band4) v(band3) v(band2) v(band1) v(band0) v(cp_en) v(vc_pre) v(div_en) v(repl_en) v(lock)
.endc
.end
