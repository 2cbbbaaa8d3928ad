* divider: TSPC Johnson counter on the falling edge of P1, dividing by 8, 9 or 10
* Junction areas on every device are for one finger with 0.29 um source and drain strips.

* TSPC slave, evaluates while CK is high, BIT = PRE sampled at the rising CK edge
.subckt divider_slave PRE CK BIT VDD VSS wn=0.42 wp=0.84
XPC y CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, precharge has half a period
XNE y PRE m1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x, fast discharge keeps the BIT glitch short
XNC m1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ lighter than XNE, clock load
XPO BIT y VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1 $ 2x wn, 143 uA/um, tables/pfet_01v8_l0.15.csv
XNO BIT y m2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1 $ per instance, slower than XNE on purpose
XNK m2 CK VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1 $ same as XNO
.ends divider_slave

* TSPC master, PRE = NOT D while CK is low, can only fall while CK is high
.subckt divider_master D CK PRE VDD VSS
XPD m D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series, 143 uA/um, tables/pfet_01v8_l0.15.csv
XPC PRE CK m VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ clock load, PRE has half a period
XND PRE D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 425 uA/um, tables/nfet_01v8_l0.15.csv
.ends divider_master

.subckt divider VDD VSS CLK NSEL1 NSEL0 RELOAD DIV TC

* clock
* One inverter, so the counter moves on the falling edge of P1 and TC settles half a period
* before the rising edges that the window samples, and falls early enough for the short cycle
* that follows a late ring's injection. A minimum inverter left the clock net at 0.7 V when an
* advancing correction cut P1 to 1.3 V, and the count slipped; three inverters took 200 ps.
XCKN ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ pulls 12 fF of clock net low from a 1.3 V P1
XCKP ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ rise is the count edge; 3 fF on P1 with XCKN
cw_ckb ckb VSS 2f $ wire, 20 um

* ratio select
XSELN nsel1b NSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static
XSELP nsel1b NSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, static

* bit 0 master, the Johnson feedback
* pre0 = NOT(bit4*(NSEL1 + NSEL0) + pre4*NOT NSEL1): ratio 8 closes the loop one bit
* early through pre4 = NOT bit3, 10 at bit4, and 9 takes either, skipping 11111.
XF0N1 pre0 bit4 f1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ stack of two, 2x
XF0N2 f1 NSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ stack of two, 2x
XF0N3 f1 NSEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ stack of two, 2x
XF0N4 pre0 pre4 f2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ stack of two, 2x
XF0N5 f2 nsel1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ stack of two, 2x
XF0P1 g1 bit4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stack of three, reload sets pre0 through it
XF0P2 g2 NSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stack of four, static
XF0P3 g1 NSEL0 g2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stack of four, static
XF0P4 g3 pre4 g1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stack of three
XF0P5 g3 nsel1b g1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stack of three, static
XF0P6 pre0 ckb g3 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stack of three, clock load

* bit 3 master with self-correction
* pre3 = NOT(bit2*(pre2 + pre4)) leaves the count alone and walks every other state
* into it within ten edges.
XC3N1 pre3 bit2 c1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ stack of two, 2x
XC3N2 c1 pre2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ stack of two, 2x
XC3N3 c1 pre4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ stack of two, 2x
XC3P1 h1 bit2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stack of two
XC3P2 h2 pre2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stack of three, reload sets pre3 through it
XC3P3 h1 pre4 h2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nf=1 $ stack of three
XC3P4 pre3 ckb h1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stack of three, clock load

* counter
XM1 bit0 ckb pre1 VDD VSS divider_master
XM2 bit1 ckb pre2 VDD VSS divider_master
XM4 bit3 ckb pre4 VDD VSS divider_master
XS0 pre0 ckb bit0 VDD VSS divider_slave wn=0.64 wp=1.26 $ drives the TC gate, its glitch is harmless there
XS1 pre1 ckb bit1 VDD VSS divider_slave wn=0.64 wp=1.26 $ same as XS0
XS2 pre2 ckb bit2 VDD VSS divider_slave
XS3 pre3 ckb bit3 VDD VSS divider_slave
XS4 pre4 ckb bit4 VDD VSS divider_slave

* reload
* RELOAD spans the falling P1 edge, so the counter loads bit0..bit4 = 10010 by capturing
* forced master outputs. Only pulldowns are needed: pre0 and pre3 rise because bit4, pre2
* and pre4 are held low.
XRL1 pre1 RELOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ 2x, beats two series pfets, 425 vs 143 uA/um
XRL2 pre2 RELOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as XRL1
XRL4 pre4 RELOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ same as XRL1
XRLB bit4 RELOAD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, bit4 floats while P1 is high

* divided clock
XDVN DIV bit3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ logic input and 100 um of wire
XDVP DIV bit3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ 2x n for equal edges
cw_div DIV VSS 10f $ wire, 100 um to the logic

* terminal count on bit0 = bit1 = 1, the state before the reload state in every ratio
XTCN1 tcb bit0 t1 VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stack of two, 2x
XTCN2 t1 bit1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stack of two, 2x
XTCP1 tcb bit0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ fast TC fall, the window guard samples it
XTCP2 tcb bit1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ same as XTCP1
XTCON TC tcb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1 $ window gates and 100 um of wire
XTCOP TC tcb VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ 2x n, rise sets the window setup
cw_tc TC VSS 10f $ wire, 100 um to the window

.ends divider
