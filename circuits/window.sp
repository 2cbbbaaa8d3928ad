* window: injection window latch, waiting window, guard, close replica, timeouts and loss detector

* gates, regular threshold unless named fast
.subckt window_inv A Y VDD VSS wn=0.42 wp=0.84
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends window_inv

.subckt window_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XNA Y A m VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XNB m B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends window_nand2

.subckt window_fast_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XNA Y A m VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XNB m B VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends window_fast_nand2

.subckt window_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
XNA Y A m1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XNB m1 B m2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XNC m2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends window_nand3

.subckt window_nand4 A B C D Y VDD VSS wn=1.68 wp=0.84
XNA Y A m1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XNB m1 B m2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XNC m2 C m3 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XND m3 D VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
XPD Y D VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends window_nand4

.subckt window_fast_nor2 A B Y VDD VSS wn=0.84 wp=2.52
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XPA m A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
XPB Y B m VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends window_fast_nor2

* window set: lvt pull-down trips low on P1's rising ramp, weak pfets
* The waiting window has its own branch, the second arming flop (WS) and its other terms (WG).
* Through m and the go gate it opened 395 ps after P1's rise at ss_hot, as the ring's own fall
* began, and P1 fell back by 0.3 V before the window parked it. The ordinary window keeps the go
* path, because opening it sooner shortened the hand-over pulse (Design failures, "Faster
* opening shortened the hand-over pulse").
.subckt window_set P1 GO WS WG SB VDD VSS
XN1 SB P1 n1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
XN2 n1 GO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XN3 n1 WS n3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ as XN1; at 4 um its drain on n1 delayed the ordinary opening by 3 ps
XN4 n3 WG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ as XN2, off n1 so free to be wide
XP1 SB P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XP2 SB GO p2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, XP1 alone releases SB when P1 falls
XP3 p2 WS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, as XP2
XP4 p2 WG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, as XP2
.ends window_set

.subckt window_fast_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
XNA Y A m1 VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XNB m1 B m2 VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XNC m2 C VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends window_fast_nand3

* transmission gate
.subckt window_pass A Y ON OFF VDD VSS
XN A ON Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XP A OFF Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends window_pass

* flop on the falling edge of CK, Q cleared while RN is low (RS = not RN)
.subckt window_flop D CK CKB RN RS Q VDD VSS qn=0.42 qp=0.84
XT1 D m CK CKB VDD VSS window_pass
XM m RN mb VDD VSS window_nand2 wn=0.42 wp=0.42
XMF mb mf VDD VSS window_inv
XT2 mf m CKB CK VDD VSS window_pass
XT3 mb s CKB CK VDD VSS window_pass
XS s RS Q VDD VSS window_fast_nor2 wn={qn} wp={qp}
XSF Q sf VDD VSS window_inv
XT4 sf s CK CKB VDD VSS window_pass
.ends window_flop

* starved inverter, an eighth of a ring stage
.subckt window_stage A Y VDD VSS VSN VSP
XPS top VSP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XPA Y A top VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XNA Y A bot VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XNS bot VSN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* No load device: with 9 fF of MOS gate on each node the two close stages took 4.3 d in the
* whole deck at the 1.0 GHz band, so the node carries only the next gate and its wire.
cw_y Y VSS 1f $ wire
.ends window_stage

.subckt window VDD VSS VSN VSP TC P1 INJ INJ_EN LOSS_CLR SEL SELB RELOAD REF_LOST

* P1 clock of the arming flops, minimum to keep the ring node light
XP1 P1 ckb VDD VSS window_inv wn=0.42 wp=0.42
XP1B ckb ck VDD VSS window_inv wn=0.42 wp=0.84
cw_ckb ckb VSS 1f $ wire

* INJ and its delays
XIB INJ injb VDD VSS window_inv wn=0.84 wp=1.68
XID1 injb injd1 VDD VSS window_inv
XID2 injd1 injd2 VDD VSS window_inv
XID3 injd2 injd3 VDD VSS window_inv

* opening: P1 rising while go, in the cycle of the terminal count or after arming
XSEL0 w sync2 mw0 VDD VSS window_nand2
XSEL1 wb TC mw1 VDD VSS window_nand2
XM mw0 mw1 m VDD VSS window_nand2
XGO injb INJ_EN lostb m gob VDD VSS window_nand4
XGOI gob go VDD VSS window_inv wn=0.84 wp=1.68
* waiting window's terms other than sync2, settled long before it opens, so minimum gates.
* lostb is left out because enl holds the latch closed while REF_LOST is set. As a NAND4 input
* it slowed REF_LOST by 30 ps at ss_hot.
XWG w INJ_EN injb wgb VDD VSS window_nand3 wn=0.42 wp=0.42 $ minimum, static terms
XWGI wgb wg VDD VSS window_inv
XS P1 go sync2 wg setb VDD VSS window_set

* window latch; SEL moves first and SELB follows through an inverter, so at the opening,
* while P1 rises from P3 and INJ both low, both pull-up branches of the gate conduct for a
* moment, and at the close, with both inputs high, both pull-down branches do. With SELB
* leading at the opening the gate lost its pull-up and P1 stalled mid-rise.
XQ setb SEL q VDD VSS window_nand2 wn=1 wp=4 $ wide pfet, q rises as soon as setb falls
XQB q closeb enl SEL VDD VSS window_fast_nand3 wn=6 wp=6 $ 30 fF: ring selects, SELB inverter, wire
* The latch has no state of its own at the operating point, and with INJ held low it stayed
* open and parked the ring for good. Injection off or REF_LOST now hold it closed. The timeout
* also closes it here, without waiting for the REF_LOST latch.
XEN INJ_EN lostb tob enlb VDD VSS window_nand3
XENI enlb enl VDD VSS window_inv wn=0.84 wp=1.68
XQI SEL SELB VDD VSS window_inv wn=3 wp=6 $ 25 fF of ring selects and wire; 57 ps behind SEL at tt
cw_sel SEL VSS 5f $ wire
cw_selb SELB VSS 5f $ wire

* close: one starved stage from INJ and a buffer, SELB low about 2 d after INJ.
* With two stages SELB fell 2.7 d after INJ, after P3 had already fallen.
XR1 INJ rep1 VDD VSS VSN VSP window_stage
XR2 rep1 rep2 VDD VSS window_inv wn=0.84 wp=1.68
XR3 rep2 closeb VDD VSS window_inv wn=2 wp=4 $ 14 fF: XQB and XR4
XR4 closeb close VDD VSS window_inv

* timeout: open for about 5 d with no reference edge, six starved stages. With four, a reference
* edge 1.2 d late reached the gate 0.46 ns after the opening and the timeout had already fired;
* with eight, P1 stayed high for 1.57 ns at a lost edge, a 1.1 ns stretch of the ring.
XT1 SELB to1 VDD VSS VSN VSP window_stage
XT2 to1 to2 VDD VSS VSN VSP window_stage
XT3 to2 to3 VDD VSS VSN VSP window_stage
XT4 to3 to4a VDD VSS VSN VSP window_stage
XT5 to4a to5 VDD VSS VSN VSP window_stage
XT6 to5 to4 VDD VSS VSN VSP window_stage
XTO to4 SELB injb wb tob VDD VSS window_nand4

* waiting timeout, about 8 ns of kit resistor and MOS gate
XWO w SELB wopenb VDD VSS window_nand2
XWOI wopenb wopen VDD VSS window_inv
XWR wopen wrc VSS sky130_fd_pr__res_xhigh_po_0p35 l=52
XWC VSS wrc VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XWT wrc wrcb VDD VSS window_inv
XWTI wrcb wlate VDD VSS window_inv
XWTO wlate injb w wtob VDD VSS window_nand3

* guard: a flop takes TC and INJ at the P1 edge that would open the window. A pulse of P1
* and its delayed copy, three gate delays long, was too short to set the flag with the
* reference held high, and a longer one would reach the INJ edge of a late ring, which can
* rise 130 ps after P1.
XGC TC injd1 wb tcinjb VDD VSS window_nand3
XGCI tcinjb tcinj VDD VSS window_inv
XGF tcinj ckb ck VDD VSS guard VDD VSS window_flop $ clocked by the rising edge of P1
* The flop keeps its last decision for a ring cycle, so a decision taken just before LOSS_CLR
* set REF_LOST again as the clear ended. It counts only outside the waiting mode.
XGDI guard wb gdb VDD VSS window_nand2

* REF_LOST latch, set only while injection is enabled, cleared by LOSS_CLR
XANY tob wtob gdb any VDD VSS window_nand3
XLS INJ_EN any lsetb VDD VSS window_nand2
XCLR LOSS_CLR clrb VDD VSS window_inv
XL lsetb lostb lost VDD VSS window_nand2
XLB lost clrb lostb VDD VSS window_nand2
XLO lostb REF_LOST VDD VSS window_inv wn=0.84 wp=1.68

* waiting mode: set while injection is off and by LOSS_CLR, cleared when the close replica
* fires while the arming flops are set. The clear ends only when w has fallen and reset the
* flops, so it always completes. A clear timed by SELB and two gates lasted 190 ps, and with one
* more gate on wb the latch no longer flipped and every later window was a waiting one.
XWS INJ_EN clrb wset VDD VSS window_nand2
XWSI wset wsetb VDD VSS window_inv
XW wsetb wb w VDD VSS window_nand2
XWB w wclrb wb VDD VSS window_nand2
XWCL w sync2 close wclrb VDD VSS window_nand3

* arming on a falling INJ edge once injection is enabled, then two flops on P1
XWE w INJ_EN waitb VDD VSS window_nand2
XWEI waitb wait VDD VSS window_inv
XAS injb injd3 wait armsb VDD VSS window_nand3
XA armsb armb arm VDD VSS window_nand2
XAB arm wait armb VDD VSS window_nand2
XF1 arm ck ckb wait waitb sync1 VDD VSS window_flop
XF2 sync1 ck ckb wait waitb sync2 VDD VSS window_flop qn=0.84 qp=1.68 $ twice the output NOR, sync2 also drives the set stage

* RELOAD while the waiting window is open
* It starts at the opening, because the divider takes the reload state on the P1 fall
* that the INJ edge causes, and INJ itself arrives too late to catch that fall.
XRW w SELB wselb VDD VSS window_nand2
XRLO wselb RELOAD VDD VSS window_inv wn=0.84 wp=1.68
cw_reload RELOAD VSS 3f $ wire
.ends window
