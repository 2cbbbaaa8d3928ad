* edge_gen: reference conditioning, ring-matched INJ, matched SCLK and CLK50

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

.subckt edge_gen VDD VSS VSN VSP REF_IN INJ SCLK CLK50

* reference conditioning
XC1N RB1 REF_IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nf=1 $ 4 fF on REF_IN, 13 fF out
XC1P RB1 REF_IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 nf=1 $ 2:1 for equal edges
cw_rb1 RB1 VSS 2f $ wire, 20 um to both paths

* SCLK path: early copy of INJ, detector, clock driver
XC3N R2 RB1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 30 fF stage input, edge under 60 ps
XC3P R2 RB1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 2:1 for equal edges
XQB R2 P2B VDD VSS VSN VSP edge_gen_stage varactors=31 gates=3 $ P2 load, three dummies
XSB P2B INJC VDD VSS VSN VSP edge_gen_stage varactors=23 gates=17 wire=5f $ as XSA less the detector, delay within 1 ps of XSA
XNIC VSS INJC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ as XNI of ring_gate, the gate input on INJ
cw_injc INJC VSS 5f $ wire, as the INJ route

* threshold detector, four copies of the sampler's threshold branch in parallel
* The detector's input load stands in for part of the INJ route on INJC.
XDP1 DU VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 m=4 $ select pfet, on
XDP2 DS INJC DU VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 m=4 $ input pfet
XDN1 DS INJC DM VSS sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 nf=1 m=4 $ input nfet
XDN2 DM VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 nf=1 m=4 $ select nfet, on
XSN SCLK DS VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 nf=1 $ 8 fF sampler clock
XSP SCLK DS VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 nf=1 $ 2:1 for equal edges
cw_sclk SCLK VSS 3f $ wire, 30 um to the sampler

* INJ path, two inverters later than the SCLK path
* XC4 and XC5 set where the sampler holds P3 against the INJ crossing. With the present gate the
* zero is at +1.8 ps at tt (benches/edge_sampler.sp through grove_edge.sampler_sweep). The detector
* switches at 0.711 V against the sampler copy's 0.736 V, which this trim absorbs at tt only.
XC4N D1 RB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ delay trim
XC4P D1 RB1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ delay trim
XC5N D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ delay trim
XC5P D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 nf=1 $ delay trim
XC6N R3 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ same as XC3N
XC6P R3 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ same as XC3P
XQA R3 P2A VDD VSS VSN VSP edge_gen_stage varactors=31 gates=3 $ P2 load, three dummies
XSA P2A INJ VDD VSS VSN VSP edge_gen_stage varactors=30 gates=5 $ P3 load less the gate's INJ input (12 um pfet, 8 um nfet), rising edge as P3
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
