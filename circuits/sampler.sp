* sampler: shadow of the ring's own edge, StrongARM latch and SR latch

* static inverter, near minimum
.subckt sampler_inv A Y VDD VSS wn=0.42 wp=0.84
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends sampler_inv

.subckt sampler_nand2 A B Y VDD VSS wn=0.84 wp=0.84
XNA Y A m VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XNB m B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends sampler_nand2

.subckt sampler_nor2 A B Y VDD VSS wn=0.42 wp=1.68
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
XPA m A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
XPB Y B m VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends sampler_nor2

* transmission gate
.subckt sampler_pass A Y ON OFF VDD VSS
XN A ON Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XP A OFF Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
.ends sampler_pass

* flop on the falling edge of CK
.subckt sampler_flop D CK CKB Q VDD VSS
XT1 D m CK CKB VDD VSS sampler_pass
XM m mb VDD VSS sampler_inv
XMF mb mf VDD VSS sampler_inv
XT2 mf m CKB CK VDD VSS sampler_pass
XT3 mb s CKB CK VDD VSS sampler_pass
XS s Q VDD VSS sampler_inv
XSF Q sf VDD VSS sampler_inv
XT4 sf s CK CKB VDD VSS sampler_pass
.ends sampler_flop

* load that the sampler puts on each ring node: the shadow gate's input (an eighth of the
* ring gate's P3 input)
.subckt sampler_tap N VDD VSS
XP VDD N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XN VSS N VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends sampler_tap

* fine-code unit, as in fine_loads: varactor on the node, channel ends on the inverted bit
.subckt sampler_unit F N VDD VSS
XP fb F VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XN fb F VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XC fb N fb VSS sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 nf=1
.ends sampler_unit

.subckt sampler VDD VSS VSN VSP P1 P2 P3 SEL F6 F5 F4 F3 F2 F1 F0 EARLY

* Shadow at an eighth of the ring: the gate's ring branch, selected, drives S1 and a stage 2
* copy drives S2, so S2 rises when P2 would have risen without the injection. At a quarter
* the shadow's input and its copies on P1 and P2 slowed the ring by 9 %.
XSPS gtop VSP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=4
XSPA gua P3 gtop VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XSPSA S1 VSS gua VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XSPSI S1 VDD gtop VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ idle injection branch, drain only
XSNS1 S1 VDD gma VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XSNA gma P3 gbot VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XSNB S1 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ idle injection branch, drain only
XSNS gbot VSN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=4

XTPS stop VSP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=4
XTPA S2 S1 stop VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XTNA S2 S1 smid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XTNE smid VDD sbot VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XTNS sbot VSN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=4

* S1 and S2 loads, first drawn as an eighth of the ring nodes' taps, dummies and wire. Small
* devices carry more perimeter and overlap for their width, so the scaled loads ran slow.
* S2's load is trimmed light on purpose, so that EARLY flips at the code of least spur at tt
* and ff_cold. The offset stands for what the compared edge cannot see: P1's rises around the
* window, and the injected P1 fall that CLK_OUT carries. On the drawn ring both wires carry an
* eighth of what its extraction and the routes outside it add to P1 and P2 over the schematic's
* 10 fF, which put the flip at +2.2 ps of correction at tt and +6.7 ps at ff_cold.
cw_s1 S1 VSS 1.9f $ wire: an eighth of the drawn ring's wire on P1, and what is left of its taps

cw_s2 S2 VSS 2.8f $ wire: an eighth of the drawn ring's wire on P2, trimmed
XS2P VDD S2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ stage 3 input and dummies, trimmed
XS2N VSS S2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.57 l=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 nf=1 $ stage 3 input and dummies, trimmed
XS2J S2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 nf=1 $ ring_drain pfet, an eighth
XS2K S2 VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ ring_drain nfet, an eighth

* Fine loads at an eighth, one unit for each eight that fine_loads puts on P1 and P2 together.
* The rounding costs up to three units a bit at full scale, about 1.5 ps of the compared edge.
* F2 to F0 put under half a unit on S1 and S2 together and are left out.
XU6A F6 S1 VDD VSS sampler_unit m=3
XU6B F6 S2 VDD VSS sampler_unit m=2
XU5A F5 S1 VDD VSS sampler_unit
XU5B F5 S2 VDD VSS sampler_unit m=2
XU4A F4 S1 VDD VSS sampler_unit
XU3B F3 S2 VDD VSS sampler_unit

* equal load on P1 to P3: the shadow gate's input sits on P3, so P1 and P2 get its copy
XP1T P1 VDD VSS sampler_tap
XP1D P1 p1d VDD VSS sampler_inv
XP2T P2 VDD VSS sampler_tap
XP3D P3 p3d VDD VSS sampler_inv

* compared edges, the same two inverters from P2 and from S2; every gate on cb and C is
* copied on db and D
XD1 P2 db VDD VSS sampler_inv
XD2 db D VDD VSS sampler_inv
XC1 S2 cb VDD VSS sampler_inv
XC2 cb C VDD VSS sampler_inv
XDK db gb dk VDD VSS sampler_nor2 wn=1 wp=4
XDS SEL D ds VDD VSS sampler_nor2
XDF VSS D db dq VDD VSS sampler_flop

* Arming: G is set while the window is open and C is low, so the latch fires on C's next rise
* and compares D and C while both still move. A flop on C's fall clears G after the decision,
* before the next cycle. Clearing G on the next rise of P1 failed, because P1 overlaps C high
* by only a gate delay, and a latch loop through the clock kept the operating point from
* converging.
XAS SEL C arm VDD VSS sampler_nor2
XG done gb g VDD VSS sampler_nor2
XGB arm g gb VDD VSS sampler_nor2
XF g C cb done VDD VSS sampler_flop

* latch clock, high from C's rise while armed until C falls
XK cb gb CK VDD VSS sampler_nor2 wn=1 wp=4 $ tail and four precharge devices

* StrongARM latch; OUTN falls when C leads D, that is when the shadow's edge came first
XMT tail CK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ twice the pair
XM1 xp D tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 3 fF on D, as XM2 on C
XM2 xn C tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ matches XM1
XM3 OUTP OUTN xp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ half the pair, light outputs
XM4 OUTN OUTP xn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches XM3
XM5 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ holds the winning side high
XM6 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches XM5
XR1 OUTP CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ precharge within a ring cycle
XR2 OUTN CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as XR1
XR3 xp CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as XR1
XR4 xn CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ as XR1

* SR latch, holds the sign until the next decision
XQ OUTN qb q VDD VSS sampler_nand2 wn=0.84 wp=0.42
XQB OUTP q qb VDD VSS sampler_nand2 wn=0.84 wp=0.42
XO qb EARLY VDD VSS sampler_inv wn=0.84 wp=1.68 $ logic input and 10 fF of wire

cw_c C VSS 1f
cw_d D VSS 1f
cw_early EARLY VSS 5f
.ends sampler
