grove-edge drawn ring: top band with the schematic bias, coarse DAC at 63 and fine loads at 0
.include ../circuits/bias.sp
.include ../circuits/coarse_dac.sp
.include ../circuits/fine_loads.sp
.include ../circuits/window.sp
.include ../circuits/divider.sp
.include ../circuits/sampler.sp
.include ../circuits/out_buffer.sp
.param vdd=1.8
.option method=trap noopiter

* supplies: analog blocks, and the kit cells that stand for the logic and the serializer
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* held levels through kit buffers, as the logic drives them in the top cell
.subckt ring_level out vddd level=0
vin in 0 {level*vdd}
xbuffer in 0 0 vddd vddd out sky130_fd_sc_hd__buf_1
cw out 0 5f
.ends ring_level

* band 63, fine 0, divide by 2, injection and loss clear off
xb5 b5 vddd ring_level level=1
xb4 b4 vddd ring_level level=1
xb3 b3 vddd ring_level level=1
xb2 b2 vddd ring_level level=1
xb1 b1 vddd ring_level level=1
xb0 b0 vddd ring_level level=1
xf6 f6 vddd ring_level level=0
xf5 f5 vddd ring_level level=0
xf4 f4 vddd ring_level level=0
xf3 f3 vddd ring_level level=0
xf2 f2 vddd ring_level level=0
xf1 f1 vddd ring_level level=0
xf0 f0 vddd ring_level level=0
xnsel1 nsel1 vddd ring_level level=1
xnsel0 nsel0 vddd ring_level level=0
xctl1 ctl1 vddd ring_level level=0
xctl0 ctl0 vddd ring_level level=0
vbias_en bias_en 0 {vdd}

* One INJ pulse before the release closes the window latch, which can settle either way in the
* operating point. EN releases the ring at 2 ns.
vinj_in inj_in 0 pwl(0 0 0.2n 0 0.3n {vdd} 1n {vdd} 1.1n 0)
xinj inj_in 0 0 vddd vddd inj sky130_fd_sc_hd__buf_4
cw_inj inj 0 5f
ven_in en_in 0 pwl(0 0 2n 0 2.1n {vdd})
xen en_in 0 0 vddd vddd ring_en sky130_fd_sc_hd__buf_1

* ring core
xbias vdda 0 bias_en nbias pbias bias
xdac vdda 0 nbias pbias b5 b4 b3 b2 b1 b0 vsn vsp vsne vspe coarse_dac
xring vdda 0 vsn vsp sel selb inj ring_en p1 p2 p3 ring
xfine vdda 0 f6 f5 f4 f3 f2 f1 f0 p1 p2 p3 fine_loads

* routes outside the drawn ring, as in the top cell
cw_p1 p1 0 3f
cw_p2 p2 0 3f
cw_p3 p3 0 3f

* next stages: window with injection off, divider, sampler, out_buffer into the serializer
xwindow vdda 0 vsn vsp tc p1 inj ctl1 ctl0 sel selb reload ref_lost window
xdivider vdda 0 p1 nsel1 nsel0 reload div tc divider
xsampler vdda 0 vsn vsp p1 p2 p3 sel f6 f5 f4 f3 f2 f1 f0 early sampler
xbuffer vdda 0 p1 clk_out out_buffer
xs_flop1 clk_out s_d1 0 0 vddd vddd s_q1 sky130_fd_sc_hd__dfxtp_1
xs_flop2 clk_out s_d2 0 0 vddd vddd s_q2 sky130_fd_sc_hd__dfxtp_1
xs_latch1 s_d1 clk_out 0 0 vddd vddd s_l1 sky130_fd_sc_hd__dlxtp_1
xs_latch2 s_d2 clk_out 0 0 vddd vddd s_l2 sky130_fd_sc_hd__dlxtp_1
xs_mux s_l1 s_l2 clk_out 0 0 vddd vddd s_out sky130_fd_sc_hd__mux2_1
vs_d1 s_d1 0 0
vs_d2 s_d2 0 {vdd}
cw_out clk_out 0 30f

* The starve nodes settle for about 60 ns once the ring runs, so eight periods are timed after
* 60 ns.
.csparam half={vdd/2}
.control
set num_threads=1
tran 5p 82n 0 20p
meas tran first when v(p1)=$&half fall=1 td=62n
meas tran last when v(p1)=$&half fall=9 td=62n
let fmax_ghz = 8e-9/(last-first)
print fmax_ghz
.endc
.end
