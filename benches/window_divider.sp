window_divider bench: ring, window and divider with a ring-matched INJ from a 100 MHz reference
.include ../build/models/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/ring.sp
.include ../circuits/fine_loads.sp
.include ../circuits/window.sp
.include ../circuits/divider.sp

.option method=trap
* DAC current for 1.0 GHz at mid fine code
.param istarve=15.7u
* LOSS_CLR pulses, INJ_EN rises mid reference cycle, the reference stops low at tstop
.param ten=100n
.param tstop=350n

* supplies, analog and digital
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vwin vdd_win 0 {vdd}
vdiv vdd_div 0 {vdd}

* starve bias, the coarse_dac diode copies
ibn vdda vsn {istarve}
xmbn vsn vsn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
ibp vsp 0 {istarve}
xmbp vsp vsp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* logic inputs through kit buffers
ven en_src 0 {vdd}
vie inj_en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vlc loss_clr_src 0 pwl(0 0 {ten-60n} 0 {ten-60n+100p} {vdd} {ten-40n} {vdd} {ten-40n+100p} 0)
vn1 nsel1_src 0 {vdd}
vn0 nsel0_src 0 0
vhi f_hi 0 {vdd}
vlo f_lo 0 0
xben en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbie inj_en_src 0 0 vddd vddd inj_en sky130_fd_sc_hd__buf_2
xblc loss_clr_src 0 0 vddd vddd loss_clr sky130_fd_sc_hd__buf_2
xbn1 nsel1_src 0 0 vddd vddd nsel1 sky130_fd_sc_hd__buf_2
xbn0 nsel0_src 0 0 vddd vddd nsel0 sky130_fd_sc_hd__buf_2
xbf6 f_hi 0 0 vddd vddd f6 sky130_fd_sc_hd__buf_2
xbfl f_lo 0 0 vddd vddd flo sky130_fd_sc_hd__buf_2

* 100 MHz reference through a kit cell, then INJ from a copy of ring stage 3
vref ref 0 pulse(0 {vdd} 3.05n 100p 100p 4.9n 10n)
vgate refgate 0 pwl(0 {vdd} {tstop} {vdd} {tstop+100p} 0)
xrg ref refgate 0 0 vddd vddd refb sky130_fd_sc_hd__nand2_2
xinj refb vdda inj vdda 0 vsn vsp ring_stage
cw_inj inj 0 10f
xinjf1 vdda inj vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
xinjf0 0 inj 0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 mult=21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* ring with fine loads at mid code
xring vdda 0 vsn vsp sel selb inj en p1 p2 p3 ring
xfine vdda 0 f6 flo flo flo flo flo flo p1 p2 p3 fine_loads

* the other taps, out_buffer on P1 and sampler on P3
xtap1 p1 0 0 vdda vdda tap1 sky130_fd_sc_hd__inv_1
xtap3 p3 0 0 vdda vdda tap3 sky130_fd_sc_hd__inv_1

* blocks under test, each on its own supply
xwin vdd_win 0 vsn vsp tc p1 inj inj_en loss_clr sel selb reload ref_lost window
xdiv vdd_div 0 p1 nsel1 nsel0 reload div tc divider
xdivl div 0 0 vddd vddd divl sky130_fd_sc_hd__inv_1
xrll ref_lost 0 0 vddd vddd rll sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 20p 380n 0 20p
wrdata window_divider.txt v(p1) v(inj) v(sel) v(selb) v(tc) v(reload) v(ref_lost) v(inj_en) v(div) i(vwin) i(vdiv)
.endc
.end
