.subckt pfd REF FB VREF UP UPB DN DNB EL INWIN VDD VSS

* replica of the divider gate so REF and FB see the same delay
Xreplica REF VDD REFD VDD VSS holdgate

* tristate core
Xup REFD RST XU YU UPA UP UPB VDD VSS tspcr
Xdn FB RST XD YD DNA DN DNB VDD VSS tspcr
Xreset YU YD RST VDD VSS nor2

* early-late bit
* EL is DNA sampled as UPA rises, high when REF led and the ring is late.
Xsign UPA DNA EL VDD VSS sampler

* lock window
* Each input's late tap samples the other input's early tap. LATE is high when FB came after REF's
* window and EARLY when REF came after FB's.
Xwindow REFD FB LATE EARLY VREF RE RL FE FL INWIN VDD VSS windet
Xlate RL FE LATE VDD VSS sampler
Xearly FL RE EARLY VDD VSS sampler

* wire loads
C1 REFD VSS {2f*wire}
C2 RST VSS {0.5f*wire}
C3 XU VSS {0.5f*wire}
C4 XD VSS {0.5f*wire}
C5 YU VSS {0.5f*wire}
C6 YD VSS {0.5f*wire}
C7 UPA VSS {0.5f*wire}
C8 DNA VSS {0.5f*wire}
C11 RE VSS {0.5f*wire}
C12 RL VSS {0.5f*wire}
C13 FE VSS {0.5f*wire}
C14 FL VSS {0.5f*wire}
C15 LATE VSS {0.5f*wire}
C16 EARLY VSS {0.5f*wire}

* load matching
* REFD carries the same 2 fF as DIV between blocks (C1). DNA gets the gate load that the sampler's
* clock puts on UPA beyond its data input.
C10 DNA VSS {0.25f*cspread}
.ends
