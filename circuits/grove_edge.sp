* grove-edge top: the nine leaf blocks and the kit buffers between the logic and the analog blocks
* Decks include the leaf cells and the kit's standard cells before this file.

.subckt grove_edge VDDA VDDD VSS REF_IN CLK_OUT
+ B5 B4 B3 B2 B1 B0 F6 F5 F4 F3 F2 F1 F0 NSEL1 NSEL0 INJ_EN LOSS_CLR BIAS_EN
+ EARLY DIV CLK50 REF_LOST

* logic outputs through kit buffers on the digital supply
xbb5 B5 VSS VSS VDDD VDDD b5_buf sky130_fd_sc_hd__buf_1
xbb4 B4 VSS VSS VDDD VDDD b4_buf sky130_fd_sc_hd__buf_1
xbb3 B3 VSS VSS VDDD VDDD b3_buf sky130_fd_sc_hd__buf_1
xbb2 B2 VSS VSS VDDD VDDD b2_buf sky130_fd_sc_hd__buf_1
xbb1 B1 VSS VSS VDDD VDDD b1_buf sky130_fd_sc_hd__buf_1
xbb0 B0 VSS VSS VDDD VDDD b0_buf sky130_fd_sc_hd__buf_1
xbf6 F6 VSS VSS VDDD VDDD f6_buf sky130_fd_sc_hd__buf_1
xbf5 F5 VSS VSS VDDD VDDD f5_buf sky130_fd_sc_hd__buf_1
xbf4 F4 VSS VSS VDDD VDDD f4_buf sky130_fd_sc_hd__buf_1
xbf3 F3 VSS VSS VDDD VDDD f3_buf sky130_fd_sc_hd__buf_1
xbf2 F2 VSS VSS VDDD VDDD f2_buf sky130_fd_sc_hd__buf_1
xbf1 F1 VSS VSS VDDD VDDD f1_buf sky130_fd_sc_hd__buf_1
xbf0 F0 VSS VSS VDDD VDDD f0_buf sky130_fd_sc_hd__buf_1
xbn1 NSEL1 VSS VSS VDDD VDDD nsel1_buf sky130_fd_sc_hd__buf_1
xbn0 NSEL0 VSS VSS VDDD VDDD nsel0_buf sky130_fd_sc_hd__buf_1
xbie INJ_EN VSS VSS VDDD VDDD inj_en_buf sky130_fd_sc_hd__buf_1
xblc LOSS_CLR VSS VSS VDDD VDDD loss_clr_buf sky130_fd_sc_hd__buf_1
* BIAS_EN carries the ring's enable devices and their decoupling, charged within 10 ns at ss_hot
xbbe BIAS_EN VSS VSS VDDD VDDD bias_en_buf sky130_fd_sc_hd__buf_16

* control wires, about 50 um each
cw_b5 b5_buf VSS 5f
cw_b4 b4_buf VSS 5f
cw_b3 b3_buf VSS 5f
cw_b2 b2_buf VSS 5f
cw_b1 b1_buf VSS 5f
cw_b0 b0_buf VSS 5f
cw_f6 f6_buf VSS 5f
cw_f5 f5_buf VSS 5f
cw_f4 f4_buf VSS 5f
cw_f3 f3_buf VSS 5f
cw_f2 f2_buf VSS 5f
cw_f1 f1_buf VSS 5f
cw_f0 f0_buf VSS 5f
cw_nsel1 nsel1_buf VSS 5f
cw_nsel0 nsel0_buf VSS 5f
cw_inj_en inj_en_buf VSS 5f
cw_loss_clr loss_clr_buf VSS 5f
cw_bias_en bias_en_buf VSS 5f

* Each switching ring stage kicks EN through its 16 um EN device. With EN behind a buffer alone the
* ring ran 0.5 % slower at ff_cold than with a stiff EN, and the held codes and shortest pulse moved.
* 5 pF brings them back (loop bench at ff_cold), 2 pF did not.
XCEN VSS bias_en_buf VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 m=25

* bias and bands
xbias VDDA VSS bias_en_buf nbias pbias bias
xdac VDDA VSS nbias pbias b5_buf b4_buf b3_buf b2_buf b1_buf b0_buf vsn vsp vsne vspe coarse_dac

* ring, fine loads and injection
xring VDDA VSS vsn vsp sel selb inj bias_en_buf p1 p2 p3 ring
* The ring's own wiring comes with its layout. Its nodes' routes to the fine loads, the sampler
* and the taps beside it are not drawn, about 30 um each.
cw_p1 p1 VSS 3f
cw_p2 p2 VSS 3f
cw_p3 p3 VSS 3f
xfine VDDA VSS f6_buf f5_buf f4_buf f3_buf f2_buf f1_buf f0_buf p1 p2 p3 fine_loads
xedge VDDA VSS vsne vspe REF_IN reload inj CLK50 edge_gen
xwindow VDDA VSS vsn vsp tc p1 inj inj_en_buf loss_clr_buf sel selb reload REF_LOST window
xdivider VDDA VSS p1 nsel1_buf nsel0_buf reload DIV tc divider
xsampler VDDA VSS vsn vsp p1 p2 p3 sel f6_buf f5_buf f4_buf f3_buf f2_buf f1_buf f0_buf EARLY sampler
xbuffer VDDA VSS p1 CLK_OUT out_buffer
.ends grove_edge
