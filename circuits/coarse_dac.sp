* coarse_dac: I = (8 + code) x Ilsb into diode copies of the ring's starve devices

.subckt coarse_dac VDD VSS NBIAS PBIAS B5 B4 B3 B2 B1 B0 VSN VSP VSNE VSPE

* Diode copies, one finger of the ring's 32-finger starve devices. The DAC sinks I
* from the VSP diode and XMP mirrors it into the VSN diode.
XDP VSP VSP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XMP VSN VSP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XDN VSN VSN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1

* Second diode pair at the same current for edge_gen's matched stages. Their switching
* currents kicked the shared VSN and VSP and moved the ring's period with the reference level.
XMPE VSNE VSP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XDNE VSNE VSNE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XMNE VSPE VSN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XDPE VSPE VSPE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1

* decoupling, MOS gates in inversion, about 1 pF a node
* Each starve node is a diode of several kilohm, so the ring's and edge_gen's switching kicks
* would otherwise move it within a reference cycle.
XCN VSS VSN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=5
XCP VDD VSP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=5
XCNE VSS VSNE VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=5
XCPE VDD VSPE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=5

* Branches are built of 1/2 fingers, the finger of bias XN1, so Ilsb is one seventh
* of the bias current (Ilsb about 0.85 uA at tt). The model bins by finger width, and
* single devices of 0.5 to 16 um differ by up to 28 % in current per um, which gave
* the 15-to-16 step twice its weight. Switches grow with their branch current.

* I0, 8 units, switch always on to match the bits. The ring's frequency goes about as the
* 0.65 power of its current at band 0 and the 0.36 power at band 63, so 8 units give frequency
* steps of about 8 % at the bottom and the range of the band rows at ff_cold and ss_hot; 24
* units gave 2:1.
XSI0 VSP VDD n0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XCI0 n0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8

* B5, 32 units
XSB5 VSP B5 nb5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XCB5 nb5 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=32

* B4, 16 units
XSB4 VSP B4 nb4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XCB4 nb4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=16

* B3, 8 units
XSB3 VSP B3 nb3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XCB3 nb3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8

* B2, 4 units
XSB2 VSP B2 nb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XCB2 nb2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=4

* B1, 2 units
XSB1 VSP B1 nb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XCB1 nb1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=2

* B0, 1 units
XSB0 VSP B0 nb0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XCB0 nb0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.ends coarse_dac
