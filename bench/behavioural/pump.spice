* behavioural charge pump
.subckt pump_behavioural UP DN VCTRL VDD VSS params: icp=10u
Bpump VSS VCTRL i = icp*(0.5*tanh((v(UP, VSS) - 0.5*v(VDD, VSS))/0.01)
+ - 0.5*tanh((v(DN, VSS) - 0.5*v(VDD, VSS))/0.01))
.ends pump_behavioural
