# Design failures

Each note gives what failed and in which run, why, and what was changed. The figures of the longer
runs are kept in the run records (Window runs, Corner crossings).

## Development deck

**Behavioural ring ran 41 % fast.** The first behavioural ring used first-order RC stages sized for
0.69 RC a stage, whose nodes never reached the rails, so each stage crossed mid-supply early. Fixed
by calibrating the stage current against a free-running run.

**Behavioural ring kept its phase across injections.** RC stages swing only part of the way, so the
ring's state carried over each window and the corrections alternated around a wrong mean (about
±150 ps). Each stage is now a current-limited slew to the inverse of its input.

**Behavioural sampler decided on the wrong side of small corrections.** adc_bridge samples only at
analog time points, so with a 20 ps step the P3 and INJ events were up to 20 ps off and the code
stuck one LSB off. The deck's step is now at most 5 ps.

## Transistor blocks in the loop

**Window drove the ring node.** The window's internal P1 clock was named p1, and ngspice folds case,
so it drove the port P1 and the whole deck's ring ran 19 % slow. The internal clocks are now ck and
ckb, and no block has an internal node that differs from a port only in case.

**Ring frequency followed the reference level.** In the first gate a wide INJ pfet sat in parallel
with the SELB pfet, so the free ring ran about 15 % faster while the reference was low. The select
pair now sits at the top of the pull-up, and the INJ pfet is minimum, because it only holds P1 high
while the window parks the ring.

**Window opened 440 ps after P1.** The first window latch sat five gate delays after a P1 inverter,
so P3 rose before SEL had changed and P1 dipped to 1.1 V in the waiting window. The latch is now two
NAND gates that drive SEL and SELB themselves, set by a skewed NAND on P1.

**RELOAD covered the first P1 edge.** The close replica took 546 ps, so RELOAD, which ends at the
close, still held the divider at the next P1 rise and the terminal count came one ring cycle late.
The replica's MOS load was sized again against the ring's own stage delay.

**Arming while injection was off.** A falling INJ edge could arm the waiting window before INJ_EN
rose, so a window opened at once when INJ_EN came, whatever the reference phase. The arming and its
two flops are now held clear until both the waiting mode and INJ_EN are set.

**Model bins.** Some multi-finger widths (nf = 10 to 12 with 0.5 um fingers) fell in a kit bin with
negative mobility unless ngspice runs with `ngbehavior=hsa`. The fine loads are built of parallel
unit devices (m), and every run folder gets a .spiceinit with hsa.

**Gate thresholds differed by input.** With a minimum INJ pfet the gate switched at 0.59 V for INJ
and 0.75 V for P3, so at the sampler's zero every injection still advanced the ring by about 40 ps.
Each input now has its own pull-up branch, enabled by the other input's select, with the select
devices next to P1.

**Divider missed its reload.** The first RELOAD started 430 ps after INJ crossed mid-supply, while
the divider takes the reload state on the P1 fall about 180 ps after INJ, so no normal window opened
after the hand-over. RELOAD now covers the whole waiting window, from its opening to the close.

**Waiting mode never cleared.** The hand-over latch was set by INJ and reset by the close replica
only 100 ps later, so it pulsed without clearing the waiting mode and every window stayed a waiting
window. The close replica now clears the waiting mode directly while SELB is still high.

**Guard looked at the wrong edge.** The first guard compared INJ with the rising edge of TC, about
half a ring cycle before the P1 edge that opens the window, so a reference edge between the two went
unflagged. The guard now samples TC and INJ at that P1 edge.

**Close replica and timeout too slow.** With a MOS load on each replica node the close came 4.3 d
after INJ in the whole deck, after P3 had already fallen from the injected edge. The load device was
removed.

**Logic never loaded.** ngspice folds the d_cosim file name to lower case, so a run folder with
capitals lost the logic with only a warning and the loop ran with the window shut. The deck now
names the logic file relative to the run folder, and every run fails on that warning.

**XSPICE halved the simulation speed.** Any XSPICE instance makes ngspice cut trtol from 7 to 1 for
the whole circuit, which rejected about one time point in five. The loop deck sets xtrtol back to 7,
because its step is held to 20 ps in any case.

**Advancing corrections slipped the divider.** A correction of only -12 ps left P1 peaking at
1.32 V, the divider's minimum clock inverter missed a count, and the loop fell out whenever a
correction crossed zero. The clock inverter is now 2.4 times wider and SEL moves first at every
change, and window runs at tt then took a window in every cycle from +115 to -165 ps of correction.

**Injected ring ran 2 % slow.** A close of two starved stages put SELB low 2.7 d after INJ, after P3
had fallen, so every cycle after an injection was 140 to 230 ps long. The close is now one starved
stage and a buffer (SELB low about 2 d after INJ), and window runs at tt then balanced near fine 64.

**Guard never flagged a reference held high.** The first guard's pulse of P1 reached the flag latch
for only 50 ps, so with the reference held high (window run at tt) REF_LOST stayed low. A flop
clocked by P1's rise now takes TC and INJ and flagged 0.3 ns after the first missing edge was due,
and TC falls 330 ps after P1 instead of 390, so that a late ring flags no false loss.

**Operating point overflowed at ss_hot.** At ss_hot the first plain Newton step drove the kit's
xhigh_po model out of range, and the loop bench counts ngspice's error line as a failed run. The
decks now start the operating point with gmin stepping (`noopiter`), and the same deck ran clean.

**Soft injection kept the ring's memory.** With a starved INJ pull-down the phase after an injection
followed the phase before (slope 0.45 to 0.9 in window runs at tt), and near zero the corrections
alternated in sign (+123 and -57 ps at fine 56), which walked the logic's code away. The INJ branch
now pulls P1 straight to VSS and the corrections settle within two cycles (Window runs, "Earlier
gates"), but P1 falls about 90 ps early at zero correction.

**Timeout cut off an early ring.** The timeout's four light stages fired 400 ps after the window
opened, so a ring 220 ps early after the loop bench's phase step set REF_LOST and the loop run at tt
stopped injecting. The timeout now has eight stages.

**Loop run too short for the hold.** With the unstarved injected edge the ring balances 16 LSB
slower than the free-running 1.0 GHz code, so from the preset the filter walks 24 LSB and LOCK rose
only at 1.75 us in a 2.0 us run at tt. The run now lasts 3.0 us.

**Loop run over its CPU time (open).** The loop bench at tt is held to 20 CPU minutes. Three
attempts on the whole deck at tt fell short: KLU in place of Sparse 1.3 (42 s instead of 50 s for a
free-running deck), a band search in seven runs instead of ten, and a loop cut to 2.0 us, which had
to go back to 3.0 us. Best so far was 1739 CPU s at tt in the clean-clone signoff run.

## Logic and model

**Model hung on a DIV edge.** The first model placed DIV edges by rounding the ring's phase over N,
and rounding error sometimes gave the same edge again at zero delay, so vvp spun without advancing
time. The model now counts DIV half cycles as an integer and takes the next edge from that count.

**Model dropped ring phase.** The waits to each CLK50 edge moved time without moving the ring's
phase, which lost 1 ps a reference cycle and let a phase step land half a cycle late. Every wait now
advances the ring, and a 100 ps step gives 79, 95 and 100 ps at the first three edges.

**Temperature ramp lost lock (open, listed miss).** The logic bench ramps the die from -40 to 125 °C
at the first ring's held-code slope of 2.6e-3 per kelvin, and the code calibrated at -40 °C reaches
its top rail near -21 °C, because the 12 % span covers only about 23 K of drift. The bias's
coefficient (or an eighth fine bit) must take out most of it, and the case stays in the bench as one
failure.

**Temperature ramp faster than the filter.** A first ramp of 165 K in 60 µs moved the ring by about
0.09 LSB a cycle, faster than the filter's 1/16 LSB, and LOCK fell. The ramp now takes 240 µs, far
faster than any die heats and the slowest that the bench's CPU time allows.

**Fault not judged by signoff while a case misses.** Signoff counts a planted fault as caught only
if the row passes without it, and logic_bench fails on the clean copy while the ramp misses. By
hand, a copy with tests/faults/deadzone_sign.patch printed failures = 2 against 1.

**cocotb runner and PYTHONPATH.** The cocotb runner builds the simulator's PYTHONPATH from sys.path,
so the simulator could not import grove_edge.model. simulate() now puts the project's root in
sys.path and passes an absolute results file, which the runner requires under pytest.

**Reset test needs an edge.** In the Icarus testbench a variable initialised low makes no edge, so
the asynchronous resets never fired and the outputs stayed unknown. The testbench starts RST_N high
and drives it low at 1 ns.

**Stale sign after the reference returns.** The filter judges REF_LOST through its synchroniser, so
for one or two CLK50 edges after the reference returns it counts the held EARLY, and the code moved
one LSB in the logic bench. The restart calibrates again, so we left it, because a raw REF_LOST
could corrupt the integral.

## Gear shifting

**Acquisition too slow at one gain.** With one integral step of 1/8 LSB the code needed 1.3 µs to
cross the 8 LSB by which TRACK starts fast, and the development deck never locked in 3 µs. The
filter now steps 8 times the register's gain while LOCK is low, and in the logic bench (model, tt)
LOCK from reset came at 12.97, 12.65 and 12.65 µs for N = 8, 9 and 10, against 14.58, 13.93 and
13.61 µs with one gain.

**Tracking bandwidth in lock over 1 MHz (closed, see Tracking bandwidth).** A 0.1 % reference step
gave 1.40 MHz. A sign loop slews at a fixed rate, and a step that LOCK survives is crossed within 16
updates (0.32 µs), so this measure gives about 1.1 MHz or more for any gain.

**Injection off reaches the rail sooner.** With no window ever opening, the held EARLY drives the
fast gear to the rail in about 70 updates and the rail restarts the sequencer, so inj_en was high
for 138 cycles instead of 1056. LOCK stayed low as before.

**Planted fault and the bandwidth case.** With tests/faults/deadzone_sign.patch applied,
frequency_step gave 2.19 MHz against 1.40 MHz, but that case misses on the clean bench too. The new
case acquisition_from_preset fails on the patched filter, which steps 3 LSB an update instead of 1.

## Tracking bandwidth

**Bandwidth of a sign loop.** The step measure gives the slew rate. Three attempts followed in model
runs, each taking the −3 dB rate of the fine code against a sinusoidal frequency modulation at four
balance points. One LSB peak with the run-length test on lost LOCK near 0.5 MHz, and half an LSB
peak measured the quantiser. One LSB peak with the run-length test off (LOSS_RUN = 0) gave 0.71 to
0.80 MHz and is the measure now used (0.72 MHz in the logic bench at tt).

**Planted fault with the new measure.** By hand, a copy with tests/faults/deadzone_sign.patch
printed failures = 3 against 1 on the clean copy. frequency_step found no −3 dB point up to 2 MHz,
and acquisition_from_preset saw the code step 3 LSB in one update.

## Model bench

**Window latch stopped the ring core.** With injection off the window latch can settle either way,
and in the first ring core runs at tt it left SEL low, so no P1 fall came in 24 ns. The decks start
with `.nodeset v(sel)=vdd v(selb)=0`, and the ring core pulses INJ before the release.

**Period drifts for 30 ns after the release.** The ring's switching lifts VSN by about 11 mV at tt,
so at band 22 the period grew from 985 to 1034 ps over 40 ns, and a period taken 3 to 12 ns after
the release read about 2.5 % fast. The bench fits P_inf - A exp(-t / tau) to the periods.

**First ISF read the drift as delay.** The first kick run took its period from the cycles before the
kicks, while the period still grew, so every kick seemed to delay the ring by about 60 ps. The bench
runs the transient with and without the kicks in one ngspice run and takes each shift from the
difference.

**Bias noise sets the jitter.** The noise of the beta-multiplier bias and the DAC, through VSN and
VSP, added 5.3 ps at ss_hot, 6.9 ps at tt and 10.7 ps at ff_cold against the ring's own 0.5 to
0.7 ps (device-noise estimates, schematic, model bench), and the jitter row was missed at tt and
ff_cold. The bias is now filtered (see Bias noise after the filter).

**Filtered NBIAS moved with the band code.** A first filter in NBIAS itself (about 13 MΩ) let
switching B5 lift NBIAS by 17 mV through the sinks' gate-drain capacitance, still 15.8 mV high 2 µs
later (bias and DAC at tt). The filter now sits between PBIAS and the output mirror's gate.

**Model bench fails before its noise runs.** With either filter the model bench (signoff sim, tt and
ss_hot) stopped at its settling fit of band 0, whose period grew close to a straight line over
20 ns. The deck with the beta multiplier failed the fit too, so the fault is not the bias's (see
Bias noise after the filter).

**Bias noise after the filter.** With the core filtered, XN1 is the only bias device that reaches
NBIAS unfiltered, and the bias's share of the VSP diode's noise at 100 kHz fell from 90 to 30 %
(tt). Run outside signoff from a wrapper that takes the mean of the last third where the band 0 fit
fails, the model bench gave a jitter estimate of 3.73 ps at tt against 5.70 ps with the beta
multiplier (device noise, schematic).

**White bias noise first added in power.** The first estimate added every device's white noise in
power over the cycle, but the bias noise is filtered long before 1 GHz, so it adds in amplitude. The
bench runs .noise up to the ring frequency at each bias point, and at ss_hot the jitter went from
6.12 to 5.71 ps.

**Injection strength and sampler offset stated, not measured.** The model first took an injection
strength of 1.0 and the plan's sampler offset of 5 ps, printed as if measured. The bench now
measures both in short decks of the top cell (grove_edge/injection.py), which place each reference
edge at a chosen offset from the ring's own fall and bracket EARLY's flip to 10 ps or less. On the
schematic at tt the strength was 1.153 and the flip -16.63 ps.

**Settling fit found no time constant.** The ring core's free runs still crept at the end of their
14 or 20 ns (about 1 % at band 0, tt), the fit returned tens of microseconds, and the bench stopped.
A run whose fit fails and whose period crept by less than 3 % now gives the mean of its last quarter
and says so.

**First injection deck aimed from the settled core run.** The top cell with injection ran 1 to 2.5 %
faster than the ISF reference run at the same codes, so at ff_cold the first deck's window timed out
and the bench stopped. The first deck is now placed from 1 ns and sweeps 60 and 20 ps either way.

**Injection decks left the window's capture at ss_hot.** At ss_hot the second deck stepped out to
about -110 ps, where INJ rose before the window opened, and the bench stopped. The bench now runs
the loop bench's locating run (the whole analog deck, codes held, 14 reference cycles), runs the
decks at the code where that deck needs no correction, and keeps offsets within 150 ps of the ring's
own edge.

**Band curve through three codes.** A monotone cubic through bands 0, 31 and 63 missed the uneven
low bands that N = 8 needs at ff_cold (band 3 at 0.7648 GHz against 0.7701 GHz). The bench takes the
DAC's current at every code and interpolates log frequency against log current through the bands it
runs.

**N = 8 fails in the band search at ff_cold (closed, see Band search judged the wrong band).** At
ff_cold the model went to CAL_FAIL at N = 8, because the sequencer checked the last trial's count
(band 5, 5.9 % above the aim, cleared) and not the band it kept (band 4). The coarse steps there
exceed the 5.5 % tolerance.

**Band search judged the wrong band.** The sequencer now judges the band it keeps. A first fix that
kept the nearer band let LOCK fall at 97 °C in the temperature ramp, so the search keeps the band
below the aim unless the fine step can't reach it, and only then the nearer one. Two logic bench
cases cover it.

**Noise operating point hung at ss_hot.** At ss_hot the .noise operating point at one of sixteen
bias points failed its stepping, and ngspice's transient op ran for over ten minutes. The noise deck
sets rshunt=1e9, gmin stepping finds that point in seconds, and the jitter at tt moved from 6.223 to
6.218 ps.

**CPU time (open).** The bench took 393 CPU s at tt before it measured the injection, against 300 s
in the plan, and 1005.8, 1042.5 and 1241.1 CPU s at tt, ss_hot and ff_cold with the locating run and
injection decks (load average 10 to 13). Two cuts moved the jitter estimate and were not taken, ISF
transients at a 10 ps step (5.82 ps against 6.22 ps) and .noise at 12 bias points.

## Sampler, injection branch and edge_gen

**Shadow at a quarter scale slowed the ring.** A quarter-scale shadow and its copies put about 9 fF
on each ring node, and the whole deck's free ring fell from 0.866 to 0.791 GHz (tt). The shadow is
now an eighth scale (0.819 GHz), at the cost of coarser fine loads in the shadow.

**Scaled loads did not scale.** Loads drawn as an eighth of a ring node's devices carry more
perimeter and overlap for their width, so in a window run at tt S2 rose 47 ps after P2 in free
cycles. The lumped loads were trimmed by hand until S2 rose within 5 ps of P2, and the window runs
take the injected fall net of the free-cycle skew.

**Arming cleared on the next rise of P1 never cleared.** The first arming latch was cleared by P1
high while the compared edge C was high, so the clear pulse reached only 0.16 V. The arming is now
cleared by a flop on C's falling edge, and the operating point converges by source stepping in about
25 s.

**A weaker injected pull-down did not move the injected fall enough.** Near balance the injected P1
fall landed 31 to 38 ps after the shadow's own (tt window runs), because the sharp edge turns stage
2 on sooner. A 4 µm pull-down instead of 8 µm brought it only to about 30 ps, and the compared skew
alternated by ±12 ps (Window runs, "Earlier gates"), so the pull-down stays at 8 µm.

**Ring period followed INJ through the gate's top node.** With edge_gen on its own starve pair the
whole deck still ran 1.9 % slower with the reference held high (tt), because INJ low joined the idle
select's source to the starve node top. A select device now sits between top and the INJ device, and
the change fell to -0.080 % (Window runs, "Reference level").

**Block runs land about 14 LSB off balance.** At tt blocks.find_codes gave fine 57, but the first
window run at fine 53 corrected by -75 ps a cycle and the window runs balanced near fine 43.4, so
later codes were set by hand. The cause, core runs timed 3 ns after the release, is not confirmed
(Window runs, "Block runs and the balance code").

**Shadow trim lost with the new injection pull-up.** After the select device next to top was added,
D rose 18.5 ps after C in free cycles and the sampler balanced about 38 ps on the fast side at
ss_hot (Window runs, "Shadow as first trimmed"). S2's lumped load was trimmed again, and D and C
then rose within 1 ps of each other at tt.

**Retrimmed shadow off at the new band plan.** At the new band plan D rose about 8 ps after C in
free cycles at tt but 5 ps before it at ff_cold, where EARLY was already 0 at fine 46 while the spur
was least at 48 (shadow R in Window runs, "Present band plan, every corner"). The shadow's fine
units now follow fine_loads.

**First two lightenings of S2.** A first lightening of S2's devices moved the compared skew by 8 to
9.5 ps, too little at ff_cold, and a second by 21 to 23 ps, too far at tt. The present trim keeps
the first step's devices and cuts S2's wire from 1.25 to 0.8 fF (Window runs, "Present band plan,
every corner").

**Sampler blind to the late close at ss_hot (open).** At ss_hot the spur is least at fine 61 but
EARLY flips between 57 and 58, three LSB off the rule (window runs, schematic). After the injected
fall P1 rises again only once the window has closed, 42 to 48 ps late against its shadow at ss_hot,
and that comes after the edge that the sampler compares. Of the two ways out, a close before P3's
fall or an injected pull-down that lets go once P2 has risen, the three attempts below tried the
second. None is built.

**Ring pull-up left on and the injected pull-down released by P2 (attempt).** XPSA's gate went to
VSS and the injected pull-down got a third device driven by P2 inverted (RELEASE). P1's late rise at
ss_hot fell from 42 to 48 ps to 15 ps, but an early injection now pulled against the ring pull-up
until P3 rose, so at ss_hot a window opened after INJ and REF_LOST rose. The loop bench's shortest
pulse fell to 42.1 % at tt and 39.2 % at ff_cold, so the gate stays as it was (Window runs, "Gate
with the released injection pull-down (attempt)").

**Ring pull-up enabled by P2 alone sped up the free ring (attempt).** With XPSA's gate on RELEASE
the free ring ran about 1 % faster and no longer matched its shadow. At tt, fine 38, the correction
went from +1.25 to +97.88 ps (Window runs, "Ring pull-up on RELEASE (attempts)").

**Second pull-up select on RELEASE slowed the free ring (attempt).** XPSA on SELB at 4 µm with a
second 4 µm select on RELEASE made the free ring slow instead (-53.84 ps of correction at tt, fine
38, and REF_LOST at ss_hot), most likely because RELEASE had not yet fallen at P1's own rise. A
faster release was not tried.

**Injected P1 fall still late at balance (open).** At the present flips the injected P1 fall lands
27 and 20 ps late at tt and 47 and 43 ps at ff_cold, against 20 ps (Window runs, "Present band plan,
every corner"). The injected edge is steeper than the ring's own, so stage 2 answers it sooner, and
neither the 4 µm pull-down nor the released one brought ff_cold within the target.

## Band plan

**Ring core runs found no oscillation.** With INJ held low the window latch can power up with SEL
low and hold P1 high, so the core runs found no oscillation at tt. The bands bench holds REF_IN high
at the operating point, so that the close replica sets SEL before the reference falls.

**Starve nodes settled slowly.** Released from a stopped ring, the ring ran 2.8 % fast and took
about 20 ns to settle within 0.1 % (tt), and a running ring's operating point did not converge. The
bench holds the ring nodes at mid-supply for the operating point (.ic) and pulses EN, and the ring
settles in about 6 ns.

**Band range 2:1 with I0 of 24 units.** With I0 = 24 Ilsb the bands bench at tt spanned only 0.821
to 1.644 GHz, because the ring's frequency goes as the 0.6 power of the DAC's current at band 0 and
the 0.36 power at band 63, and with 12 units the top band reached only 1.333 GHz at ss_hot. I0 is
now 8 units with a shorter bias resistor (1.5 µm instead of 2.5 µm), and the fine span still
overlaps the bottom step of about 8 %.

**Fine span 11.6 %.** With 0.505 µm varactors the fine span at the 1.0 GHz band was 11.6 % at tt,
and with 0.555 µm the LSB at ff_cold came to 0.1003 % of f. The unit is now 0.55 µm. With 7 bits and
an LSB of at most 0.1 % of f the span can only lie between 12.0 and about 12.7 %.

**Held code drifts far beyond the fine span (open).** In the bands bench (signoff sim, schematic)
the 1.0 GHz code drifted 45 % at tt over -40 to 125 °C and 1.71 to 1.89 V, against 3.5 % of room.
The beta multiplier's current rises with temperature with every kit resistor, and the first attempt,
a high_po resistor in place of the xhigh_po one, moved that current's -40 to 125 °C ratio only from
1.52 to 1.40. The notes below follow a gate voltage over a resistor, fed from VDD for a negative
supply coefficient.

**Ring and DAC at a fixed bias current.** The ring core at band 9 from an ideal 5.96 µA (a
characterization deck, not a product deck) showed a supply sensitivity that falls with temperature
(12.0 to 6.6 % for the step at tt), so a bias with one supply coefficient leaves at least 2.8 % of
drift at tt.

**Gate-voltage reference out of headroom.** The first gate-voltage reference stacked a pfet_01v8
mirror diode on the follower, which then sat in triode, so the current rose 40 % from 1.71 to 1.89 V
(DAC at tt). The mirror is now pfet_01v8_lvt with an nfet_01v8_lvt follower.

**Supply feed of xhigh_po.** A feed of xhigh_po let the current fall 24 to 30 % from -40 to 125 °C,
and a feed strong enough for the supply put bias and DAC on false operating points near zero
current. The best predicted drift at tt was 12.5 %.

**Supply feed of high_po (built).** The feed is now 254 µm of high_po, with XNB (3.7/2 µm) setting
the gate voltage's slope (an n-diffusion section in the feed did no better than 7.3 %). The bands
bench then held temperature but left 6.22, 11.26 and 6.14 % of drift at tt, ss_hot and ff_cold, most
of it the supply step, against 2.97 to 5.35 % of room. A regulated supply for ring and DAC or
longer, cascoded DAC mirrors, neither built, are the candidates.

**Bias start-up slower than the BIAS state.** The filter's bypass switch opened 480 to 1070 ns after
EN in start-up transients of bias and DAC (Corner crossings, "Bias start-up from EN"), so the
sequencer's BIAS state of 20 CLK50 cycles (400 ns) was too short. It went to 55 cycles (1.1 µs).

**Drift points overflowed the xhigh_po model.** The drift run at 125 °C and 1.89 V stopped at tt
twice, on an error line from the kit's xhigh_po model under gmin stepping and under plain Newton,
while source stepping converged. The bench now tries the next start in turn and prints which it
used.

**Period follows the reference level (open).** With REF_IN held high and held low the ring's period
at the 1.0 GHz code differed by 1.28 % at tt and 2.87 % at ff_cold, against 0.1 %. The likely path
is the gate's idle INJ branch, joined to the shared starved top node while INJ is low.

**Bench over its CPU time (open).** The bands bench took 236, 402 and 287 CPU s at tt, ss_hot and
ff_cold on a shared machine, against 3 minutes a corner, in 11 or 12 ring core runs. KLU cut tt from
419.2 to 369.5 s with the same figures, and its minutes in the signoff configuration are now 35.

## Output buffer and duty bench

**CLK_OUT high 40 % of a cycle.** The starved ring's P1 is a near triangle, high for only 39 to 45 %
of a cycle at VDD/2, and the old buffer passed that on (40.1 % at tt). P1 is high for half its
period at its own mid-swing (about 0.74 V), so a first stage that trips at 0.77 V gave 50.2 to
50.3 %. The trip point must follow P1's swing if the ring is resized.

**First stage mismatch.** P1 moves 100 mV in 5 % of a cycle, so the trip point has to match to about
20 mV. Minimum devices spread the duty by 2.6 % rms in 8 mismatch samples of the buffer alone, and
the present first stage (four and eight times those areas) by 0.8 % rms in 10 samples.

**Ring parked in the core runs.** The window latch can settle open at the operating point, and the
first ring core deck held INJ low, so the window never closed and the ring stayed parked with P1
high. The core deck now closes it with one INJ pulse before the release.

**Ring period still moving.** In the first tt duty run the free period grew from 977 to 1019 ps
between 2 and 18 ns after the release, so the search's codes came out about 1 % fast. The duty moved
only from 49.7 to 50.0 %, and the bench prints its own run's frequency.

**Slow and cold.** With a 1.6 µm pfet in the first stage the duty was 45.67 % at ss, 1.71 V and
-40 °C, where P1 crosses 50 % at 0.63 V and is no longer a triangle. A 1.4 µm pfet lifts every case
by about 1 % and gave 46.88 % there (Corner crossings, "Duty bench at two crossings").

## Window, hand-over and loss of reference

**Window latch open with injection off.** The window latch has no state of its own at the operating
point, and with INJ held low it settled open, so every core run read 0 Hz. SEL's NAND now takes
INJ_EN and the REF_LOST latch, so the window stays closed while injection is off or REF_LOST is set.

**Timeout stretched the lost cycle by 1.1 ns.** The timeout of eight stages set REF_LOST 1.13 ns
after the window opened, which moved the first 50-cycle block by 2.2 % in a refloss run at tt. Four
stages missed a reference 200 ps late, so the timeout has six, which also close the window directly,
and a missing edge costs 1.6 % of a block.

**REF_LOST set again after LOSS_CLR.** In the refloss run at tt the guard flop took TC with INJ high
just before LOSS_CLR and held it for a ring cycle, so REF_LOST was set again at once and the loop
never locked again. The guard's output counts only outside the waiting mode, which LOSS_CLR sets at
once.

**Waiting mode never cleared.** A 190 ps clear pulse from the close replica stopped flipping the
latch after one more gate on wb, so the ring was parked for 4.5 ns in every reference cycle (run at
tt). The clear now lasts until w has fallen and reset the arming flops, so it cannot end early.

**Ring core codes about 2.5 % fast (open).** The search's core runs timed the ring 3 ns after the
release, while VSP still moved, so the codes ran at about 0.975 GHz once settled (tt). Each
injection then advanced the ring by 150 to 200 ps and cut the injected cycle, which set the short
pulses of the handover and refloss runs at tt.

**Ring period follows the reference level (open).** At held codes the top cell's free ring runs
about 1.4 % slower while the reference is high than while it is low. The plan's edge_gen starve
mirrors were to remove this, and it is still there with the present gate, edge_gen and sampler.

**Window opens too late at ss_hot (closed, see Waiting window opened on the ring's own fall).** In
the handover run at ss_hot the window opened 267 ps (1.6 d) after P1's rise, and with the ring about
2 % slow INJ rose at 228 ps, before the opening, in all 13 hand-overs. A faster opening (below) made
it worse.

**Faster opening shortened the hand-over pulse (attempt, not built).** Giving m its own lvt nfet in
the window's set stage brought SEL's fall at ss_hot from 277 to 202 ps after P1's rise, but the
shortest pulse in the signoff run at ss_hot dropped from 44.842 to 42.775 %. The pulse is cut by the
injected P1 fall, which INJ then timed ahead of the ring's own and which is twice as steep, so
out_buffer answers it sooner (Corner crossings, "Hand-over at ss_cold"). The row needs an injected
fall closer in slope to the ring's own or a buffer less sensitive to it.

**Waiting window opened on the ring's own fall.** Through the go path the waiting window opened 393
to 397 ps after P1's rise at ss_hot, and P1 fell back by up to 321 mV before it was parked. A second
branch of the set stage for the waiting window (sync2 with w, INJ_EN and injb) opens it at 225 to
227 ps, and handover_pulse at ss_hot went from 44.842 to 45.024 % (signoff sim, schematic).

## Bench CPU time

**Code search made eleven runs.** blocks.find_codes walked one band at a time, about 600 CPU s of
each bench that uses it. It now interpolates log frequency against log DAC current within a bracket
and takes the fine code from one settled run that steps to 0 and 127.

**Duty from the search runs.** Each run of the duty bench's band search is now a duty run at mid
fine code, and the first within 2 % of 1.0 GHz is measured. A step of 20 ps instead of 10 moved the
duty at tt from 50.23 to 50.17 %.

**Operating point of the ring core fails its stepping.** In every duty run at ss_hot and ff_cold
gmin and source stepping failed at the window's nodes tob and wrc, and ngspice's transient fallback
doubled the run's CPU time. KLU made those runs three times slower, so they stay on Sparse.

**Duty bench over its CPU time (open).** At tt the bench went from 678.6 to 32.0 CPU s in one duty
run, against 30 s. A run whose first band misses 1.0 GHz by over 2 % needs more runs, so the 23 duty
runs of CI take about 35 CPU minutes against the plan's 11.5.

**Hand-over bench over its CPU time (open).** At tt the bench went from 929.8 to 447.8 CPU s,
against 300 s, with min_pulse_pct = 49.093 % in both. The code search takes about 200 s and the deck
of 13 hand-overs about 250 s. Its minutes in the signoff configuration are now 45.

**Loss-of-reference bench over its CPU time (open).** At tt the bench went from 1070.6 to 468.3 CPU
s, against 300 s, with the same figures. The deck's two free spans of 100 cycles after the stop are
the least that shows the settled state. Its minutes are now 45.

**Ring core runs by the transient operating point.** The ring-core decks reached their
operating point only by ngspice's transient fallback at ss_hot and ff_cold (79 CPU s for a short
run, against 15 to 26 s by gmin stepping), and every code search started at band 12 (five short
runs at ss_hot). The decks now shunt every node but the bias's and the DAC's, a run that falls back
fails, and each search starts at the corner's own band from the DAC's operating point. At ss_hot
(runs outside CI, extracted ring, paired with the starting code) handover went from 573 to 363 CPU
s and refloss from 943 to 555 s with every figure unchanged, and the bands bench from 422 to 373 s.

**Node shunt moved the bias.** `.option rshunt=1e9` puts about 1 nA through the PBIAS filter of
the bias, which raised every DAC current by 1.3 % (ss_hot and tt) and made a shunted ring run 0.4 to
0.9 % fast. With the shunts kept off the bias and the DAC, the bands bench at ss_hot moved fmin from
0.4000 to 0.3948 GHz, fmax from 1.1307 to 1.1280 GHz and the overlap from 35.09 to 34.90 %. The
whole-deck decks still use the option (open, listed in signoff/pending). In the drawn ring's own
bench the option moved fmax at ss_hot from 1.1261 to 1.1291 GHz, and shunts on the window's nodes
wrc and tob alone did not let stepping converge, so that deck still falls back (open).

**Duty band stepped in one deck.** One deck a sample that stepped the band through the seed and
its neighbours needed 20 to 25 ns of settling after each step and took 142 CPU s at tt against 75 s
for separate short runs, and at ss_hot it stopped ngspice with "Timestep too small" at a band step
unless the step was cut to 10 ps (runs outside CI). Once the operating points converged by stepping,
the transient dominated, so the duty bench keeps separate 18 ns runs, now seeded along a straight
line through the DAC table. Under mismatch each of the table's 64 DAC copies draws its own mismatch
and the raw table seeded samples 5 to 10 bands off. Nominal and two samples at tt took 212 CPU s
against 312 s (`signoff sim`), with the duty within 0.06 % of a period of the old figures.

**Duty frequency and duty over different cycles.** The duty run took its frequency over ten
cycles and its duty over every whole cycle after the settling time, and read 0 with fewer than
three rises. Frequency, duty and power now come from the same ten cycles, a run that swings but
gives too few edges fails, and the bench fails when no run comes within 2 % of 1.0 GHz (R41).

**Model bench ran noise before the model.** The planted sampler fault reran the whole model bench,
ISF and .noise included, at three corners, and did not finish within a fault's 60 minutes on a
slower machine. The model now runs right after the injection decks, and where it never locks the
bench prints lock_us = inf with what it measured and stops. With the fault applied to a copy, the
bench at tt stopped after 300 CPU s, against 710 to 800 s for the whole bench (outside CI).

**Bands bench under the DAC fault.** The planted DAC fault reran the whole bands bench at three
corners. A gap between measured neighbours decides band_overlap, so the bench now prints the band
figures and leaves out the fine steps, the held code and its drift.

**Loop bench's whole-deck runs.** The held run now replays the model's locked codes for ten cycles
in lock and eight after its 100 ps step, 24 reference cycles instead of 34, and the locating run
averages 4 settled corrections, 10 cycles instead of 14. At tt the bench took 848 CPU s against 879,
and at ff_cold 888 against 1182 (outside CI). CPU per waveform row varied 16 to 24 ms between runs
on the shared machine, and the ring core stage still takes about 250 s.

**CI over 150 CPU minutes (open).** The clean-clone .ci/run of 63a1fe9 took 189 CPU minutes and
41 minutes of wall time on eight cores, against 389 and 97 before the cuts above. The command
benches printed 181 minutes of it: loop 2246 s over three corners, model 1871 s, refloss 1777 s,
handover 1340 s, bands 1060 s, duty 1234 s with its 20 samples, and the sampler and DAC faults 955
and 433 s. Each remaining part was measured and kept because a shorter run moved its figure (the
ISF kicks, the 60 ns settled fine run, the low-band runs), so the next cuts are structural.

## Loop bench in two runs

**Whole loop over 30 CPU minutes a corner.** The whole transistor loop at tt took 3012 CPU s on a
loaded machine, so the bench runs the specification's two runs instead, a behavioural settling run
fitted to the corner and the whole analog deck on transistors started in lock (1141 to 1163 CPU s at
tt).

**Held run sat in its operating point at ss_hot.** In the clean-clone CI run the held run at ss_hot
failed its stepping at the window's node gdb and spent 39 minutes in the transient operating point.
The loop bench's decks now carry the 1 GOhm node shunt and count cycles from the hand-over, because
the shunt can leave the window latch open.

**Loss-of-reference frequency at ff_cold.** In the same CI run refloss_frequency read 2.15 % at
ff_cold, because the bench held the core runs' 1.0 GHz code. It now holds the code where the
locating run needs no correction, and gave 1.43 % there.

**Last reference edge not drawn.** A PWL edge is drawn only with a point after it, and the whole
loop's reference ended at its stop, so the last window waited for an INJ that never came and the tt
run read as not locked (-3953 ppm). Cut at the last drawn edge it gave locked 1, -34.9 dBc, 1.84 mW
and +9.7 ps of residual. The reference is now drawn two periods past the stop.

**Ring core codes miss the whole deck's balance.** At the core runs' code the held whole deck
corrected by +59, +22 and +112 ps a cycle at tt, ss_hot and ff_cold. The bench first runs 14 cycles
there, moves the code by the mean correction, and holds it where the correction is about the flip.

**Behavioural ring off its fit.** The development deck's ring ran about 0.9 % fast of its fit at tt,
so the settling run locked 10 codes away from the model. The settling run now times a 240 ns free
run first, scales the stage current from it, and fails if the ring is still 0.2 % off.

**Frequency step during acquisition.** The whole loop steps the frequency while the code still
acquires, and in the settling run the averaged code then never left its final band, so the
comparison had no answer. The settling run steps after lock and runs to 3.8 us.

**Compensated bias taken out again (closed, see Compensated bias with one operating point).** In the
clean-clone CI run the ring core with the compensated bias ("Supply feed of high_po (built)")
started at ff_cold, band 18, at 1.578 GHz with NBIAS at 0.895 V, and the band search stopped on a
band faster than the one above it. The beta multiplier came back until the bias had a start-up that
ruled that state out.

**Second operating point was the filter's memory.** That state was no second DC solution. Where
stepping fails on the next stages' latches, ngspice's 10 µs transient fallback moved XPC's gate,
behind 13 MΩ, by only a sixth of its error. The filter is now about 220 kΩ (0.50 to 0.62 µs), and
the VSP diode's noise rose only at low offsets (7 to 24 % at 100 kHz).

**Start-up held the bias near zero current.** From some starts bias and DAC came to rest with XN1 at
2 to 260 nA, held by the loop of D, the kick and PBIAS, and a first mend stuck at 0.6 to 0.77 mA
instead. The kick is now NOR(enb, G) and lifts D through an nfet follower (XSK).

**Compensated bias with one operating point.** `make bias-check` runs the bias with one DAC copy at
eight codes from eleven starts at the corners, the crossings and the other supply ends, and every
start came to the same state within 0.12 % (Corner crossings, "Bias check"). From EN the DAC's
current takes 0.99 to 1.73 µs to come within 1 %, so BIAS_CYCLES is now 100. The bands bench then
held 6.42, 11.37 and 5.98 % of drift at tt, ss_hot and ff_cold.

**Eighth fine bit gave 17 %, not 24 % (tried, not kept).** A fine unit loads its node even when off,
so with bit 7's 128 units the top band at tt fell from 1.689 to 1.403 GHz and the span rose only to
16.6 to 17.2 % (bands bench, schematic). That room fitted the compensated bias's drift at no corner,
and at tt the flip moved 4 LSB from the least spur (Window runs, "Eighth fine bit (attempt)"). The
seven-bit code stays.

**Short injected cycle in lock (open).** The shortest CLK_OUT pulse in lock is the injected cycle's,
40.6 % at ff_cold in the clean-clone held runs against 45 %. Of three changes, a first stage of
out_buffer at P1's own mid-swing ("CLK_OUT high 40 % of a cycle") mended only the free cycles, the
INJ pull-down at half width ("A weaker injected pull-down did not move the injected fall enough")
brought back the carried phase, and the shadow trims ("First two lightenings of S2", "Injected P1
fall still late at balance") left the injected fall 20 to 47 ps from the ring's own. It needs an
injected edge that drives stage 2 no sooner than the ring's own.

**Sampler wrong far on the slow side (open).** In the injection decks at tt the sampler read
EARLY = 1 for a ring 99.7 ps slow and 0 at 80.2 ps slow. The flip is now judged within 90 ps of zero
error, and a loop that starts more than about 90 ps slow, a case not run, could be pushed the wrong
way.

**Mixed decisions at the flip.** At ff_cold the injection decks read 0, 1, 0 and 1 at errors of
-17.0, 1.1, 2.5 and 3.2 ps, and the flip search stopped. Near the flip the latch's decision is
noise, so a mixed span of up to 5 ps now gives the flip at its middle.

**Operating point hung at ss_hot and ff_cold.** In the clean-clone CI run the handover, refloss and
bands benches hit their time-outs at ss_hot or ff_cold, because stepping failed at the window's node
tob. A 1 GOhm shunt from every node to ground (`rshunt=1e9`, about 2 nA a node) gives such nodes a
path.

**Held run at one code (R39).** The held run sat at one fine code, so its spur and shortest
pulse left out the limit cycle, and a flip bracketed to 40 ps was used without notice. It now
replays the model's locked codes at the corner, and the flip must be resolved within 10 ps
(flip_bracket_ps 7.85 ps at tt, 7.01 ps at ff_cold, 4.90 ps at ss_hot). The spur moved to -41.74
dBc at tt and -37.05 dBc at ff_cold, where the codes sat about 1 LSB slow, and to -26.52 dBc at
ss_hot (loop bench outside CI, extracted ring).

**Lock pulse across the phase step (R50).** lock_pulse was judged across the bench's own 100 ps
step. It is now judged over the cycles in lock before the step, and the step's cycles are printed
apart as step_min_pulse_pct. At ff_cold an intermediate build read 44.09 %, with the held codes about
1 LSB slow, and the final code reads 45.37 % before the step and 43.57 % in the step's cycles (loop
bench outside CI, extracted ring), so the row is met there by a small margin.

**Settling fit taken as settled (R41).** The calibration and settling runs covered the same span
with the stage current scaled to its mean, so a behavioural ring that crept 3 % passed the fit
check. A creep over 0.05 % between the halves of the span, or a first free run over 2 % off its
fit, now fails the bench.

**Failed measurements read as a stopped ring (R41).** A short ring-core run with a failed .meas,
such as a slow band 0 at ss_hot that needs over 20 ns, read as 0 GHz and the band search took it
for a stopped ring. A ring now reads 0 only when P1 stays at a rail after the release; too few falls
gets one longer run and then fails.

**Jitter through a full reset (R38).** The model passed the ring's noise through a full reset,
ran .noise at one point a decade and counted the fine code's dither as device noise. The noise now
passes the injection at its measured strength, .noise runs at ten points a decade, and the random
part (an estimate from device noise) and the dither from the noiseless model are printed apart. At
tt (model bench outside CI, strength 1.205) the random part went from 2.59 to 1.83 ps, the dither
from 1.91 to 1.06 ps and jitter_ps from 3.22 to 2.12 ps.

## Layout

**Ring wire twice the estimate.** The extraction of the drawn ring has 18.2, 23.7 and 23.5 fF on P1,
P2 and P3, against the schematic's 10 fF a node. The extracted ring's top band at ss_hot is still
1.20 GHz in the ring bench, against 1.05 GHz, and the blocks around the ring paid for the wire.

**Injection pin against the pull-up bus.** In the first placement the metal1 from XNI's gate to the
INJ line ended 0.03 um from the drain bus of XPI and XPT (Magic, met1.2). The p rows moved up by
0.3 um and the channel lines by 0.15 um, which keeps the pin rows symmetric about the select lines.

**Ring bench ran twice and lost its figure.** The first ring bench had a .tran line as well as a
control block that ran the analysis, so ngspice in batch mode ran the transient twice, and in the
second pass fmax_ghz had no value. The transient and its measures now run in the control block only.

**Starve mirrors in wider fingers than their diodes.** The schematic's 32-finger starve devices
behaved like wide fingers, not like 32 copies of the DAC's diode. The drawn 4 um and 2 um fingers
carry 32.5, 37.0 and 27.6 diode currents at tt, ss_hot and ff_cold, close to the schematic's, where
true 0.5 um fingers would carry 33.7, 33.4 and 34.2, and the bands were sized on the former.

**Band overlap lost at ff_cold.** With the extra node capacitance the overlap of the two lowest
bands at ff_cold fell from 21.7 to 0.9 % (bands bench, extracted ring). The fine loads' varactor
unit went from 0.55 to 0.68 um, and the overlap is now 16.5 % or more.

**Sampler shadow light against the drawn ring.** On the extracted ring EARLY flipped at about -55 ps
of correction at tt, and the loop bench held the ring 49.5 ps slow at ff_cold. The shadow's wire
went to 1.9 fF on S1 and 2.8 fF on S2, an eighth of what the extraction and routes add to P1 and P2,
and the flip moved to +2.2 ps.

**Select lines the length of the cell.** SEL, SELB and INJ first ran the whole width of the channel
and carried 13.1, 11.6 and 10.2 fF of wire, against the 5 fF that the window's SEL drivers were
sized for. They now end at the gate slice, with 7.5, 6.0 and 5.6 fF.

**Injection sweep before the window at ss_hot.** With the window opening 283 ps after P1's rise, the
loop bench's first injection deck at ss_hot found 3 injections where 5 were set, because the ring
ran slower than the sweep was aimed for. A first deck that loses windows now runs again 60 ps later.

**Locating run lost its windows at ff_cold.** At ff_cold the whole deck ran about 1.6 % faster than
the core runs, so each window waited about 0.7 ns for INJ and the timeout set REF_LOST after two
corrections. A locating run with too few corrections now runs again at the code that they point to.

**Model bench's band curve on the drawn ring.** On the drawn ring the band curve's cubic turned over
above band 31 at tt, and the bench stopped on a curve that was not monotonic, so beyond the measured
bands it now runs straight. The lowest band's 20 ns run then held only 7 periods, where a creeping
run needs 8, and the low-band runs last 32 ns.

**DAC fault stopped the bands bench.** On the drawn ring 1.0 GHz at ss_hot fell into the gap between
bands 31 and 32 that the planted DAC fault opens, so the bands bench stopped and signoff saw an
error instead of a failing band_overlap (clean-clone .ci/run). The bench now gives the band ends and
the overlap in that case.
