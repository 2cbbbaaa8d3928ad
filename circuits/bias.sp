* bias: beta multiplier with start-up, at zero current while EN is low

.subckt bias VDD VSS EN NBIAS PBIAS

* core, about 6 uA a branch at tt
* seven 1/2 fingers, the coarse_dac unit; long for matching and low CLM
XN1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 nf=7
* K = 4
XN2 PBIAS NBIAS src VSS sky130_fd_pr__nfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=28
* long for low CLM and matching
XP1 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XP2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* 10 kOhm, sets Ilsb for the top band at ss_hot
XR src VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.5

* enable, minimum devices (static)
XIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XOFFP PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XOFFN NBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* start-up, kick = NOR(enb, NBIAS) pulls PBIAS down until the core conducts
XSP1 nor1 enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* long and weak, so the NOR draws about 0.13 uA once NBIAS is up
XSP2 kick NBIAS nor1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSN1 kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* at NBIAS 0.64 V it sinks far more than XSP2 can source
XSN2 kick NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* 20 to 60 uA of kick over the corners; the core settles within 250 ns
XSK PBIAS kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

.ends bias
