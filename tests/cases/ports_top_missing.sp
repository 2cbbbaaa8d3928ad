* ports bench case: LOSS_CLR has no kit buffer

.subckt grove_edge VDDA VDDD VSS REF_IN CLK_OUT
+ B5 B4 B3 B2 B1 B0 F6 F5 F4 F3 F2 F1 F0 NSEL1 NSEL0 INJ_EN LOSS_CLR BIAS_EN
+ EARLY DIV CLK50 REF_LOST
xb_b5 B5 VSS VSS VDDD VDDD b5_in sky130_fd_sc_hd__buf_1
xb_b4 B4 VSS VSS VDDD VDDD b4_in sky130_fd_sc_hd__buf_1
xb_b3 B3 VSS VSS VDDD VDDD b3_in sky130_fd_sc_hd__buf_1
xb_b2 B2 VSS VSS VDDD VDDD b2_in sky130_fd_sc_hd__buf_1
xb_b1 B1 VSS VSS VDDD VDDD b1_in sky130_fd_sc_hd__buf_1
xb_b0 B0 VSS VSS VDDD VDDD b0_in sky130_fd_sc_hd__buf_1
xb_f6 F6 VSS VSS VDDD VDDD f6_in sky130_fd_sc_hd__buf_1
xb_f5 F5 VSS VSS VDDD VDDD f5_in sky130_fd_sc_hd__buf_1
xb_f4 F4 VSS VSS VDDD VDDD f4_in sky130_fd_sc_hd__buf_1
xb_f3 F3 VSS VSS VDDD VDDD f3_in sky130_fd_sc_hd__buf_1
xb_f2 F2 VSS VSS VDDD VDDD f2_in sky130_fd_sc_hd__buf_1
xb_f1 F1 VSS VSS VDDD VDDD f1_in sky130_fd_sc_hd__buf_1
xb_f0 F0 VSS VSS VDDD VDDD f0_in sky130_fd_sc_hd__buf_1
xb_nsel1 NSEL1 VSS VSS VDDD VDDD nsel1_in sky130_fd_sc_hd__buf_1
xb_nsel0 NSEL0 VSS VSS VDDD VDDD nsel0_in sky130_fd_sc_hd__buf_1
xb_inj_en INJ_EN VSS VSS VDDD VDDD inj_en_in sky130_fd_sc_hd__buf_1
xb_bias_en BIAS_EN VSS VSS VDDD VDDD bias_en_in sky130_fd_sc_hd__buf_1
.ends grove_edge
