.subckt selcnt CK TAPE TAPL DIV_EN REPL_EN SEL SELB DIV VDD VSS

* ripple count on CKC, which rises as TAPL falls
* The window's enable is sampled from the count on the same edge, so the count has a whole ring
* cycle to ripple. Stages 2 and 3 are clocked from X of the stage before, which is low in reset,
* so every reset device sees its clock held low.
Xbit0 CKC DIV_EN Y0 QB0 VDD VSS toggle
Xbit1 QB0 DIV_EN X1 QB1 VDD VSS toggle_set
Xbit2 X1 DIV_EN X2 QB2 VDD VSS toggle_set
Xbit3 X2 DIV_EN X3 QB3 VDD VSS toggle_set

* window and divider output
Xwindow TAPE TAPL QB0 QB1 QB2 QB3 REPL_EN CKC W SEL SELB VDD VSS selwin
Xdivider CK W DIV VDD VSS holdgate

C1 QB0 VSS {0.5f*wire}
C2 Y0 VSS {0.5f*wire}
C3 X1 VSS {0.5f*wire}
C4 QB1 VSS {0.5f*wire}
C5 X2 VSS {0.5f*wire}
C6 QB2 VSS {0.5f*wire}
C7 X3 VSS {0.15f*wire}
C8 QB3 VSS {0.5f*wire}
C9 W VSS {0.5f*wire}
C10 CKC VSS {0.5f*wire}
.ends
