* grove-edge top: the nine leaf blocks and the kit buffers between the logic and the analog blocks
* Decks include the leaf cells and the kit's standard cells before this file.

.subckt grove_edge VDDA VDDD VSS REF_IN CLK_OUT
+ B5 B4 B3 B2 B1 B0 F6 F5 F4 F3 F2 F1 F0 NSEL1 NSEL0 INJ_EN LOSS_CLR BIAS_EN
+ EARLY DIV CLK50 REF_LOST

* logic outputs through kit buffers on the digital supply
xbb5 B5 VSS VSS VDDD VDDD b5 sky130_fd_sc_hd__buf_1
xbb4 B4 VSS VSS VDDD VDDD b4 sky130_fd_sc_hd__buf_1
xbb3 B3 VSS VSS VDDD VDDD b3 sky130_fd_sc_hd__buf_1
xbb2 B2 VSS VSS VDDD VDDD b2 sky130_fd_sc_hd__buf_1
xbb1 B1 VSS VSS VDDD VDDD b1 sky130_fd_sc_hd__buf_1
xbb0 B0 VSS VSS VDDD VDDD b0 sky130_fd_sc_hd__buf_1
xbf6 F6 VSS VSS VDDD VDDD f6 sky130_fd_sc_hd__buf_1
xbf5 F5 VSS VSS VDDD VDDD f5 sky130_fd_sc_hd__buf_1
xbf4 F4 VSS VSS VDDD VDDD f4 sky130_fd_sc_hd__buf_1
xbf3 F3 VSS VSS VDDD VDDD f3 sky130_fd_sc_hd__buf_1
xbf2 F2 VSS VSS VDDD VDDD f2 sky130_fd_sc_hd__buf_1
xbf1 F1 VSS VSS VDDD VDDD f1 sky130_fd_sc_hd__buf_1
xbf0 F0 VSS VSS VDDD VDDD f0 sky130_fd_sc_hd__buf_1
xbn1 NSEL1 VSS VSS VDDD VDDD nsel1 sky130_fd_sc_hd__buf_1
xbn0 NSEL0 VSS VSS VDDD VDDD nsel0 sky130_fd_sc_hd__buf_1
xbie INJ_EN VSS VSS VDDD VDDD inj_en sky130_fd_sc_hd__buf_1
xblc LOSS_CLR VSS VSS VDDD VDDD loss_clr sky130_fd_sc_hd__buf_1
xbbe BIAS_EN VSS VSS VDDD VDDD bias_en sky130_fd_sc_hd__buf_1

* control wires, about 50 um each
cw_b5 b5 VSS 5f
cw_b4 b4 VSS 5f
cw_b3 b3 VSS 5f
cw_b2 b2 VSS 5f
cw_b1 b1 VSS 5f
cw_b0 b0 VSS 5f
cw_f6 f6 VSS 5f
cw_f5 f5 VSS 5f
cw_f4 f4 VSS 5f
cw_f3 f3 VSS 5f
cw_f2 f2 VSS 5f
cw_f1 f1 VSS 5f
cw_f0 f0 VSS 5f
cw_nsel1 nsel1 VSS 5f
cw_nsel0 nsel0 VSS 5f
cw_inj_en inj_en VSS 5f
cw_loss_clr loss_clr VSS 5f
cw_bias_en bias_en VSS 5f

* bias and bands
xbias VDDA VSS bias_en nbias pbias bias
xdac VDDA VSS nbias pbias b5 b4 b3 b2 b1 b0 vsn vsp vsne vspe coarse_dac

* ring, fine loads and injection
xring VDDA VSS vsn vsp sel selb inj bias_en p1 p2 p3 ring
* The ring's own wiring comes with its layout. Its nodes' routes to the fine loads, the sampler
* and the taps beside it are not drawn, about 30 um each.
cw_p1 p1 VSS 3f
cw_p2 p2 VSS 3f
cw_p3 p3 VSS 3f
xfine VDDA VSS f6 f5 f4 f3 f2 f1 f0 p1 p2 p3 fine_loads
xedge VDDA VSS vsne vspe REF_IN inj CLK50 edge_gen
xwindow VDDA VSS vsn vsp tc p1 inj inj_en loss_clr sel selb reload REF_LOST window
xdivider VDDA VSS p1 nsel1 nsel0 reload DIV tc divider
xsampler VDDA VSS vsn vsp p1 p2 p3 sel f6 f5 f4 f3 f2 f1 f0 EARLY sampler
xbuffer VDDA VSS p1 CLK_OUT out_buffer
.ends grove_edge
