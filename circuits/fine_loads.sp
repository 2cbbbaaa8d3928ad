* fine_loads: switched nfet varactors on the ring nodes

.subckt fine_loads VDD VSS F6 F5 F4 F3 F2 F1 F0 P1 P2 P3

* Each varactor has its gate on the ring node and its source and drain on the
* inverted bit, so F=1 lets a channel form over most of the swing and slows the ring.
* Every unit has its own finger of inverter, so a bit's control node is as stiff
* as the LSB's. A shared minimum inverter let the MSB's node follow the ring and
* made code 64 faster than 63. Bits are built of parallel unit devices (m) because
* the model bins by device width, and some multi-finger widths land in a broken bin.
* unit varactor 0.68/0.15 sets the span to 10.9 to 11.3 % of f at 1.0 GHz over the corners on
* the drawn ring (bands bench), where the LSB stays under 0.1 %; 0.55 gave 9.5 % at ff_cold and
* too little band overlap there
* unit inverter 0.5/0.15 n and p, near minimum

* bit 6, 64 units
XP6P1 fb6p1 F6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=22
XN6P1 fb6p1 F6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=22
XC6P1 fb6p1 P1 fb6p1 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1 m=22
XP6P2 fb6p2 F6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=21
XN6P2 fb6p2 F6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=21
XC6P2 fb6p2 P2 fb6p2 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1 m=21
XP6P3 fb6p3 F6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=21
XN6P3 fb6p3 F6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=21
XC6P3 fb6p3 P3 fb6p3 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1 m=21

* bit 5, 32 units
XP5P1 fb5p1 F5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=10
XN5P1 fb5p1 F5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=10
XC5P1 fb5p1 P1 fb5p1 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1 m=10
XP5P2 fb5p2 F5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=11
XN5P2 fb5p2 F5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=11
XC5P2 fb5p2 P2 fb5p2 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1 m=11
XP5P3 fb5p3 F5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=11
XN5P3 fb5p3 F5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=11
XC5P3 fb5p3 P3 fb5p3 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1 m=11

* bit 4, 16 units
XP4P1 fb4p1 F4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=6
XN4P1 fb4p1 F4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=6
XC4P1 fb4p1 P1 fb4p1 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1 m=6
XP4P2 fb4p2 F4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=5
XN4P2 fb4p2 F4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=5
XC4P2 fb4p2 P2 fb4p2 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1 m=5
XP4P3 fb4p3 F4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=5
XN4P3 fb4p3 F4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=5
XC4P3 fb4p3 P3 fb4p3 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1 m=5

* bit 3, 8 units
XP3P1 fb3p1 F3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=2
XN3P1 fb3p1 F3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=2
XC3P1 fb3p1 P1 fb3p1 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1 m=2
XP3P2 fb3p2 F3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=3
XN3P2 fb3p2 F3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=3
XC3P2 fb3p2 P2 fb3p2 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1 m=3
XP3P3 fb3p3 F3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=3
XN3P3 fb3p3 F3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=3
XC3P3 fb3p3 P3 fb3p3 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1 m=3

* bit 2, 4 units
XP2P1 fb2p1 F2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=2
XN2P1 fb2p1 F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 m=2
XC2P1 fb2p1 P1 fb2p1 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1 m=2
XP2P2 fb2p2 F2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XN2P2 fb2p2 F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XC2P2 fb2p2 P2 fb2p2 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1
XP2P3 fb2p3 F2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XN2P3 fb2p3 F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XC2P3 fb2p3 P3 fb2p3 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1

* bit 1, 2 units
XP1P2 fb1p2 F1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XN1P2 fb1p2 F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XC1P2 fb1p2 P2 fb1p2 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1
XP1P3 fb1p3 F1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XN1P3 fb1p3 F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XC1P3 fb1p3 P3 fb1p3 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1

* bit 0, 1 units
XP0P1 fb0p1 F0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XN0P1 fb0p1 F0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XC0P1 fb0p1 P1 fb0p1 VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1

.ends fine_loads
