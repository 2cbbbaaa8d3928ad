out_buffer bench: 1 GHz starved ring node into the serializer load
.include ../build/models/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/out_buffer.sp

.option method=trap
.param istarve=350u
* clock high time trimmed for 50 % duty at P1
.param clk_high=330p

* supplies, buffer on its own so power is its own
vbuf vdd_buf 0 {vdd}
vring vdd_ring 0 {vdd}
vlogic vdd_logic 0 {vdd}

* 1 GHz clock through a kit cell
vclk clk 0 pulse(0 {vdd} 0.5n 100p 100p {clk_high} 1n)
xdrv clk 0 0 vdd_logic vdd_logic clk_b sky130_fd_sc_hd__inv_2

* starve bias mirrors
ibn vdd_ring vsn {istarve}
xmbn vsn vsn 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
ibp vsp 0 {istarve}
xmbp vsp vsp vdd_ring vdd_ring sky130_fd_pr__pfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1

* two starved NAND2 stages as in the ring; the second makes P1
.subckt bench_stage VDD VSS A OUT VSN VSP
xps top VSP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=1
xpa OUT A top VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xpe OUT VDD top VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
xna OUT A mid VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xne mid VDD bottom VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
xns bottom VSN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
.ends bench_stage

xs1 vdd_ring 0 clk_b p3 vsn vsp bench_stage
xs2 vdd_ring 0 p3 p1 vsn vsp bench_stage
* ring node load: next stage, taps, fine loads and wire
xs3 vdd_ring 0 p1 p2 vsn vsp bench_stage
cp3 p3 0 35f
cp1 p1 0 27f
cp2 p2 0 35f
* divider and window taps on P1, one small gate each
xtap1 p1 0 0 vdd_logic vdd_logic tap1 sky130_fd_sc_hd__inv_1
xtap2 p1 0 0 vdd_logic vdd_logic tap2 sky130_fd_sc_hd__inv_1

vin p1 in 0
xbuf vdd_buf 0 in out out_buffer

* serializer load: two flops, two latches, one mux select, wire
xff1 out d0 0 0 vdd_logic vdd_logic q1 sky130_fd_sc_hd__dfxtp_1
xff2 out d1 0 0 vdd_logic vdd_logic q2 sky130_fd_sc_hd__dfxtp_1
xlat1 d0 out 0 0 vdd_logic vdd_logic q3 sky130_fd_sc_hd__dlxtp_1
xlat2 d1 out 0 0 vdd_logic vdd_logic q4 sky130_fd_sc_hd__dlxtp_1
xmux q1 q2 out 0 0 vdd_logic vdd_logic q5 sky130_fd_sc_hd__mux2_1
cw_out out 0 30f
* serializer data, toggling
xd0 q1 0 0 vdd_logic vdd_logic d0 sky130_fd_sc_hd__inv_1
xd1 q2 0 0 vdd_logic vdd_logic d1 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 5p 14n
let vsup = v(vdd_buf)[0]
let v10 = 0.1*vsup
let v20 = 0.2*vsup
let v50 = 0.5*vsup
let v80 = 0.8*vsup
let v90 = 0.9*vsup

* input edge and duty
meas tran in_rise trig v(in) val=$&v10 rise=8 targ v(in) val=$&v90 rise=8
meas tran in_fall trig v(in) val=$&v90 fall=8 targ v(in) val=$&v10 fall=8
meas tran in_up when v(in)=$&v50 rise=8
meas tran in_down when v(in)=$&v50 fall=8
meas tran in_next when v(in)=$&v50 rise=9

* input charge over one rising edge
let q_from = in_down + 250p
let q_to = in_next + 250p
meas tran in_charge integ i(vin) from=$&q_from to=$&q_to

* output edge, duty and supply current
meas tran out_rise trig v(out) val=$&v20 rise=8 targ v(out) val=$&v80 rise=8
meas tran out_fall trig v(out) val=$&v80 fall=8 targ v(out) val=$&v20 fall=8
meas tran out_up when v(out)=$&v50 rise=8
meas tran out_down when v(out)=$&v50 fall=8
meas tran out_next when v(out)=$&v50 rise=9
meas tran buffer_current avg i(vbuf) from=$&out_up to=$&out_next

let in_period = in_next - in_up
let in_high = in_down - in_up
if in_high < 0
  let in_high = in_high + in_period
end
let period = out_next - out_up
let high = out_down - out_up
if high < 0
  let high = high + period
end
let in_edge = in_rise
if in_fall > in_rise
  let in_edge = in_fall
end
let edge = out_rise
if out_fall > out_rise
  let edge = out_fall
end

let in_freq_ghz = 1e-9/in_period
let in_duty_pct = 100*in_high/in_period
let in_edge_ps = 1e12*in_edge
let cin_ff = 1e15*in_charge/vsup
let duty_pct = 100*high/period
let edge_ps = 1e12*edge
let power_mw = -1e3*buffer_current*vsup
echo "in_freq_ghz = $&in_freq_ghz"
echo "in_duty_pct = $&in_duty_pct"
echo "in_edge_ps = $&in_edge_ps"
echo "cin_ff = $&cin_ff"
echo "duty_pct = $&duty_pct"
echo "edge_ps = $&edge_ps"
echo "power_mw = $&power_mw"
.endc
.end
