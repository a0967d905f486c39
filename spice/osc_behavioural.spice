* behavioural ccro: ring 0's phase, edge replacement and mux
.subckt osc_behavioural VCTRL BAND7 BAND6 BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 REF SEL A OUT TAPE TAPL VDD VSS
+ params: f0=4e9 code0=128 kband=0.005 kv=1e9 vmid=0.35 beta=0.333
+ fnom=4e9 phase0=0 window=0.2 sharpness=10 mux_delay=4p

* band code from the eight logic inputs
Bcode code VSS v = 128*v(bit7) + 64*v(bit6) + 32*v(bit5) + 16*v(bit4) + 8*v(bit3) + 4*v(bit2) + 2*v(bit1) + v(bit0)
Bbit7 bit7 VSS v = 0.5*(1 + tanh((v(BAND7, VSS) - 0.5*v(VDD, VSS))/0.02))
Bbit6 bit6 VSS v = 0.5*(1 + tanh((v(BAND6, VSS) - 0.5*v(VDD, VSS))/0.02))
Bbit5 bit5 VSS v = 0.5*(1 + tanh((v(BAND5, VSS) - 0.5*v(VDD, VSS))/0.02))
Bbit4 bit4 VSS v = 0.5*(1 + tanh((v(BAND4, VSS) - 0.5*v(VDD, VSS))/0.02))
Bbit3 bit3 VSS v = 0.5*(1 + tanh((v(BAND3, VSS) - 0.5*v(VDD, VSS))/0.02))
Bbit2 bit2 VSS v = 0.5*(1 + tanh((v(BAND2, VSS) - 0.5*v(VDD, VSS))/0.02))
Bbit1 bit1 VSS v = 0.5*(1 + tanh((v(BAND1, VSS) - 0.5*v(VDD, VSS))/0.02))
Bbit0 bit0 VSS v = 0.5*(1 + tanh((v(BAND0, VSS) - 0.5*v(VDD, VSS))/0.02))

* frequency in GHz
Bfreq freq VSS v = (f0*(1 + kband*(v(code, VSS) - code0)) + kv*(v(VCTRL, VSS) - vmid))/1e9

* phase in cycles
* The node holds only the deviation from fnom*time, so that the relative tolerance never acts on
* hundreds of cycles.
Cphase phase VSS 1p ic={phase0}
Bphase VSS phase i = 1p*(1e9*(v(freq, VSS) + v(kick, VSS)) - fnom)

* ring 0 and its taps
Bring ring VSS v = 0.5*(1 + tanh(sharpness*sin(2*pi*(fnom*time + v(phase, VSS)))))
Btape early VSS v = 0.5*(1 + tanh(sharpness*sin(2*pi*(fnom*time + v(phase, VSS) + window))))
Btapl late VSS v = 0.5*(1 + tanh(sharpness*sin(2*pi*(fnom*time + v(phase, VSS) - window))))

* input levels
Bref reference VSS v = 0.5*(1 + tanh((v(REF, VSS) - 0.5*v(VDD, VSS))/0.03))
Bsel select VSS v = 0.5*(1 + tanh((v(SEL, VSS) - 0.5*v(VDD, VSS))/0.03))

* replaced-edge error in ps
* While SEL is high the integral of (REF - ring) grows by t_A - t_REF, as both edges are symmetric.
* It is cleared in the next half-cycle, after the kick has used it.
Cerror error VSS 1p ic=0
Berror VSS error i = v(select, VSS)*(v(reference, VSS) - v(ring, VSS))
+ - 0.5*v(error, VSS)*pow(0.5*(1 + cos(2*pi*(fnom*time + v(phase, VSS) - 0.65))), 16)

* phase kick in GHz
* A bump of unit area between the replaced and the falling edge adds beta*f*e cycles. The rate
* includes the kick itself, so that the area holds at any frequency.
Bshare share VSS v = beta*v(freq, VSS)*1e-3*v(error, VSS)
+ *pow(0.5*(1 + cos(2*pi*(fnom*time + v(phase, VSS) - 0.35))), 16)/0.139949
Bkick kick VSS v = v(freq, VSS)*v(share, VSS)/(1 - v(share, VSS))

* edge replacement mux
Bmux muxed VSS v = v(VDD, VSS)*(v(ring, VSS)*(1 - v(select, VSS)) + v(reference, VSS)*v(select, VSS))
Rmux muxed OUT 1k
Cmux OUT VSS {mux_delay/1k}

* outputs
Bnatural A VSS v = v(VDD, VSS)*v(ring, VSS)
Bearly TAPE VSS v = v(VDD, VSS)*v(early, VSS)
Blate TAPL VSS v = v(VDD, VSS)*v(late, VSS)
.ends osc_behavioural
