edge_gen and sampler testbench
.include ../build/models/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/edge_gen.sp
.include ../circuits/sampler.sp
.include ../circuits/ring.sp
.include ../circuits/fine_loads.sp

.param skew_ps=0
.param p3_base_ps=12
.param tref=10n
.param tedge=100p

* supplies, one per block for power
VDDE VDDE 0 {vdd}
VDDS VDDS 0 {vdd}
VDDB VDDB 0 {vdd}

* starve bias through the coarse_dac diode copies, currents for 1.0 GHz
.param in_bias=12.4u ip_bias=10.4u
IBN VDDB VSN {in_bias}
XBN VSN VSN 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
IBP VSP 0 {ip_bias}
XBP VSP VSP VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1

* reference through a kit inverter, so REF_IN rises when VREF falls
VREF REFP 0 PULSE({vdd} 0 2n {tedge} {tedge} {tref/2-tedge} {tref})
XREF REFP 0 0 VDDB VDDB REF_IN sky130_fd_sc_hd__inv_2
cw_ref REF_IN 0 5f

XEDGE VDDE 0 VSN VSP REF_IN INJ SCLK CLK50 edge_gen

* INJ loads: ring gate with the window open, and window input
cw_inj INJ 0 5f
XGATE P3 0 INJ VDDB P1G VDDB 0 VSN VSP ring_gate
cw_p1g P1G 0 10f
XGLP VDDB P1G VDDB VDDB sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
XGLN 0 P1G 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XWIN INJ VDDB 0 ring_dummy

* CLK50 load: logic clock input
XCLKL CLK50 0 0 VDDB VDDB CLK50B sky130_fd_sc_hd__inv_1
cw_clk50 CLK50 0 20f

* P3-like ramp from three ring-like stages, stage 3 driven by a ramp; cycle 1 early, 2 late, 3 and 4 at skew_ps
VP3 P3SRC 0 PWL(0 0 '2n-100p+p3_base_ps*1p' 0 '2n+p3_base_ps*1p' {vdd} '7n+p3_base_ps*1p' {vdd} '7n+tedge+p3_base_ps*1p' 0
+ '12n+300p+p3_base_ps*1p' 0 '12n+300p+tedge+p3_base_ps*1p' {vdd} '17n+p3_base_ps*1p' {vdd} '17n+tedge+p3_base_ps*1p' 0
+ '22n+(skew_ps+p3_base_ps)*1p' 0 '22n+tedge+(skew_ps+p3_base_ps)*1p' {vdd} '27n+(skew_ps+p3_base_ps)*1p' {vdd} '27n+tedge+(skew_ps+p3_base_ps)*1p' 0
+ '32n+(skew_ps+p3_base_ps)*1p' 0 '32n+tedge+(skew_ps+p3_base_ps)*1p' {vdd})
XP3D P3SRC 0 0 VDDB VDDB P3B sky130_fd_sc_hd__inv_2
XR1 P3B VDDB R1 VDDB 0 VSN VSP ring_stage
XR2 R1 VDDB R2 VDDB 0 VSN VSP ring_stage
XR3 R2 VDDB P3 VDDB 0 VSN VSP ring_stage

* ring-like node loads, fine code at mid
cw_r1 R1 0 10f
cw_r2 R2 0 10f
cw_p3r P3 0 10f
XFINE VDDB 0 VDDB 0 0 0 0 0 0 R1 R2 P3 fine_loads
XD1A R1 VDDB 0 ring_dummy
XD1B R1 VDDB 0 ring_dummy
XD1C R1 VDDB 0 ring_dummy
XD2A R2 VDDB 0 ring_dummy
XD2B R2 VDDB 0 ring_dummy
XD2C R2 VDDB 0 ring_dummy
XJ2 R2 VDDB 0 ring_drain
XD3A P3 VDDB 0 ring_dummy
XD3B P3 VDDB 0 ring_dummy
XJ3 P3 VDDB 0 ring_drain
cw_p3 P3 0 5f

XSAMP VDDS 0 SCLK P3 INN EARLY sampler
cw_early EARLY 0 10f

.option method=trap
.tran 1p 36n 0 1p

.control
set num_threads=1
run
meas tran vth find v(INN) at=21n
meas tran vsup find v(VDDE) at=1n
let vhalf = vsup/2
let v20 = 0.2*vsup
let v80 = 0.8*vsup
meas tran t_inj when v(INJ)=$&vth rise=3
meas tran t_p3 when v(P3)=$&vth rise=3
meas tran t_sclk when v(SCLK)=$&vhalf rise=3
meas tran t_ref when v(REF_IN)=$&vhalf rise=3
meas tran inj_r20 when v(INJ)=$&v20 rise=3
meas tran inj_r80 when v(INJ)=$&v80 rise=3
meas tran p3_r20 when v(P3)=$&v20 rise=3
meas tran p3_r80 when v(P3)=$&v80 rise=3
meas tran e1 find v(EARLY) at=6n
meas tran e2 find v(EARLY) at=16n
meas tran e3 find v(EARLY) at=26n
let vdiff = abs(v(XSAMP.OP) - v(XSAMP.ON))
meas tran t_dec when vdiff=$&vhalf rise=1 td=21n
meas tran r2_rise when v(XEDGE.R2)=$&v20 rise=3
meas tran r2_rise80 when v(XEDGE.R2)=$&v80 rise=3
meas tran r2_fall when v(XEDGE.R2)=$&v80 fall=3
meas tran r2_fall20 when v(XEDGE.R2)=$&v20 fall=3
meas tran c1 find v(CLK50) at=15n
meas tran c2 find v(CLK50) at=25n
meas tran c3 find v(CLK50) at=35n
meas tran cmax max v(CLK50) from=10n to=36n
meas tran cmin min v(CLK50) from=10n to=36n
meas tran i_edge avg i(VDDE) from=10n to=30n
meas tran i_samp avg i(VDDS) from=10n to=30n
let skew = (t_p3 - t_inj)*1e12
let inj_delay = (t_inj - t_ref)*1e12
let inj_rise = (inj_r80 - inj_r20)*1e12
let p3_rise = (p3_r80 - p3_r20)*1e12
let sclk_lag = (t_sclk - t_inj)*1e12
let decide = (t_dec - t_sclk)*1e12
let ref_rise = (r2_rise80 - r2_rise)*1e12
let ref_fall = (r2_fall20 - r2_fall)*1e12
let ref_edge = ref_rise
if ref_fall gt ref_rise
  let ref_edge = ref_fall
end
let early = e3 gt vhalf
let early_hold = (e1 gt vhalf) * (e2 lt vhalf)
let clk50_ok = (c1 gt vhalf) ne (c2 gt vhalf)
let clk50_ok = clk50_ok * ((c2 gt vhalf) ne (c3 gt vhalf)) * (cmax gt 0.95*vsup) * (cmin lt 0.05*vsup)
let edge_uw = -i_edge*vsup*1e6
let sampler_uw = -i_samp*vsup*1e6
echo "skew_ps = $&skew"
echo "early = $&early"
echo "early_hold = $&early_hold"
echo "inn_v = $&vth"
echo "inj_delay_ps = $&inj_delay"
echo "inj_edge_ps = $&inj_rise"
echo "p3_edge_ps = $&p3_rise"
echo "sclk_lag_ps = $&sclk_lag"
echo "decide_ps = $&decide"
echo "ref_edge_ps = $&ref_edge"
echo "clk50_ok = $&clk50_ok"
echo "edge_gen_uw = $&edge_uw"
echo "sampler_uw = $&sampler_uw"
.endc
.end
