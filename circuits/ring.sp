* ring: three-stage current-starved ring, stage 1 is the injection gate

* starved NAND2 for stages 2 and 3, EN next to the rail
.subckt ring_stage A EN Y VDD VSS VSN VSP
* 32 times the coarse_dac VSP diode's width, in 4 um fingers where the diode has one of 1.5 um;
* it carries 33.6 diode currents at each corner. 22 uA/um at the top band (1.05 mA).
* 0.35 is the shortest lvt pfet.
XPS top VSP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=6.72 as=7.84 pd=51.36 ps=59.92 nf=12
* 143 uA/um at full drive, 1.6x the top-band starve current (tables/pfet_01v8_l0.15.csv).
* Logic stays at 0.15 because the ring's top band is speed limited.
XPA Y A top VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=2.24 as=2.24 pd=17.12 ps=17.12 nf=3
* holds Y high while stopped only, so minimum to keep Y light
XPE Y EN top VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4 nf=1
* 485 uA/um at full drive, 3.7x the top-band starve current (tables/nfet_01v8_lvt_l0.15.csv)
XNA Y A mid VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.12 as=1.68 pd=9.12 ps=13.68 nf=4
* static input, twice XNA to halve its drop at no cost to the ring nodes
XNE mid EN bot VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=2.8 as=2.24 pd=22.8 ps=18.24 nf=8
* 32 times the coarse_dac VSN diode's width, in 2 um fingers where the diode has one of 0.5 um.
* The narrow diode's threshold moves with the corner, so this mirror carries 32.5 diode currents at
* tt, 37.0 at ss_hot and 27.6 at ff_cold. 28 uA/um at VGS 0.81 V for 1.0 GHz
* (tables/nfet_01v8_lvt_l0.3.csv)
XNS bot VSN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=2.24 as=2.8 pd=18.24 ps=22.8 nf=8
.ends ring_stage

* starved AOI22 for stage 1, Y = NOT(A*SEL + INJ*SELB)
.subckt ring_gate A SEL INJ SELB Y VDD VSS VSN VSP
* starve pair as in ring_stage
XPS top VSP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=6.72 as=7.84 pd=51.36 ps=59.92 nf=12
XNS bot VSN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 ad=2.24 as=2.8 pd=18.24 ps=22.8 nf=8

* One branch per input, its select device next to Y, so that the idle branch adds no
* node to Y whatever its input does. A shared AOI22 pull-up made the free-running frequency
* follow the reference level, and data devices next to Y still moved it by 7 %.
XPA ua A top VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=2.24 as=2.24 pd=17.12 ps=17.12 nf=3
XPSA Y SELB ua VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.12 as=2.24 pd=8.56 ps=17.12 nf=2
* The injection pull-up has a select device at both ends, so that neither top nor Y sees its
* INJ device. With XPI on top the ring ran 1.9 % faster with INJ low than with INJ high,
* because XPI joined its nodes to top and added to the charge that top dumps into Y.
XPT ut SEL top VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=2.24 as=2.24 pd=17.12 ps=17.12 nf=3
XPI ui INJ ut VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=2.24 as=2.24 pd=17.12 ps=17.12 nf=3
XPSI Y SEL ui VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.12 as=2.24 pd=8.56 ps=17.12 nf=2
XNS1 Y SEL ma VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.12 as=1.68 pd=9.12 ps=13.68 nf=4
XNA ma A bot VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.68 as=1.12 pd=13.68 ps=9.12 nf=4
* The injected edge is pulled down unstarved, so P1 falls about as fast from any level and the
* correction does not carry over: through the starve device the fall took 85 to 150 ps from
* the level P1 had reached, and the corrections alternated in sign from cycle to cycle.
XNB Y SELB mb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.12 as=1.68 pd=9.12 ps=13.68 nf=4
XNI mb INJ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.68 as=1.12 pd=13.68 ps=9.12 nf=4
.ends ring_gate

* dummy input, the devices of a kit inv_1 input
.subckt ring_dummy N VDD VSS
XN VSS N VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nf=1
XP VDD N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends ring_dummy

* dummy drains, what ring_gate has on Y beyond ring_stage with every device as one finger
* (two select pfets less XPA and XPE, two select nfets less XNA)
.subckt ring_drain N VDD VSS
XP N VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.58 l=0.15 ad=1.0024 as=1.0024 pd=7.72 ps=7.72 nf=1
XN N VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.12 as=2.24 pd=8.56 ps=17.12 nf=2
.ends ring_drain

.subckt ring VDD VSS VSN VSP SEL SELB INJ EN P1 P2 P3

* stages
XG P3 SEL INJ SELB P1 VDD VSS VSN VSP ring_gate
XS2 P1 EN P2 VDD VSS VSN VSP ring_stage
XS3 P2 EN P3 VDD VSS VSN VSP ring_stage

* balance the taps outside the ring (three on P1, one on P3)
XD2A P2 VDD VSS ring_dummy
XD2B P2 VDD VSS ring_dummy
XD2C P2 VDD VSS ring_dummy
XD3A P3 VDD VSS ring_dummy
XD3B P3 VDD VSS ring_dummy

* balance the gate's extra drains on P1
XJ2 P2 VDD VSS ring_drain
XJ3 P3 VDD VSS ring_drain

.ends ring
