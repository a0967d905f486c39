.subckt pfd REF FB UP UPB DN DNB EL INWIN VDD VSS

* replica of the divider gate so REF and FB see the same delay
Xreplica REF VDD REFD VDD VSS holdgate

* tristate core
Xup REFD RST XU YU UPA UP UPB VDD VSS tspcr
Xdn FB RST XD YD DNA DN DNB VDD VSS tspcr
Xreset YU YD RST VDD VSS nor2

* early-late bit and lock window
* EL is DNA sampled as UPA rises, high when REF led and the ring is late.
Xsign UPA DNA EL VDD VSS sampler
Xwindow RST XU UPA DNA INWIN VDD VSS windet

* wire loads
C1 REFD VSS {2f*wire}
C2 RST VSS {0.5f*wire}
C3 XU VSS {0.5f*wire}
C4 XD VSS {0.5f*wire}
C5 YU VSS {0.5f*wire}
C6 YD VSS {0.5f*wire}
C7 UPA VSS {0.5f*wire}
C8 DNA VSS {0.5f*wire}

* load matching
* REFD carries the same 2 fF as DIV between blocks (C1). XD and DNA get the
* gate load that the window detector and the sampler clock put on XU and UPA.
C9 XD VSS {0.1f*cspread}
C10 DNA VSS {0.25f*cspread}
.ends
