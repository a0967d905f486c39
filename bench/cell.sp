* delay modulation of the dcell and repmux against dcell delay

* the cells run from a fixed rail near the ring's operating VR instead of the current-fed one
.param vring=0.45
.param tedge=10p
.csparam vring={vring}
.csparam nm={dcell_nm}
.csparam lm={dcell_lm}
.csparam lc={dcell_lc}

vdd vdd 0 {vdd}
vr vr 0 {vring}
vss vss 0 0
vsel sel 0 0
vselb selb 0 {vdd}
vstim stim 0 pulse(0 {vring} 100p {tedge} {tedge} {200p-tedge} 400p)

* source stage, cell under test, next stage
* the source and next stages take the opposite coupling level, so every stage sees the same
* agreement as in a ring and the input edge slows or speeds up with the cell
.subckt chain stim c cb out vr vss sel selb
Np drive stim vr vr pmos_lvt l=20n nfin=2
Nn drive stim vss vss nmos_lvt l=20n nfin=2
xdriver drive cb in vr vss dcell
xcell in c out vr vss dcell
xload out cb next vr vss dcell
cdrive drive vss {0.5f*wire}
cin in vss {0.5f*wire}
cout out vss {0.5f*wire}
cnext next vss {0.5f*wire}
.ends

.subckt muxchain stim c cb out vr vss sel selb
Np drive stim vr vr pmos_lvt l=20n nfin=2
Nn drive stim vss vss nmos_lvt l=20n nfin=2
xdriver drive cb in vr vss dcell
xcell in vss sel selb c out vr vr vss repmux
xload out cb next vr vss dcell
cdrive drive vss {0.5f*wire}
cin in vss {0.5f*wire}
cout out vss {0.5f*wire}
cnext next vss {0.5f*wire}
.ends

* C high agrees with a falling output and C low with a rising one
xhigh stim vr vss outhigh vr vss sel selb chain
xlow stim vss vr outlow vr vss sel selb chain
xmuxhigh stim vr vss muxhigh vr vss sel selb muxchain
xmuxlow stim vss vr muxlow vr vss sel selb muxchain

.options method=trap
.control
let threshold = vring / 2
let index = 0
let count = 0
let worst = 0

* repmux against dcell at the nominal sizes
tran 0.05p 850p 0 0.5p uic
let cell_fall_high = -1
let cell_rise_high = -1
let cell_fall_low = -1
let cell_rise_low = -1
let mux_fall_high = -1
let mux_rise_high = -1
let mux_fall_low = -1
let mux_rise_low = -1
meas tran cell_fall_high trig v(xhigh.in) val=$&threshold td=480p rise=1 targ v(outhigh) val=$&threshold td=480p fall=1
meas tran cell_rise_high trig v(xhigh.in) val=$&threshold td=480p fall=1 targ v(outhigh) val=$&threshold td=480p rise=1
meas tran cell_fall_low trig v(xlow.in) val=$&threshold td=480p rise=1 targ v(outlow) val=$&threshold td=480p fall=1
meas tran cell_rise_low trig v(xlow.in) val=$&threshold td=480p fall=1 targ v(outlow) val=$&threshold td=480p rise=1
meas tran mux_fall_high trig v(xmuxhigh.in) val=$&threshold td=480p rise=1 targ v(muxhigh) val=$&threshold td=480p fall=1
meas tran mux_rise_high trig v(xmuxhigh.in) val=$&threshold td=480p fall=1 targ v(muxhigh) val=$&threshold td=480p rise=1
meas tran mux_fall_low trig v(xmuxlow.in) val=$&threshold td=480p rise=1 targ v(muxlow) val=$&threshold td=480p fall=1
meas tran mux_rise_low trig v(xmuxlow.in) val=$&threshold td=480p fall=1 targ v(muxlow) val=$&threshold td=480p rise=1
let valid = (cell_fall_high gt 0) and (cell_rise_high gt 0) and (cell_fall_low gt 0) and (cell_rise_low gt 0)
let valid = valid and (mux_fall_high gt 0) and (mux_rise_high gt 0) and (mux_fall_low gt 0) and (mux_rise_low gt 0)
if valid
  let diff = abs(mux_fall_high - cell_fall_high)
  let diff = max(diff, abs(mux_rise_high - cell_rise_high))
  let diff = max(diff, abs(mux_fall_low - cell_fall_low))
  let diff = max(diff, abs(mux_rise_low - cell_rise_low))
  let diff = diff * 1e12
  echo "mux_delay_diff_ps = $&diff"
else
  echo "mux delay measurement failed"
end

* coupling sweep, nm = 2 gives ratios of 0.5 to 2
foreach coupling 1 2 3 4
  alterparam dcell_nc=$coupling
  reset
  tran 0.05p 850p 0 0.5p uic
  let const.index = const.index + 1
  let fall_min = -1
  let fall_max = -1
  let rise_min = -1
  let rise_max = -1
  meas tran fall_min trig v(xhigh.in) val=$&threshold td=480p rise=1 targ v(outhigh) val=$&threshold td=480p fall=1
  meas tran rise_max trig v(xhigh.in) val=$&threshold td=480p fall=1 targ v(outhigh) val=$&threshold td=480p rise=1
  meas tran fall_max trig v(xlow.in) val=$&threshold td=480p rise=1 targ v(outlow) val=$&threshold td=480p fall=1
  meas tran rise_min trig v(xlow.in) val=$&threshold td=480p fall=1 targ v(outlow) val=$&threshold td=480p rise=1
  let valid = (fall_min gt 0) and (fall_max gt 0) and (rise_min gt 0) and (rise_max gt 0)
  if valid
    let eta_fall = fall_max / fall_min
    let eta_rise = rise_max / rise_min
    let formula = 1 + $coupling * const.lm / (2 * const.nm * const.lc)
    let error = max(abs(eta_fall / formula - 1), abs(eta_rise / formula - 1)) * 100
    let const.worst = max(const.worst, error)
    let const.count = const.count + 1
    let ratio = $coupling / const.nm
    echo "eta_ratio_$&const.index = $&ratio"
    echo "eta_meas_fall_$&const.index = $&eta_fall"
    echo "eta_meas_rise_$&const.index = $&eta_rise"
    echo "eta_formula_$&const.index = $&formula"
    echo "eta_err_pct_$&const.index = $&error"
  else
    echo "eta measurement failed at nc = $coupling"
  end
end

setplot const
if count gt 0
  echo "eta_err_pct = $&worst"
end
echo "eta_ratios = $&count"

.endc
.end
