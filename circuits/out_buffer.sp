* out_buffer: tapered inverter chain from ring node P1 to the serializer clock

.subckt out_buffer VDD VSS IN OUT

* input stage
* The starved ring swings P1 from about 0.02 to 1.5 V at every corner, nearly a triangle, so
* P1 is above VDD/2 for only 39 to 45 % of a cycle but above its own mid-swing (about 0.75 V)
* for half of it, whatever its two slopes. The trip point sits just below it: 0.84 x 5.2 uA/um at
* VGS 0.75 V equals 1.1 x 4.0 uA/um at VSG 1.05 V (tables/nfet_01v8_l0.3.csv,
* tables/pfet_01v8_l0.3.csv). P1 moves 100 mV in 5 % of a cycle, so L is 0.3 for matching.
* Minimum devices with the same trip point spread the duty by 2.6 % rms over mismatch.
* In lock an injected cycle's high time is about 4 % of a period shorter than a free one's, so
* the free duty sits near 51 %, set by the pfet's slower N1 rise and the lower trip point.
XN1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ trip point near P1's mid-swing
XP1 N1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.1 l=0.3 ad=0.319 as=0.319 pd=2.78 ps=2.78 nf=1 $ 1.3:1 to the nfet, trip point 0.75 V
cw_n1 N1 VSS 0.5f $ wire, 5 um

* taper
XN2 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1 $ fanout 1.1, keeps the slow first stage's edge short, tables/nfet_01v8_l0.15.csv
XP2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ 2.5:1 for equal edges, 143 vs 425 uA/um at 1.8 V, tables/pfet_01v8_l0.15.csv
cw_n2 N2 VSS 0.5f $ wire, 5 um

XN3 N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 nf=1 $ fanout 2.3, Cgg 0.86 fF/um at 1.8 V, tables/nfet_01v8_l0.15.csv
XP3 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 nf=1 $ 2.5:1 for equal edges, Cgg 1.02 fF/um, tables/pfet_01v8_l0.15.csv
cw_n3 N3 VSS 0.5f $ wire, 5 um

* output stage
XN4 OUT N3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 nf=1 $ fanout 4 into ~45 fF, 1.4 mA at 425 uA/um, tables/nfet_01v8_l0.15.csv
XP4 OUT N3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 1.1 mA at 1.8 V, 143 uA/um, tables/pfet_01v8_l0.15.csv

.ends out_buffer
