* nested cells with kit and own devices
.subckt leaf IN OUT VDD VSS
* N99 is a comment, not a device
N1 OUT IN VDD VDD pmos_lvt l=20n
+ nfin=2 $ pull-up
N2 OUT IN VSS VSS nmos_lvt l=20n nfin=2 ; pull-down
C1 OUT VSS 0.15f
.ends leaf

.subckt INVx2_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.027
M2 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
M3 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.162
.ends

.subckt pair IN OUT VDD VSS
Xfirst IN MID VDD VSS leaf
Xsecond MID OUT VDD VSS
+ leaf
N3 MID MID VSS VSS nmos_lvt l = 20n nfin = 1 m=2
.ends pair

.subckt top IN OUT VDD VSS
Xpair1 IN M1 VDD VSS pair
Xpair2 M1 M2 VDD VSS pair params: scale=1
Xbuffer VSS VDD M2 OUT INVx2_ASAP7_75t_R
Rload OUT VSS 1meg
.ends top

.subckt unused A B
N9 A B B B nmos_lvt l=20n nfin=1
.ends

Xdut IN OUT VDD VSS top
N7 IN IN 0 0 nmos_lvt l=20n nfin=1

.control
meas tran delay trig v(IN) val=0.35 rise=1 targ v(OUT) val=0.35 rise=1
.endc
.end
