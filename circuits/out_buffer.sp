* out_buffer: tapered inverter chain from ring node P1 to the serializer clock

.subckt out_buffer VDD VSS IN OUT

* input stage
* pfet 11.6 uA/um and nfet 32.9 uA/um at |VGS| = |VDS| = 0.9 V, so a 2.86:1 width ratio puts
* the threshold at VDD/2 (tables/pfet_01v8_l0.15.csv, tables/nfet_01v8_l0.15.csv)
XN1 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum width, 0.76 fF/um Cgg, tables/nfet_01v8_l0.15.csv
XP1 N1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 nf=1 $ threshold at VDD/2, 0.96 fF/um Cgg, tables/pfet_01v8_l0.15.csv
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
