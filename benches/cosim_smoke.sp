grove_edge_logic in d_cosim: fine code follows EARLY
* Compile first, from the repository root, started in TRACK on fine code 64:
*   iverilog -g2012 -o build/rtl/cosim_smoke.vvp -s grove_edge_logic -Pgrove_edge_logic.RESET_OVERRIDE=1
*   -Pgrove_edge_logic.RESET_FINE=64 -Pgrove_edge_logic.BIAS_CYCLES=6 rtl/grove_edge_logic.sv rtl/sequencer.sv
*   rtl/track_filter.sv rtl/lock_monitor.sv rtl/register_port.sv rtl/div_monitor.sv

.include ../build/models/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.option method=trap
.param vdd=1.8

* supplies
vvdd vdd 0 {vdd}
vvdig vdig 0 {vdd}

* CLK50 through a kit inverter, reset, EARLY high until 1 us
vclk clk50_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xclk clk50_src 0 0 vdd vdd clk50 sky130_fd_sc_hd__inv_2
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})
vearly early_src 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
xearly early_src 0 0 vdd vdd early sky130_fd_sc_hd__buf_2

* DIV at 100 MHz, the window never flags a loss, the register port is idle
vdiv div_src 0 pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
xdiv div_src 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
vlow low 0 0
vhigh high 0 {vdd}

* logic inputs
ain [clk50 rst_n early div low low high low]
+ [d_clk50 d_rst_n d_early d_div d_ref_lost d_sck d_cs_n d_sdi] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic. The output delay must exceed the largest transient step, otherwise
* d_cosim cuts steps short and reports time reversals.
alogic [d_clk50 d_rst_n d_early d_div d_ref_lost d_sck d_cs_n d_sdi]
+ [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_nsel1 d_nsel0
+ d_inj_en d_loss_clr d_bias_en d_lock d_cal_fail d_sdo] logic_cosim
.model logic_cosim d_cosim simulation="ivlng" sim_args=["../build/rtl/cosim_smoke.vvp"] delay=100p

* logic outputs through kit buffers on the digital supply
aout [d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_inj_en d_lock d_loss_clr]
+ [fine6_in fine5_in fine4_in fine3_in fine2_in fine1_in fine0_in inj_en_in lock_in loss_clr_in] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

xbuf6 fine6_in 0 0 vdig vdig f6 sky130_fd_sc_hd__buf_2
xbuf5 fine5_in 0 0 vdig vdig f5 sky130_fd_sc_hd__buf_2
xbuf4 fine4_in 0 0 vdig vdig f4 sky130_fd_sc_hd__buf_2
xbuf3 fine3_in 0 0 vdig vdig f3 sky130_fd_sc_hd__buf_2
xbuf2 fine2_in 0 0 vdig vdig f2 sky130_fd_sc_hd__buf_2
xbuf1 fine1_in 0 0 vdig vdig f1 sky130_fd_sc_hd__buf_2
xbuf0 fine0_in 0 0 vdig vdig f0 sky130_fd_sc_hd__buf_2
xbufi inj_en_in 0 0 vdig vdig inj_en sky130_fd_sc_hd__buf_2
xbufl lock_in 0 0 vdig vdig lock sky130_fd_sc_hd__buf_2
xbufc loss_clr_in 0 0 vdig vdig loss_clr sky130_fd_sc_hd__buf_2

* gate loads
cl6 f6 0 5f
cl5 f5 0 5f
cl4 f4 0 5f
cl3 f3 0 5f
cl2 f2 0 5f
cl1 f1 0 5f
cl0 f0 0 5f
cli inj_en 0 5f
cll lock 0 5f
clc loss_clr 0 5f

.control
set num_threads=1

* The vvp path in sim_args is taken from the working directory when the
* transient starts, so we step into the deck's folder for that moment only.
set rundir = `pwd`
cd $inputdir
tran 10p 2u 0 50p
cd $rundir

let code = (v(f6) gt 0.9)*64 + (v(f5) gt 0.9)*32 + (v(f4) gt 0.9)*16 + (v(f3) gt 0.9)*8 + (v(f2) gt 0.9)*4 + (v(f1) gt 0.9)*2 + (v(f0) gt 0.9)
meas tran code_start find code at=0.2u
meas tran code_high find code at=1.0u
meas tran code_low find code at=2.0u
meas tran inj_en_start find v(inj_en) at=0.5u
meas tran inj_en_reset find v(inj_en) at=90n

if code_start = 64 & code_high > 68 & code_low < code_high - 4 & inj_en_start > 1.6 & inj_en_reset < 0.2
  echo cosim_smoke PASS
  quit 0
end
echo cosim_smoke FAIL
quit 1
.endc

.end
