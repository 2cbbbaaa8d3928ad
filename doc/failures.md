# Design failures

Each note gives what failed and in which run, why, and what was changed. The figures of the longer
runs are kept in the run records (Window runs, Corner crossings).

## Development deck

**Behavioural ring ran 41 % fast.** The first behavioural ring's RC stages never reached the rails,
so each stage crossed mid-supply early and the ring's state carried over each window (corrections
alternated by about ±150 ps). Each stage is now a calibrated current-limited slew.

**Behavioural sampler decided on the wrong side of small corrections.** adc_bridge samples only at
analog time points, so with a 20 ps step the code stuck one LSB off; the step is now 5 ps at most.

## Transistor blocks in the loop

**Window drove the ring node.** The window's internal clock p1 drove the port P1, because ngspice
folds case, and the whole deck's ring ran 19 % slow. The internal clocks are now ck and ckb.

**Ring frequency followed the reference level.** In the first gate a wide INJ pfet sat in parallel
with the SELB pfet, so the free ring ran about 15 % faster while the reference was low. The select
pair now sits at the top of the pull-up and the INJ pfet is minimum.

**Window opened 440 ps after P1.** The first window latch sat five gate delays after a P1 inverter,
so P1 dipped to 1.1 V in the waiting window. The latch is now two NAND gates that drive SEL and
SELB, set by a skewed NAND on P1.

**RELOAD covered the first P1 edge.** The close replica took 546 ps, so RELOAD held the divider past
the next P1 rise, and a MOS load on each node put the close 4.3 d after INJ. The load is gone, and
RELOAD covers the whole waiting window.

**Arming while injection was off.** A falling INJ edge could arm the waiting window before INJ_EN
rose, so a window opened as INJ_EN came, whatever the reference phase. The arming is now held clear
until both the waiting mode and INJ_EN are set.

**Model bins.** Some multi-finger widths (nf = 10 to 12) fell in a kit bin with negative mobility
unless ngspice runs with `ngbehavior=hsa`. The fine loads are built of unit devices (m), and every
run folder gets a .spiceinit with hsa.

**Gate thresholds differed by input.** With a minimum INJ pfet the gate switched at 0.59 V for INJ
and 0.75 V for P3, so at the sampler's zero every injection still advanced the ring by about 40 ps.
Each input now has its own pull-up branch.

**Waiting mode never cleared.** The close replica reset the hand-over latch only 100 ps after INJ set
it, and a 190 ps clear then failed to flip it, parking the ring 4.5 ns a cycle (run at tt). The
clear now lasts until w has fallen and reset the arming flops.

**Guard looked at the wrong edge.** The first guard compared INJ with TC's rise, half a ring cycle
early, and its pulse then reached the flag latch for only 50 ps, so a reference held high left
REF_LOST low (window run at tt). A flop clocked by P1's rise now takes TC and INJ.

**Logic never loaded.** ngspice folds the d_cosim file name to lower case, so a run folder with
capitals lost the logic with only a warning. The deck names the logic file relative to the run
folder, and every run fails on that warning.

**XSPICE halved the simulation speed.** Any XSPICE instance makes ngspice cut trtol from 7 to 1,
which rejected about one time point in five. The loop deck sets xtrtol back to 7, because its step
is held to 20 ps anyway.

**Advancing corrections slipped the divider.** A correction of only -12 ps left P1 peaking at
1.32 V, and the divider's minimum clock inverter missed a count. The inverter is now 2.4 times wider
and SEL moves first, and window runs at tt then kept a window in every cycle from +115 to -165 ps.

**Injected ring ran 2 % slow.** A close of two starved stages put SELB low 2.7 d after INJ, after P3
had fallen, so every cycle after an injection was 140 to 230 ps long. The close is now one starved
stage and a buffer, and window runs at tt then balanced near fine 64.

**Operating point overflowed at ss_hot.** The first plain Newton step drove the kit's xhigh_po model
out of range and failed a loop run. Decks now start with gmin stepping (`noopiter`).

**Soft injection kept the ring's memory.** With a starved INJ pull-down the phase after an injection
followed the one before (slope 0.45 to 0.9, window runs at tt), which walked the code away. The INJ
branch now pulls P1 straight to VSS, but P1 falls about 90 ps early.

**Loop run too short for the hold.** The unstarved injected edge balances the ring 16 LSB slow of
its free code, so LOCK rose at 1.75 us of a 2.0 us run (tt). Runs now last 3.0 us.

**Loop run over its CPU time.** KLU, seven-run band search and a 2.0 us loop left it at 1739 CPU s
at tt; the two runs that stand in for it now take 484 to 702 s a corner.

## Logic and model

**Model hung on a DIV edge.** Rounding the ring's phase over N sometimes gave the same DIV edge again
at zero delay, so vvp spun. The model now counts DIV half cycles as an integer.

**Model dropped ring phase.** The waits to each CLK50 edge moved time without moving the ring's
phase, which lost 1 ps a reference cycle. Every wait now advances the ring, and a 100 ps step gives
79, 95 and 100 ps at the first three edges.

**Temperature ramp lost lock (open, listed miss).** With the first ring's drift the code reached its
rail near -21 °C and a 60 µs ramp outran the filter, so the ramp takes 240 µs. With the drawn ring's
slope at 1.89 V (bands bench at tt, CI run of b4ed51f) the code reaches its rail near 85 °C (logic
bench, a2ded64), a miss listed in signoff/pending.

**Logic bench on plan figures (R44).** On the drawn ring's figures gap_during_calibration ends one
band low (17 against 18), since the aim lies 0.1 % from band 18 and a band count resolves 0.9 %.
The TRACK cases' band 40 ran 28 % fast, so they now start at the model's balance.

**cocotb runner and PYTHONPATH.** The runner builds PYTHONPATH from sys.path, so simulate() puts the
project's root there and passes an absolute results file, or grove_edge.model was not found.

**Reset test needs an edge.** In the Icarus testbench a variable initialised low makes no edge, so
the resets never fired. RST_N now starts high and falls at 1 ns.

**Stale sign after the reference returns.** The filter counts the held EARLY for one or two CLK50
edges after the reference returns (one LSB in the logic bench), left as the restart calibrates again.

**Registered EARLY slowed relock.** With EARLY registered (R35) the fast gear's runs grew from 3 to
5 signs, and the model relocked 1.21 and 1.23 µs after a 0.5 % step (logic bench outside CI). A lock
block now restarts during 16 equal signs and is judged from its 16th (0.96 and 0.94 µs).

**Silent DIV edges did not tell short gaps (tried).** A count of silent DIV edges (R37) caught a
two-cycle gap at 94 MHz four times in five and tripped on a ring 7 % fast (Python simulation), and a
heartbeat on both CLK50 edges aliased at low bands. A count is retaken when a CLK50 cycle held two
DIV edges over the fewest.

**Flow: falling-edge sign late.** The falling-edge sign reached the fine code through the filter's
arithmetic in half a period, -1.5 ns at the slow corner (-7.8 ns with the kit's adders, so ABC maps
them). The filter forms both outcomes and the sign only selects: +0.073 ns (flow bench, 6381711).

**Flow: REF_LOST to LOCK and congestion.** LOCK's gate with the raw REF_LOST gave -14.8 ns against
CLK50, so it has its own 3 ns bound. Routing failed at 40 % utilisation (GRT-0116), so 30 %.

## Gear shifting

**Acquisition too slow at one gain.** With one integral step of 1/8 LSB the development deck never
locked in 3 µs. The filter now steps 8 times the gain while LOCK is low, and LOCK from reset came at
12.97 µs against 14.58 µs (logic bench, N = 8, tt).

**Injection off reaches the rail sooner.** With no window, the held EARLY drives the fast gear to
the rail and restarts the sequencer (inj_en high 138 cycles, not 1056), and LOCK stays low.

## Tracking bandwidth

**Bandwidth of a sign loop.** A 0.1 % reference step in lock gave 1.40 MHz, but a sign loop slews at
a fixed rate, so that measures the slew rate. Of three sinusoidal FM attempts in model runs one LSB
peak lost LOCK near 0.5 MHz, half an LSB measured the quantiser, and one LSB with LOSS_RUN = 0 is
used (0.72 MHz, logic bench at tt).

**Planted fault with the new measure.** With tests/faults/deadzone_sign.patch frequency_step gave
2.19 MHz against 1.40 MHz and acquisition_from_preset a 3 LSB step (failures = 3 against 1).

## Model bench

**Period drifts for 30 ns after the release.** The ring's switching lifts VSN by about 11 mV at tt,
so a period taken 3 to 12 ns after the release read about 2.5 % fast. The bench fits
P_inf - A exp(-t / tau) to the periods.

**Settling fit found no time constant.** In signoff sim at tt and ss_hot band 0 still crept about
1 % at the end of 20 ns, with the beta multiplier too, and the fit stopped the bench. A run that
crept less than 3 % now gives the mean of its last quarter and says so.

**First ISF read the drift as delay.** The first kick run took its period from before the kicks, so
every kick seemed to delay the ring by about 60 ps. The bench takes each shift from runs with and
without kicks in one ngspice run.

**Bias noise sets the jitter.** Bias and DAC noise added 6.9 ps at tt against the ring's 0.5 to 0.7
ps, and a filter in NBIAS moved with the band. Behind PBIAS the model bench gave 3.73 against 5.70
ps at tt with the beta multiplier (device-noise estimates, schematic).

**White bias noise first added in power.** The bias noise is filtered long before 1 GHz, so it adds
in amplitude. The bench runs .noise up to the ring frequency at each bias point, and at ss_hot the
jitter went from 6.12 to 5.71 ps.

**Injection strength and sampler offset stated, not measured.** The model first printed a strength
of 1.0 and a 5 ps offset as if measured. Short top-cell decks now bracket EARLY's flip to 10 ps, and
on the schematic at tt gave a strength of 1.153.

**Injection decks left the window's capture at ss_hot.** At ff_cold the first deck's window timed
out, and at ss_hot the second stepped to about -110 ps, before the window opened. The decks now run
at the locating run's balance code within 150 ps of the ring's edge.

**Band curve through three codes.** A cubic through bands 0, 31 and 63 missed the uneven low bands
that N = 8 needs at ff_cold. The bench interpolates log frequency against the DAC's log current.

**Band search judged the wrong band.** At ff_cold the model went to CAL_FAIL at N = 8, because the
sequencer judged its last trial (band 5) and not the band it kept. It now judges the kept band, and
it keeps the band below the aim, because the nearer band lost LOCK at 97 °C in the ramp.

**Noise operating point hung at ss_hot.** One .noise operating point at ss_hot fell back to
ngspice's transient op for over ten minutes. The noise deck sets rshunt=1e9, and the jitter at tt
moved from 6.223 to 6.218 ps.

**CPU time (open).** The bench took 1005.8 to 1241.1 CPU s a corner, now 341 to 402 (ISF 115 to 133,
whole-deck runs 120 to 140, block runs 70 to 92, outside CI). ISF at 10 ps and fewer .noise points
moved the jitter, and one ngspice process for the core runs saved only 2 %.

## Sampler, injection branch and edge_gen

**Scaled loads did not scale.** A quarter-scale shadow slowed the free ring from 0.866 to 0.791 GHz
(tt), so the shadow is an eighth scale. Loads drawn that small carry more perimeter for their width,
and S2 rose 47 ps after P2 until they were trimmed to within 5 ps.

**Arming cleared on the next rise of P1 never cleared.** The clear pulse reached only 0.16 V,
because the first latch was cleared by P1 high while C was high. A flop on C's fall now clears it.

**Ring period followed INJ through the gate's top node.** With edge_gen on its own starve pair the
whole deck still ran 1.9 % slower with the reference held high (tt), because INJ low joined the idle
select to the starve node top. A select device between them brought it to -0.080 % (Window runs,
"Reference level").

**Shadow trim lost with the new injection pull-up.** That select device made D rise 18.5 ps after C,
and a retrim then missed at the new band plan, 8 ps late at tt and 5 ps early at ff_cold. Two
lightenings of S2 moved 8 to 9.5 and 21 to 23 ps, so the trim keeps the first and cuts S2's wire to
0.8 fF (Window runs, "Present band plan, every corner").

**Sampler blind to the late close at ss_hot (open).** At ss_hot the spur is least at fine 61 but
EARLY flips at 57 to 58 (window runs, schematic), because P1 rises again only once the window has
closed, 42 to 48 ps late against its shadow and after the edge that the sampler compares. The three
attempts below, none built, released the injected pull-down once P2 had risen, rather than closing
the window before P3's fall.

**Ring pull-up left on and the injected pull-down released by P2 (attempt).** XPSA's gate went to
VSS and a third pull-down device took P2 inverted (RELEASE). P1's late rise at ss_hot fell to 15 ps,
but an early injection fought the ring pull-up, REF_LOST rose at ss_hot and the shortest pulse fell
to 39.2 % at ff_cold (Window runs, "Gate with the released injection pull-down (attempt)").

**Ring pull-up enabled by P2 alone sped up the free ring (attempt).** With XPSA's gate on RELEASE
the free ring ran about 1 % fast of its shadow, and the correction went from +1.25 to +97.88 ps (tt,
fine 38).

**Second pull-up select on RELEASE slowed the free ring (attempt).** XPSA on SELB with a second
select on RELEASE made the free ring slow (-53.84 ps at tt, REF_LOST at ss_hot), most likely because
RELEASE fell too late. A faster release was not tried.

**Injected P1 fall still late at balance (open).** The injected P1 fall lands 27 ps late at tt and
47 ps at ff_cold against 20 ps. A 4 µm pull-down instead of 8 µm reached 30 ps, alternating ±12 ps.

## Band plan

**Band range 2:1 with I0 of 24 units.** With I0 = 24 Ilsb the bands bench at tt spanned only 0.821
to 1.644 GHz, because frequency goes as the 0.6 to 0.36 power of current. I0 is now 8 units with a
shorter bias resistor.

**Fine span 11.6 %.** With 0.505 µm varactors the fine span was 11.6 % at tt, and with 0.555 µm the
LSB at ff_cold came to 0.1003 %. The unit is now 0.55 µm, because the span must lie between 12.0 and
about 12.7 %.

**Held code drifts far beyond the fine span (open).** The 1.0 GHz code drifted 45 % at tt over
temperature and supply (bands bench, schematic) against 3.5 % of room. The first attempt, a high_po
resistor in the beta multiplier, moved its current's -40 to 125 °C ratio only from 1.52 to 1.40.

**Ring and DAC at a fixed bias current.** From an ideal 5.96 µA the ring core's supply sensitivity
fell with temperature (12.0 to 6.6 % at tt), so one supply coefficient leaves at least 2.8 % of
drift.

**Gate-voltage reference out of headroom.** The second attempt, a compensated bias, first stacked a
pfet_01v8 mirror diode on its follower, which sat in triode, so the current rose 40 % over the
supply range (DAC at tt). The mirror is now pfet_01v8_lvt with an nfet_01v8_lvt follower.

**Supply feed of high_po (built).** A feed of xhigh_po let the current fall 24 to 30 % over
temperature. The feed is now 254 µm of high_po, which left 6.22 to 11.26 % of drift against 2.97 to
5.35 % of room (bands bench).

**Bias start-up slower than the BIAS state.** The filter's bypass switch opened up to 1070 ns after
EN (Corner crossings, "Bias start-up from EN"), so the BIAS state of 20 CLK50 cycles was too short.
It went to 55 cycles.

**Drift points overflowed the xhigh_po model.** The drift run at 125 °C and 1.89 V stopped at tt on
an xhigh_po error line, while source stepping converged. The bench now tries each start in turn.

**Period follows the reference level (open).** With REF_IN held high and low the period at the
1.0 GHz code differed by 1.28 % at tt and 2.87 % at ff_cold, against 0.1 %, and at held codes the
top cell's free ring ran about 1.4 % slower with the reference high. The likely path is the gate's
idle INJ branch, joined to the starved top node while INJ is low.

**Bench over its CPU time (open).** The bands bench took 236 to 402 CPU s a corner against 3 minutes.
KLU, a search from the corner's own code and one ngspice process for its band-end and fine runs with
only P1 saved (waves byte-identical) brought tt to 173 to 176 against 198 to 203 s (outside CI). A
17.7 ps step instead of 13.3 ps moved a drift point by -0.037 %, so the steps stay.

## Output buffer and duty bench

**CLK_OUT high 40 % of a cycle.** The starved ring's P1 is a near triangle, high for about 40 % of a
cycle at VDD/2, and the old buffer passed that on. A first stage that trips at P1's own mid-swing
gave 50.2 to 50.3 %, and must follow P1's swing if the ring is resized.

**First stage mismatch.** The trip point has to match to about 20 mV. Minimum devices spread the
duty by 2.6 % rms in 8 samples of the buffer alone, and the present first stage by 0.8 % rms in 10.

**Ring period still moving.** In the first tt duty run the free period grew from 977 to 1019 ps
after the release, so the codes came out about 1 % fast. The duty moved only from 49.7 to 50.0 %,
and the bench prints its run's frequency.

**Slow and cold.** With a 1.6 µm pfet in the first stage the duty was 45.67 % at ss, 1.71 V and
-40 °C, where P1 is no longer a triangle, and 46.88 % with 1.4 µm (Corner crossings).

## Window, hand-over and loss of reference

**Window latch open with injection off.** With INJ held low the window latch could settle open and
park the ring, so the first ring core runs of the model, bands and duty benches found no
oscillation. SEL's NAND now takes INJ_EN and the REF_LOST latch.

**Timeout stretched the lost cycle by 1.1 ns.** Four light stages set REF_LOST on a ring 220 ps
early after the phase step (loop run at tt), and eight moved the first block of a refloss run at tt
by 2.2 %. The timeout has six stages, which also close the window.

**REF_LOST set again after LOSS_CLR.** In the refloss run at tt the guard flop held TC from just
before LOSS_CLR, so REF_LOST was set again and the loop never relocked. The guard counts only
outside the waiting mode.

**Ring core codes about 2.5 % fast (open).** The core runs timed the ring 3 ns after the release,
while VSP still moved, so the codes settled at about 0.975 GHz (tt), and each injection cut the
cycle by 150 to 200 ps in the handover and refloss runs. Window runs balanced 14 LSB off (Window
runs, "Block runs and the balance code").

**Faster opening shortened the hand-over pulse (attempt, not built).** An lvt nfet for m brought
SEL's fall at ss_hot from 277 to 202 ps, but the shortest pulse dropped from 44.842 to 42.775 %,
because INJ then timed the steeper injected fall (Corner crossings, "Hand-over at ss_cold").

**Waiting window opened on the ring's own fall.** At ss_hot the go path opened the waiting window
393 ps after P1's rise, after INJ in all 13 hand-overs. A second set branch opens it at 225 ps, and
handover_pulse went from 44.842 to 45.024 % (signoff sim, schematic).

**Hand-over late on an on-frequency ring.** A parked ring (P1 1.83 V, P3 at VDD, VSP +13 mV) restarted
38 to 51 ps later than an injected one (P1 near 1.5 V, P3 rising), so the first ordinary window cut
CLK_OUT to 43.76 % at tt and 42.64 % at ff_cold (handover bench, 5018ddf). Two pfets in edge_gen
now speed INJ's rise while RELOAD is high: 48.58, 48.17 and 47.50 % (CI run of 99ed1cf).

**Injection decks swept from the hand-over's landing.** With that branch their first sweep moved,
the flip at ff_cold read -2.01 instead of +3.44 ps, and lock_pulse fell to 44.72 % (CI run of
aaf4a8c, branch not kept then). Two unmeasured injections now settle the ring: the flip reads -1.80
and -1.65 ps with and without the branch, and lock_pulse 44.72 % on both (loop bench outside CI).

## Bench CPU time

**Code search made eleven runs.** blocks.find_codes walked one band at a time, about 600 CPU s a
bench. It now interpolates log frequency on log DAC current and takes the fine code from one settled
run.

**Duty bench over its CPU time.** Duty runs double as the band search (tt 678.6 to 32.0 CPU s), and
a 20 ps step moved the duty at tt from 50.23 to 50.17 %.

**Hand-over and loss-of-reference benches over their CPU time (open).** At tt the hand-over bench
went from 929.8 to 447.8 CPU s and refloss from 1070.6 to 468.3 s, same figures, against 300. At
ff_cold refloss's code search and locating runs take about 210 of 390 s. Its stop cases from a later
snapshot saved 10 % but moved freq_dev_pct to 1.3429 from 1.3427 % at tt, so not kept (outside CI).

**Ring core runs by the transient operating point.** At ss_hot and ff_cold every ring-core deck fell
back to the transient op. The decks shunt every node but the bias's and the DAC's and a fallback
fails, so handover at ss_hot went from 573 to 363 CPU s, figures unchanged (outside CI).

**Node shunt moved the bias.** `.option rshunt=1e9` put about 1 nA through the PBIAS filter, which
raised every DAC current by 1.3 % and sped a shunted ring by 0.4 to 0.9 %. Unshunting bias and DAC
moved the bands bench's fmin at ss_hot from 0.4000 to 0.3948 GHz. The whole-deck decks and the drawn
ring's own bench still use the option (open).

**Duty runs in one ngspice process.** Each case keeps one ngspice process in pipe mode and aims with
a short probe run at the band predicted nearest 1.0 GHz. tt took 16.6 against 38.7 CPU s and four
samples 14 to 19 against 19 to 53 s (outside CI). A band stepped in one deck took 142 s (not kept).

**Duty figures over different cycles.** Frequency, rise_ps and fall_ps were read over other cycles
than duty_pct, frequency as 0 below three rises. All now use the same ten cycles; too few fail (R41).

**Model bench ran noise before the model.** The planted sampler fault ran the whole model bench and
overran its 60 minutes. The model now runs before the noise runs, and a model that never locks stops
the bench (300 against 710 to 800 CPU s at tt, outside CI).

**Bands bench under the DAC fault.** Under the planted DAC fault the whole bands bench stopped at
ss_hot with an error (clean-clone .ci/run). It now stops at the first measured gap.

**Loop bench's whole-deck runs.** The held run replayed 24 cycles instead of 34 and the locating
run 10 instead of 14 (ff_cold: 888 against 1182 CPU s, outside CI).

**Held run started in lock.** The held run starts from a snapshot of the locating run and drops two
cycles (213.5 against 246.6 ns). Run from the hand-over it had judged cycles while the starve nodes
recovered (+2.9, -0.6, +7.6 ps against settled +1.4, -1.2, +7.4 ps); residual_ps went 5.42 to 5.20.

**Behavioural runs at 10 ps (tried, not kept).** With a 10 ps step in the calibration and settling
runs, lock_us and fstep_agreement_pct held within 1e-5 of 5 ps at tt, but at ff_cold the ring ran
0.6 % slow of its fit and fstep_agreement_pct read 41.1 % against 2.63 % (clean-clone CI run of
0918cf0, stopped there). Both runs keep 5 ps.

**Settled fine run from a running ring.** The code search's fine run starts the ring running, with
P1 to P3 at mid-supply by .ic (the plain running op fell back at ss_hot), and times fine 64 from
48 ns instead of 62 ns, about 7 CPU s a run. Codes and the handover figures at tt were unchanged. A
running start still moves the ring by up to 0.5 % and takes 35 to 47 ns to settle within 0.01 %.

**Shorter runs tried and not kept.** Shorter running-start runs in the bands bench (296 to 238 CPU s
at tt) and the model bench's block and ISF runs (656 to 455 s) moved figures. One paused deck for
the injection decks halved their CPU but moved the flip at ff_cold from +6.69 to -3.08 ps (next note).

**Readings before the starve nodes settle.** Every start of the ring and every park in a waiting
window moves the starve nodes, which settle over 30 to 60 ns (paired runs on the extracted ring
outside CI). The bands bench's fine_dnl_lsb (0.74 against -0.10 settled at tt) and
reference_shift_pct (0.104 against 0.033 % at ff_cold) now come from one settled run, and refloss
cases start in settled lock (min_pulse_pct 46.33 % at tt against 48.54 % after a hand-over). Still
open: hand-overs 1 to 12 (settled, ss_hot moved from 48.268 to 48.219 %) and the model bench's 14 ns
fine runs (fine_code 81 and 72 against 70 and 54 settled, a flip bracket of 19.1 ps at ss_hot when
settled).

**Sampler repeats its last decision near the flip (open).** The paused deck's points at ff_cold
followed EARLY = 1 decisions. Late in a settled deck +11.98 ps read 1 after a 1 and +11.77 ps read 0
after a 0, a band of up to 11 ps (2 to 8 ps at tt). The decks read the flip from the EARLY = 0 side,
and the model takes the sampler as one flip (injection decks, extracted ring).

**CI over 150 CPU minutes (open).** Clean-clone .ci/run: 63a1fe9 189 CPU minutes, 0fc7519 157 (34
in three identical flow runs, now one), 20b7a20 147, 2e9bebe 180 with the on-frequency hand-overs,
39c2961 171, then 99ed1cf 327 and 465f9f8 304 on a machine that ran the bands bench 1.5 to 1.9x slower.

## Loop bench in two runs

**Whole loop over 30 CPU minutes a corner.** The whole transistor loop at tt took 3012 CPU s, so the
bench runs a behavioural settling run and the whole deck on transistors started in lock.

**Last reference edge not drawn.** The reference's PWL ended at the stop, so the tt run read as not
locked. The reference now runs two periods past the stop.

**Ring core codes miss the whole deck's balance.** At the core runs' code the held deck corrected by
+112 ps a cycle at ff_cold, and in the clean-clone CI run refloss_frequency read 2.15 % there. The
bench now moves the code by a locating run's mean correction, which gave 1.43 %.

**Behavioural ring off its fit.** The development deck's ring ran about 0.9 % fast of its fit at tt.
A 240 ns free run now scales the stage current first, and the frequency step comes after lock.

**Compensated bias with two states.** In the clean-clone CI run the compensated bias started the
ring core at 1.578 GHz at ff_cold. Its false state was the filter's memory behind 13 MΩ (now about
220 kΩ), and some starts rested at 2 to 260 nA (the kick is now NOR(enb, G) through a follower,
XSK). Eleven starts now reach one state within 0.12 % (Corner crossings, "Bias check").

**Eighth fine bit gave 17 %, not 24 % (tried, not kept).** This was the third attempt at the
held-code drift. Bit 7's 128 units load their node even when off, so the span rose only to about
17 % (bands bench, schematic), which fitted the drift at no corner (Window runs, "Eighth fine bit
(attempt)").

**Short injected cycle in lock.** An injected cycle's high time is about 4 % of a period shorter than
a free one's. A mid-swing first stage, a weaker pull-down and shadow trims did not move that edge,
and lock_pulse read 44.72 % at ff_cold (CI run of 99ed1cf). The first stage's pfet went from 1.4 to
1.1 µm, for a free duty near 51 % and 46.10 % (1.2 µm gave 45.38 %; loop bench outside CI).

**Sampler wrong far on the slow side (open).** The sampler read EARLY = 1 for a ring 99.7 ps slow
(injection decks, tt), so the flip is judged within 90 ps of zero, and a loop that starts slower
could be pushed the wrong way.

**Mixed decisions at the flip.** At ff_cold the injection decks read 0, 1, 0 and 1 between -17.0 and
3.2 ps of error and the flip search stopped. Near the flip the latch decides on noise, so a mixed
span of up to 5 ps gives the flip at its middle.

**Operating point hung at ss_hot.** In a clean-clone CI run the held run spent 39 minutes in the
transient op and three benches timed out. A 1 GOhm shunt on every node gives stepping a path.

**Held run at one code (R39).** The held run sat at one fine code and left out the limit cycle. It
now replays the model's locked codes and needs the flip within 10 ps, and the spur moved to
-41.74 dBc at tt (loop bench outside CI, extracted ring).

**Lock pulse across the phase step (R50).** lock_pulse is now judged before the bench's 100 ps step,
and step_min_pulse_pct is printed apart. At ff_cold it reads 45.37 % before the step and 43.57 % in
it (loop bench outside CI, extracted ring).

**Settling fit taken as settled (R41).** The settling run's span was the calibration's own, so a
ring that crept 3 % passed. A creep over 0.05 % between its halves, or a first run 2 % off its fit,
now fails.

**Failed measurements read as a stopped ring (R41).** A failed .meas read as 0 GHz in the band
search. A ring now reads 0 only when P1 stays at a rail.

**Jitter through a full reset (R38).** The model passed the ring's noise through a full reset and
counted the dither as noise. With the measured strength and the two parts apart, jitter_ps at tt went
from 3.22 to 2.12 ps (model bench outside CI).

## Layout

**Ring wire twice the estimate.** The drawn ring has 18.2 to 23.7 fF on P1 to P3, against 10 fF a
node in the schematic; its top band at ss_hot is still 1.20 GHz, and the blocks around it paid.

**Injection pin against the pull-up bus.** XNI's gate metal1 ended 0.03 um from XPI and XPT's drain
bus (Magic, met1.2). The p rows moved up by 0.3 um and the channel lines by 0.15 um.

**Ring bench ran twice.** A .tran line beside the control block ran the transient twice, and the
second pass lost fmax_ghz. The transient now runs in the control block only.

**Starve mirrors in wider fingers than their diodes.** The drawn 32-finger starve devices carry
27.6 to 37.0 diode currents, like wide fingers, close to the schematic on which the bands were sized.

**Band overlap lost at ff_cold.** The extra node capacitance cut the two lowest bands' overlap at
ff_cold from 21.7 to 0.9 % (bands bench, extracted ring). The varactor unit went from 0.55 to 0.68 um.

**Sampler shadow light against the drawn ring.** On the extracted ring EARLY flipped at about -55 ps
at tt. S1 and S2 now carry 1.9 and 2.8 fF, an eighth of P1 and P2's gain; the flip is at +2.2 ps.

**Select lines the length of the cell.** SEL, SELB and INJ ran the whole channel with up to 13.1 fF
of wire, against the 5 fF the SEL drivers were sized for. They now end at the gate slice.

**Injection sweep before the window at ss_hot.** With the ring off its aim, the injection deck found 3
of 5 injections at ss_hot and the ff_cold locating run timed out; each reruns 60 ps later or re-aimed.

**Model bench's band curve on the drawn ring.** Its cubic turned over above band 31 at tt and the bench
stopped, so beyond the measured bands it runs straight; low-band runs last 32 ns, 8 creeping periods.

## Top cell

**Kit buffers holding their own inputs.** Each logic-interface buffer drove a net named as its input
port in lower case, which ngspice folds onto the port, so a buf_1 of the logic held BIAS_EN at 0.13,
0.17 and 0.10 of VDDD at tt, ss_hot and ff_cold (ports bench, 5abbc28); every deck drove the ports
from sources that overpower the latch. The nets behind the buffers now end in _buf.

**Ring's EN bounced behind its buffer.** Once renamed, the ring's EN came from a buf_1, and each stage
kicked it through its 16 um EN device. The whole deck ran 0.5 % slower at ff_cold (free runs) and
lock_pulse fell to 44.75 % there (CI of b145657). With MOS decoupling on EN the loop bench at ff_cold
gave 44.74 % for 2 pF, 45.22 % for 5 pF and 45.25 % for 10 pF, so EN has 5 pF behind a buf_16.
