grove-edge loss-of-reference bench, case missing
vdda vdda 0 1.8
xge vdda vddd 0 REF_IN CLK_OUT B5 B4 B3 B2 B1 B0 F6 F5 F4 F3 F2 F1 F0 NSEL1 NSEL0
+ INJ_EN LOSS_CLR BIAS_EN EARLY DIV CLK50 REF_LOST grove_edge
.control
tran 5p 114n 0 20p
wrdata refloss_missing.txt v(clk_out)
meas tran snap0 find v(clk_out) at=6.0000000000e-08
meas tran snap1 find v(xge.p1) at=6.0000000000e-08
meas tran snap2 find v(xge.vsn) at=6.0000000000e-08
.endc
.end
