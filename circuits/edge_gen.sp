* edge_gen: reference conditioning, ring-matched INJ and CLK50

* copy of ring stage 3 (ring_stage with EN high) and a lumped node load
* The node load is lumped into one varactor and one pfet gate of unit devices (fine loads
* at mid code, dummy inputs, next gate's input), sized so that INJ's rising edge matches
* P3's at tt. The stage devices must follow ring_stage by hand.
.subckt edge_gen_stage A Y VDD VSS VSN VSP varactors=30 gates=17 wire=10f
XPS top VSP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 nf=32 $ as ring_stage
XPA Y A top VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 nf=1 $ as ring_stage
XPE Y VDD top VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ as ring_stage
XNA Y A mid VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as ring_stage
XNE mid VDD bot VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 $ as ring_stage
XNS bot VSN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=32 $ as ring_stage

* node load
cw_y Y VSS {wire} $ wire, as on P3
XV VSS Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.505 l=0.15 ad=0.1464 as=0.1464 pd=1.59 ps=1.59 nf=1 m={varactors} $ fine_loads unit varactor
XG VDD Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m={gates} $ ring_dummy pfet
XJ Y VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as ring_drain
.ends edge_gen_stage

.subckt edge_gen VDD VSS VSN VSP REF_IN RELOAD INJ CLK50

* reference conditioning
XC1N RB1 REF_IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nf=1 $ 4 fF on REF_IN, 13 fF out
XC1P RB1 REF_IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 nf=1 $ 2:1 for equal edges
cw_rb1 RB1 VSS 2f $ wire, 20 um to both paths

* INJ path
XC6N R3 RB1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 30 fF stage input, edge under 60 ps
XC6P R3 RB1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 2:1 for equal edges
XQA R3 P2A VDD VSS VSN VSP edge_gen_stage varactors=27 gates=1 $ P2 load less XB1's gate (two dummies, four varactors)
XSA P2A INJ VDD VSS VSN VSP edge_gen_stage varactors=30 gates=2 $ P3 load less the gate's INJ input (12 um pfet, 8 um nfet) and XB2's drain, rising edge as P3

* waiting window's release
* A ring parked with its nodes at the rails restarts 38 to 51 ps later after INJ than after an
* ordinary injection. While RELOAD marks the waiting window, this branch speeds INJ's rise so
* that the restart comes about 10 ps ahead of an ordinary one at tt and ff_cold.
XBN reloadb RELOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static
XBP reloadb RELOAD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static
XB1 boost P2A VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 $ source on VDD, so P2A sees a dummy's gate
XB2 INJ reloadb boost VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 nf=1 $ twice XB1, off in ordinary windows

* CLK50 clock phases, CK rises on the falling reference edge
XK1N CKB RB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock
XK1P CKB RB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2:1 for equal edges
XK2N CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock
XK2P CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2:1 for equal edges

* master latch, open while CK low
XM1N M CKB D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock
XM1P M CK D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock
XM2N MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock
XM2P MB M VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2:1 for equal edges
XM3N M MB MF1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock
XM4N MF1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock
XM3P M MB MF2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock
XM4P MF2 CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock

* slave latch, open while CK high
XS1N S CK MB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock
XS1P S CKB MB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock
XS2N SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock
XS2P SB S VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2:1 for equal edges
XS3N S SB SF1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock
XS4N SF1 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock
XS3P S SB SF2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock
XS4P SF2 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock

* toggle feedback and output
XT1N D SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 100 MHz clock
XT1P D SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2:1 for equal edges
XT2N CLK50 S VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 20 fF logic clock wire
XT2P CLK50 S VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.0 ps=4.0 nf=1 $ 2:1 for equal edges
.ends edge_gen
