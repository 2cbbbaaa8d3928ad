* two cells and a bias for the node shunts
.subckt bias VDD VSS EN NBIAS PBIAS
XP PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
XR PBIAS pf VSS sky130_fd_pr__res_xhigh_po_0p35 l=30
.ends bias

.subckt inv A Y VDD VSS wn=0.42
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 $ pull-down
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84
+ l=0.15
.ends inv

.subckt chain VDD VSS VSN IN OUT
X1 IN mid VDD VSS inv wn=0.84 ; first stage
X2 mid OUT VDD VSS inv
cw mid VSS 2f
MS starve VSN VSS VSS nshort w=1 l=1
.ends chain
