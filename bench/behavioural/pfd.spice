* behavioural tristate pfd with a delayed reset
.subckt pfd_behavioural REF FB UP UPB DN DNB VDD VSS params: reset_delay=20p

* input levels
Bref reference VSS v = 0.5*(1 + tanh((v(REF, VSS) - 0.5*v(VDD, VSS))/0.01))
Bfb feedback VSS v = 0.5*(1 + tanh((v(FB, VSS) - 0.5*v(VDD, VSS))/0.01))

* state latches
* A latch is set while its input is high and not yet used. The used flag completes itself once
* started and holds until the input falls, so a reset that ends while REF or FB is still high
* cannot set the latch again.
Cup up_state VSS 1p ic=0
Bup VSS up_state i = v(reference, VSS)*(1 - v(up_used, VSS))*(1 - v(up_state, VSS))
+ - v(clear, VSS)*v(up_state, VSS)
Cup_used up_used VSS 3p ic=0
Bup_used VSS up_used i = v(reference, VSS)*(0.5 + 0.5*tanh((v(up_state, VSS) - 0.8)/0.05) + 10*v(up_used, VSS))*(1 - v(up_used, VSS))
+ - (1 - v(reference, VSS))*v(up_used, VSS)
Cdown down_state VSS 1p ic=0
Bdown VSS down_state i = v(feedback, VSS)*(1 - v(down_used, VSS))*(1 - v(down_state, VSS))
+ - v(clear, VSS)*v(down_state, VSS)
Cdown_used down_used VSS 3p ic=0
Bdown_used VSS down_used i = v(feedback, VSS)*(0.5 + 0.5*tanh((v(down_state, VSS) - 0.8)/0.05) + 10*v(down_used, VSS))*(1 - v(down_used, VSS))
+ - (1 - v(feedback, VSS))*v(down_used, VSS)

* reset path
Bboth both VSS v = 0.25*(1 + tanh((v(up_state, VSS) - 0.5)/0.05))*(1 + tanh((v(down_state, VSS) - 0.5)/0.05))
Rreset both reset 1k
Creset reset VSS {reset_delay/1k}
Bclear clear VSS v = 0.5*(1 + tanh((v(reset, VSS) - 0.5)/0.05))

* outputs
Bupout UP VSS v = v(VDD, VSS)*v(up_state, VSS)
Bupb UPB VSS v = v(VDD, VSS)*(1 - v(up_state, VSS))
Bdnout DN VSS v = v(VDD, VSS)*v(down_state, VSS)
Bdnb DNB VSS v = v(VDD, VSS)*(1 - v(down_state, VSS))
.ends pfd_behavioural
