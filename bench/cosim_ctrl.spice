.subckt wavrix_ctrl VDD VSS REF DIV RESET_N EL INWIN VC_HI VC_LO
+ BAND9 BAND8 BAND7 BAND6 BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 CP_EN VC_PRE DIV_EN REPL_EN LOCK

* input pins, each loaded like the kit flip-flop's
xload_ref REF VDD VSS ctrl_clock_pin
xload_div DIV VDD VSS ctrl_clock_pin
xload_rstn RESET_N VDD VSS ctrl_data_pin
xload_el EL VDD VSS ctrl_data_pin
xload_inwin INWIN VDD VSS ctrl_data_pin
xload_vchi VC_HI VDD VSS ctrl_data_pin
xload_vclo VC_LO VDD VSS ctrl_data_pin
asense [REF DIV RESET_N EL INWIN VC_HI VC_LO] [ref_d div_d reset_n_d el_d inwin_d vc_hi_d vc_lo_d] ctrl_sense

* register port idle, so the registers keep their reset values
aidle idle ctrl_low

alogic [ref_d div_d reset_n_d el_d inwin_d vc_hi_d vc_lo_d
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle]
+ [band9_d band8_d band7_d band6_d band5_d band4_d band3_d band2_d band1_d band0_d
+ cp_en_d vc_pre_d div_en_d repl_en_d lock_d read15_d read14_d read13_d read12_d read11_d read10_d
+ read9_d read8_d read7_d read6_d read5_d read4_d read3_d read2_d read1_d read0_d] ctrl_logic

* outputs, each through the drive resistance of a kit buffer
adrive [band9_d band8_d band7_d band6_d band5_d band4_d band3_d band2_d band1_d band0_d
+ cp_en_d vc_pre_d div_en_d repl_en_d lock_d]
+ [band9_s band8_s band7_s band6_s band5_s band4_s band3_s band2_s band1_s band0_s
+ cp_en_s vc_pre_s div_en_s repl_en_s lock_s] ctrl_drive
rband9 band9_s BAND9 {ctrl_drive_ohm}
rband8 band8_s BAND8 {ctrl_drive_ohm}
rband7 band7_s BAND7 {ctrl_drive_ohm}
rband6 band6_s BAND6 {ctrl_drive_ohm}
rband5 band5_s BAND5 {ctrl_drive_ohm}
rband4 band4_s BAND4 {ctrl_drive_ohm}
rband3 band3_s BAND3 {ctrl_drive_ohm}
rband2 band2_s BAND2 {ctrl_drive_ohm}
rband1 band1_s BAND1 {ctrl_drive_ohm}
rband0 band0_s BAND0 {ctrl_drive_ohm}
rcp_en cp_en_s CP_EN {ctrl_drive_ohm}
rvc_pre vc_pre_s VC_PRE {ctrl_drive_ohm}
rdiv_en div_en_s DIV_EN {ctrl_drive_ohm}
rrepl_en repl_en_s REPL_EN {ctrl_drive_ohm}
rlock lock_s LOCK {ctrl_drive_ohm}

* wires from the logic to the blocks
cwband9 BAND9 VSS {2f*wire}
cwband8 BAND8 VSS {2f*wire}
cwband7 BAND7 VSS {2f*wire}
cwband6 BAND6 VSS {2f*wire}
cwband5 BAND5 VSS {2f*wire}
cwband4 BAND4 VSS {2f*wire}
cwband3 BAND3 VSS {2f*wire}
cwband2 BAND2 VSS {2f*wire}
cwband1 BAND1 VSS {2f*wire}
cwband0 BAND0 VSS {2f*wire}
cwcp_en CP_EN VSS {2f*wire}
cwvc_pre VC_PRE VSS {2f*wire}
cwdiv_en DIV_EN VSS {2f*wire}
cwrepl_en REPL_EN VSS {2f*wire}
cwlock LOCK VSS {2f*wire}

* XSPICE puts 1 ns on every delay left unset. The 50 ps of d_cosim is DFFHQNx1's clock to QN
* in the kit's typical Liberty.
.model ctrl_logic d_cosim simulation="./wavrix_ctrl_cosim.so" delay=50p
.model ctrl_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0.5f t_rise=20p t_fall=20p
.model ctrl_low d_pulldown load=0.5f
.ends wavrix_ctrl

* the kit BUFx2's output resistance at tt, from the slope of its Liberty delay against load
.param ctrl_drive_ohm=2.7k

* kit DFFHQNx1 input stages, without layout parasitics
.subckt ctrl_data_pin IN VDD VSS
N1 INB IN VDD VDD pmos_rvt l=20n nfin=3
N2 INB IN VSS VSS nmos_rvt l=20n nfin=3
C1 INB VSS {0.15f*wire}
.ends ctrl_data_pin

.subckt ctrl_clock_pin IN VDD VSS
N1 INB IN VDD VDD pmos_rvt l=20n nfin=2
N2 INB IN VSS VSS nmos_rvt l=20n nfin=2
C1 INB VSS {0.15f*wire}
.ends ctrl_clock_pin
