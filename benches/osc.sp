grove-edge free-running oscillator: bias, coarse_dac, ring and fine_loads
.include ../build/models/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/bias.sp
.include ../circuits/coarse_dac.sp
.include ../circuits/ring.sp
.include ../circuits/fine_loads.sp

.param band=32 fine=64
.param tstart=10n tstop=35n
.csparam tstart={tstart} tstop={tstop} supply={vdd}

* code bits
.param b5={floor(band/32)-2*floor(band/64)} b4={floor(band/16)-2*floor(band/32)}
.param b3={floor(band/8)-2*floor(band/16)} b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
.param f6={floor(fine/64)-2*floor(fine/128)} f5={floor(fine/32)-2*floor(fine/64)}
.param f4={floor(fine/16)-2*floor(fine/32)} f3={floor(fine/8)-2*floor(fine/16)}
.param f2={floor(fine/4)-2*floor(fine/8)} f1={floor(fine/2)-2*floor(fine/4)}
.param f0={fine-2*floor(fine/2)}

* supplies, the logic and the stand-in loads have their own
vdd VDD 0 {vdd}
vdig VDIG 0 {vdd}
vload VLOAD 0 {vdd}

* logic inputs through kit buffers
.subckt osc_drive OUT VDIG level=0
vin in 0 {level*vdd}
XB in 0 0 VDIG VDIG OUT sky130_fd_sc_hd__buf_2
.ends osc_drive
XDB5 B5 VDIG osc_drive level={b5}
XDB4 B4 VDIG osc_drive level={b4}
XDB3 B3 VDIG osc_drive level={b3}
XDB2 B2 VDIG osc_drive level={b2}
XDB1 B1 VDIG osc_drive level={b1}
XDB0 B0 VDIG osc_drive level={b0}
XDF6 F6 VDIG osc_drive level={f6}
XDF5 F5 VDIG osc_drive level={f5}
XDF4 F4 VDIG osc_drive level={f4}
XDF3 F3 VDIG osc_drive level={f3}
XDF2 F2 VDIG osc_drive level={f2}
XDF1 F1 VDIG osc_drive level={f1}
XDF0 F0 VDIG osc_drive level={f0}
XDSEL SEL VDIG osc_drive level=1
XDSELB SELB VDIG osc_drive level=0
XDINJ INJ VDIG osc_drive level=0

* The bias is on from the operating point, so the run need not wait for its
* start-up (tens of ns). The ring is released from its stopped state at 1 ns.
XDENB ENB VDIG osc_drive level=1
ven enin 0 PWL(0 0 1n 0 1.1n {vdd})
XBEN enin 0 0 VDIG VDIG EN sky130_fd_sc_hd__buf_2

* oscillator
XBIAS VDD 0 ENB NBIAS PBIAS bias
XDAC VDD 0 NBIAS PBIAS B5 B4 B3 B2 B1 B0 VSN VSP VSNE VSPE coarse_dac
XRING VDD 0 VSN VSP SEL SELB INJ EN P1 P2 P3 ring
XFINE VDD 0 F6 F5 F4 F3 F2 F1 F0 P1 P2 P3 fine_loads

* next stages: out_buffer, divider and window on P1, sampler on P3
XL1 P1 0 0 VLOAD VLOAD l1 sky130_fd_sc_hd__inv_1
XL2 P1 0 0 VLOAD VLOAD l2 sky130_fd_sc_hd__inv_1
XL3 P1 0 0 VLOAD VLOAD l3 sky130_fd_sc_hd__inv_1
XL4 P3 0 0 VLOAD VLOAD l4 sky130_fd_sc_hd__inv_1

.option method=trap
.control
set num_threads=1
tran 10p $&tstop 0 10p
meas tran t1 when v(P1)=0.9 rise=1 td=$&tstart
meas tran t2 when v(P1)=0.9 rise=9 td=$&tstart
meas tran isup avg i(vdd) from=t1 to=t2
let freq_ghz = 8/(t2-t1)/1e9
let power_mw = -isup*supply*1e3
print freq_ghz
print power_mw
.endc

.end
