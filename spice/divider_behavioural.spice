* behavioural selcnt: divide-by-16 with the SEL window, SEL only with REPL_EN
.subckt divider_behavioural CK TAPE TAPL DIV_EN REPL_EN SEL SELB DIV VDD VSS params: first=1 threshold=0.35

* count falling CK edges
* The count turns half a cycle ahead of the window, so its own timing never reaches SEL.
Aclock [CK] [clock] divider_threshold
Ainvert clock clockb divider_inverter
Acount clockb count divider_count
Acount_out [count] [counted] divider_level
.model divider_threshold adc_bridge(in_low={threshold} in_high={threshold} rise_delay=1e-12 fall_delay=1e-12)
.model divider_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model divider_count d_fdiv(div_factor=16 high_cycles=1 i_count={17 - first} rise_delay=1e-12 fall_delay=1e-12)
.model divider_level dac_bridge(out_low=0 out_high=1 t_rise=5e-12 t_fall=5e-12)

* window from the early and late taps
Bearly early VSS v = 0.5*(1 + tanh((v(TAPE, VSS) - 0.5*v(VDD, VSS))/0.03))
Blate late VSS v = 0.5*(1 + tanh((v(TAPL, VSS) - 0.5*v(VDD, VSS))/0.03))
Bnatural natural VSS v = 0.5*(1 + tanh((v(CK, VSS) - 0.5*v(VDD, VSS))/0.03))
Benable enable VSS v = 0.5*(1 + tanh((v(DIV_EN, VSS) - 0.5*v(VDD, VSS))/0.03))
Breplace replace VSS v = 0.5*(1 + tanh((v(REPL_EN, VSS) - 0.5*v(VDD, VSS))/0.03))
Bsel SEL VSS v = v(VDD, VSS)*v(counted)*v(early)*(1 - v(late))*v(enable)*v(replace)
Bselb SELB VSS v = v(VDD, VSS) - v(SEL, VSS)

* DIV, the counted natural edge held until CK falls
Bdiv divided VSS v = v(VDD, VSS)*v(natural)*v(counted)*v(enable)

* Drive DIV through a 5 ps edge, because the bare source stalled the time step at the detector.
Rdiv divided DIV 1k
Cdiv DIV VSS 5f
.ends divider_behavioural
