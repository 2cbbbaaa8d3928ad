grove-edge development loop: behavioural ring, divider, window and sampler, logic in d_cosim
* Run by `make behavioural`, which compiles behavioural_top.vvp into the run folder.

.param vdd=1.8
.option method=trap

* ring stage: a starved node slewing at a fixed current towards the inverse of its input
* The fine code divides the stage current, 0.1 % per LSB, so the mid code gives 1.0 GHz.
.param cnode=20f
.param istage=100.0u
.param kfine=0.001
.func invert(x) {vdd / (1 + exp((x - vdd / 2) / 0.03))}
.func slew(target, node) {istage * tanh((target - node) / 0.05) / (1 + kfine * (64 * v(f6) + 32 * v(f5) + 16 * v(f4) + 8 * v(f3) + 4 * v(f2) + 2 * v(f1) + v(f0)) / vdd)}

vdd vdd 0 {vdd}

* gate: P3 with SEL high, INJ with SEL low
bgate 0 p1 i = {slew(invert((v(sel) * v(p3) + (vdd - v(sel)) * v(inj)) / vdd), v(p1))}
bstage2 0 p2 i = {slew(invert(v(p1)), v(p2))}
bstage3 0 p3 i = {slew(invert(v(p2)), v(p3))}
c1 p1 0 {cnode}
c2 p2 0 {cnode}
c3 p3 0 {cnode}

* INJ: the reference through a stage like the ring's at its mid code
vref ref 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
binj 0 inj i = {94.83u * tanh((invert(vdd - v(ref)) - v(inj)) / 0.05)}
cinj inj 0 {cnode}

* logic and behavioural blocks
vrst rst 0 pwl(0 0 100n 0 100.1n {vdd})
ain [p1 p3 inj rst] [d_p1 d_p3 d_inj d_rst] thresholds
.model thresholds adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
alogic [d_p1 d_p3 d_inj d_rst] [d_sel d_early d_ref_lost d_inj_en d_lock d_clk50 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0] logic
.model logic d_cosim simulation="ivlng" sim_args=["behavioural_top.vvp"] delay=30p
aout [d_sel d_early d_ref_lost d_inj_en d_lock d_clk50 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [sel early ref_lost inj_en lock clk50 f6 f5 f4 f3 f2 f1 f0] levels
.model levels dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 3u 0 5p
wrdata loop.txt v(p1) v(p3) v(inj) v(sel) v(lock) v(early) v(inj_en) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0)
.endc
.end
