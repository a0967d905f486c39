.subckt mdll VDD VSS REF_IN IREF PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14
+ BAND7 BAND6 BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 CP_EN VC_PRE DIV_EN REPL_EN DIV EL INWIN VC_HI VC_LO

* reference in, and its rail that follows VR
xreference REF_IN REF VDD VSS refbuf
xrail VR IBN VREF VDD VSS refrail

* oscillator, with the detector's two inputs restored from B and A of the live mux
xosc VR VREF VDD VSS REF SEL SELB REFR NATURAL N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 ccro

* phase taps, each loaded by a sampler's clock input
xtap0 N0 PH0 VR VDD VSS tapbuf
xtap1 N1 PH1 VR VDD VSS tapbuf
xtap2 N2 PH2 VR VDD VSS tapbuf
xtap3 N3 PH3 VR VDD VSS tapbuf
xtap4 N4 PH4 VR VDD VSS tapbuf
xtap5 N5 PH5 VR VDD VSS tapbuf
xtap6 N6 PH6 VR VDD VSS tapbuf
xtap7 N7 PH7 VR VDD VSS tapbuf
xtap8 N8 PH8 VR VDD VSS tapbuf
xtap9 N9 PH9 VR VDD VSS tapbuf
xtap10 N10 PH10 VR VDD VSS tapbuf
xtap11 N11 PH11 VR VDD VSS tapbuf
xtap12 N12 PH12 VR VDD VSS tapbuf
xtap13 N13 PH13 VR VDD VSS tapbuf
xtap14 N14 PH14 VR VDD VSS tapbuf
xload0 PH0 VDD VSS phload
xload1 PH1 VDD VSS phload
xload2 PH2 VDD VSS phload
xload3 PH3 VDD VSS phload
xload4 PH4 VDD VSS phload
xload5 PH5 VDD VSS phload
xload6 PH6 VDD VSS phload
xload7 PH7 VDD VSS phload
xload8 PH8 VDD VSS phload
xload9 PH9 VDD VSS phload
xload10 PH10 VDD VSS phload
xload11 PH11 VDD VSS phload
xload12 PH12 VDD VSS phload
xload13 PH13 VDD VSS phload
xload14 PH14 VDD VSS phload

* counter taps, apart from the PH outputs so that their loads move no phase
* N14 falls 11/30 of T0 before the natural edge at N4 and opens SEL, once the mux output has
* finished its rise from VR. N5 rises 10/30 before the edge and lowers SELB, and falls 5/30 after
* it, which returns the mux to A.
xtapearly N14 TAPE VR VDD VSS tapbuf
xtaplate N5 TAPL VR VDD VSS tapbuf

* select counter and detector
xselect NATURAL TAPE TAPL DIV_EN REPL_EN SEL SELB DIV VDD VSS selcnt
xdetector REFR DIV VREF UP UPB DN DNB EL INWIN VDD VSS pfd

* pump, filter and bias
xpump UP UPB DN DNB CP_EN VC_PRE VMID IBP IBN REPL_EN VCTRL REPL_ENB VDD VSS cp
xfilter VCTRL REPL_EN REPL_ENB VDD VSS lf
xbias IREF VCTRL BAND7 BAND6 BAND5 BAND4 BAND3 BAND2 BAND1 BAND0 VR IBP IBN VMID VDD VSS bias

* control window, sampled on the reference
xwindow VCTRL REF VC_HI VC_LO VDD VSS vcwin

* wires between blocks
ciref IREF VSS {2f*wire}
cref REF VSS {2f*wire}
crefr REFR VSS {2f*wire}
csel SEL VSS {2f*wire}
cselb SELB VSS {2f*wire}
cnatural NATURAL VSS {2f*wire}
cvref VREF VSS {2f*wire}
ctape TAPE VSS {2f*wire}
ctapl TAPL VSS {2f*wire}
cdiv DIV VSS {2f*wire}
cup UP VSS {2f*wire}
cupb UPB VSS {2f*wire}
cdn DN VSS {2f*wire}
cdnb DNB VSS {2f*wire}
cvctrl VCTRL VSS {2f*wire}
cvr VR VSS {2f*wire}
cibp IBP VSS {2f*wire}
cibn IBN VSS {2f*wire}
cvmid VMID VSS {2f*wire}
creplenb REPL_ENB VSS {2f*wire}
cel EL VSS {2f*wire}
cinwin INWIN VSS {2f*wire}
cvchi VC_HI VSS {2f*wire}
cvclo VC_LO VSS {2f*wire}
cph0 PH0 VSS {2f*wire}
cph1 PH1 VSS {2f*wire}
cph2 PH2 VSS {2f*wire}
cph3 PH3 VSS {2f*wire}
cph4 PH4 VSS {2f*wire}
cph5 PH5 VSS {2f*wire}
cph6 PH6 VSS {2f*wire}
cph7 PH7 VSS {2f*wire}
cph8 PH8 VSS {2f*wire}
cph9 PH9 VSS {2f*wire}
cph10 PH10 VSS {2f*wire}
cph11 PH11 VSS {2f*wire}
cph12 PH12 VSS {2f*wire}
cph13 PH13 VSS {2f*wire}
cph14 PH14 VSS {2f*wire}
.ends
