* sampler: track and hold, StrongARM latch and NOR SR latch, with the gate threshold copy

.subckt sampler VDD VSS SCLK INP INN EARLY

* threshold copy of the P3 branch of ring_gate, input tied to output
XMT1 TU INN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ A pfet copy, 1/14 of 12 um
XMT2 INN VSS TU VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ SELB pfet copy, on, 1/14 of 12 um
XMT4 INN VDD TM VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 nf=1 $ SEL nfet copy, on, 2/14 of 12 um
XMT3 TM INN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 nf=1 $ 1/7 of 8 um, narrow pfets need it
XMTC VSS INN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ 300 fF holds INN against kickback

* sampling switches, P3 is held when SCLK rises; the INN side has the same switch so that
* charge injection and kickback cancel at balance
XK1N SB SCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ sharp fall on two switch gates
XK1P SB SCLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ 2:1 for equal edges
XSWP HP SB INP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum lvt, 10 ps track lag into HP
XSWN HN SB INN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ matches XSWP

* hold caps
XCHP VSS HP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ 1.3 fF against kickback
XCHN VSS HN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 $ matches XCHP

* latch clock, low to evaluate, after the hold
XK2N CKI SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ delay
XK2P CKI SB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ delay
XK3N CKB CKI VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ tail and four resets
XK3P CKB CKI VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nf=1 $ 2:1

* pfet input pair, for the low common mode of the held nodes
XMT TAIL CKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 2x the pair
XM1 DP HP TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 44 uA/um at 1.2 V (tables/pfet_01v8_l0.15.csv), 1.9 fF
XM2 DN HN TAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches XM1

* cross-coupled latch
XM3 OP ON DP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ regeneration, as the pair
XM4 ON OP DN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches XM3
XM5 OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ holds the low side
XM6 ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ matches XM5

* reset low while the clock is high
XM7 OP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 5 ns to reset
XM8 ON CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 5 ns to reset
XM9 DP CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 5 ns to reset
XM10 DN CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 5 ns to reset

* NOR SR latch, set by ON high (P3 held above INN)
XS1 EARLY OP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, slow path
XS2 EARLY LATEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, slow path
XS3 EARLY OP S1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x, two in series
XS4 S1 LATEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x, two in series
XS5 LATEB ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, slow path
XS6 LATEB EARLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, slow path
XS7 LATEB ON S2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x, two in series
XS8 S2 EARLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x, two in series

* wires
cw_op OP VSS 0.5f $ wire, 5 um
cw_on ON VSS 0.5f $ wire, 5 um
cw_inn INN VSS 1f $ wire, 10 um
.ends sampler
