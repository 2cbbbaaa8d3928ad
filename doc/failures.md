# Design failures

Each entry names what failed, why, and what was changed.

## Development deck

**Behavioural ring ran 41 % fast.** The first behavioural ring used first-order RC stages sized
for 0.69 RC a stage. The nodes never reached the rails, so each stage crossed mid-supply early.
Fixed by calibrating the stage current against a free-running run.

**Behavioural ring kept its phase across injections.** With RC stages the nodes swing only part
of the way, so the ring state carried over each window and the corrections alternated in sign
around a wrong mean (about ±150 ps). Starved stages slew at a fixed current to the rail, as a
transistor stage does. Fixed by modelling each stage as a current-limited slew to the inverse of
its input.

**Behavioural sampler decided on the wrong side of small corrections.** adc_bridge samples its
input only at analog time points, so with a 20 ps step the P3 and INJ events were up to 20 ps
apart from their true crossings and the code stuck one LSB off. Fixed by limiting the deck's step
to 5 ps. The transistor sampler decides on the analog waveforms and does not need this.

## Transistor blocks in the loop

**Window drove the ring node.** The window's buffered P1 clock was named p1 inside the
subcircuit. ngspice folds case, so it was the port P1 itself, and the window's clock inverter
drove the ring node against the ring. The free-running ring ran 19 % slow in the whole deck and
the band search settled on the wrong band. Renamed the internal clocks ck and ckb, and checked
every block for internal nodes that differ from a port only in case.

**Ring frequency followed the reference level.** In the first gate the pfet of INJ was as wide
as the data pfet and sat in parallel with the SELB pfet in the pull-up. While INJ was low the
pull-up was stronger, so the free-running ring ran about 15 % faster while the reference was low
than while it was high. The select pair now sits at the top of the pull-up, the SELB pfet is
wide, and the INJ pfet is minimum, because it only holds P1 high while the window parks the ring.

**Window opened 440 ps after P1.** The first window latch was built from NOR gates that drove
separate select drivers, five gate delays after a P1 inverter. P3 rose before SEL had changed
and P1 dipped to 1.1 V in the waiting window. The latch is now two NAND gates that drive SEL
and SELB themselves (make before break comes from the latch), set by a skewed NAND on P1 whose
lvt pull-down trips low on the rising ramp.

**RELOAD covered the first P1 edge.** The close replica was loaded for a slower ring and took
546 ps, and RELOAD, which ends at the close, still held the divider when P1 next rose, so the
terminal count came one ring cycle late. The replica's MOS load was sized again from a sweep
against the ring's own stage delay.

**Arming while injection was off.** The waiting window could be armed by a falling INJ edge
before INJ_EN rose, so a window opened at once when INJ_EN came, whatever the reference phase.
The arming and its two flops are now held clear until both the waiting mode and INJ_EN are set.

**Model bins.** Some multi-finger widths (for example nf = 10 to 12 with 0.5 um fingers) fell in
a kit bin with negative mobility unless ngspice runs with `ngbehavior=hsa`. The fine loads are
built of parallel unit devices (m) and every run folder gets a .spiceinit with hsa.

**Gate thresholds differed by input.** With a minimum INJ pfet the gate switched for INJ at
0.59 V and for P3 at 0.75 V (DC, window shut), so at the sampler's zero every injection still
advanced the ring by about 40 ps. Each input now has its own pull-up branch, enabled by the
other input's select, with the select devices next to P1. With the data devices next to P1 the
idle branch still hung its inner node on P1 whenever its input was high, and the free-running
ring moved 7 % with the reference level. It moves 1.3 % now, through the shared starve nodes.

**Divider missed its reload.** The first RELOAD started from the INJ edge, 430 ps after INJ
crossed mid-supply, while the divider takes the reload state on the P1 fall that comes about
180 ps after INJ. The terminal count then fell at an arbitrary ring cycle and no normal window
opened after the hand-over. RELOAD now covers the whole waiting window, from its opening to the
close.

**Waiting mode never cleared.** The hand-over latch was set by INJ and reset by the close
replica, which by then fired only 100 ps later, so the latch pulsed without clearing the
waiting mode and every window stayed a waiting window. The waiting mode is now cleared directly
by the close replica while SELB is still high.

**Guard looked at the wrong edge.** The first guard compared INJ with the rising edge of TC,
about half a ring cycle before the P1 edge that opens the window, so a reference edge that came
between the two went unflagged. The guard now samples TC and INJ at that P1 edge.

**Close replica and timeout too slow.** With a MOS load on each replica node the close came
4.3 d after INJ in the whole deck, after P3 had already fallen from the injected edge. The load
device was removed.

**Logic never loaded.** ngspice folds the d_cosim file name to lower case, so a run folder with
capitals lost the logic with only a warning, and the loop ran with the window shut. The deck
now names the logic file relative to the run folder, and every run fails on that warning.

**XSPICE halved the simulation speed.** Any XSPICE instance makes ngspice cut trtol from 7 to 1
for the whole circuit, which rejected about one time point in five and shortened the rest. The
loop deck sets xtrtol back to 7, because its step is held to 20 ps in any case.

**Advancing corrections slipped the divider.** An injection that advances the ring cuts the
P1 pulse of the window cycle short. With a correction of only -12 ps P1 peaked at 1.32 V, and
the divider's single minimum clock inverter then pulled its clock net down to 0.7 V only, so
the TSPC stages missed that count and the terminal count fell one cycle late. The next window
was then refused, and the loop fell out each time a correction crossed zero. The select order
made it worse: SELB rose before SEL fell at the opening, so for 30 to 60 ps neither pull-up
branch of the gate conducted, while P1 was still rising, and P1 stalled and dipped by 0.1 V.
The divider's clock inverter is now 2.4 times wider (and one inverter, see the guard below),
and SEL moves first at every change with SELB following through an inverter: at the opening, with both
inputs low, both pull-up branches conduct for a moment, and at the close, with both inputs
high, both pull-down branches do. Window runs at tt with the codes held (whole deck, outside
CI) then opened a window in every reference cycle from +115 ps to -165 ps of correction.

**Injected ring ran 2 % slow.** The close replica of two starved stages and the latch put
SELB low 2.7 d after INJ, after P3 had already fallen, so P1 stayed low until the close and
every cycle after an injection was 140 to 230 ps long. The balance code was about 19 LSB
faster than the free-running 1.0 GHz code, so the preset of 8 LSB fast was in fact slow and
the first corrections advanced the ring. This, and not the parked ring restarting from rail
levels as first thought, made the first window after the hand-over late. The close is now one
starved stage and a buffer, with SEL high 1.6 d and SELB low about 2 d after INJ, and the
window runs at tt then showed +50 ps of correction at the preset code 56 and about zero near
64 (before the injected pull-down was made unstarved, below).

**Guard never flagged a reference held high.** The first guard ANDed TC and INJ with a pulse of
P1 and its copy three gate delays later. With the reference held high (window run at tt, codes
held) the pulse reached the flag latch for only 50 ps and REF_LOST stayed low. A flop clocked by
the rising edge of P1 now takes TC and INJ, and the flag rose 0.3 ns after the first missing
edge was due. In the same runs a late ring shortened the cycle after its injection so much that
TC, 390 ps behind the P1 fall, was still high at the next P1 edge and the flop flagged a loss
that was not there. The divider's clock is now one inverter sized to pull its net low from a
1.3 V P1, with wider pull-ups in the TC gate, and TC falls 330 ps after P1 instead of 390.

**Operating point overflowed at ss_hot.** At ss_hot, band 29, the first plain Newton step of the
operating point drove the kit's xhigh_po resistor model (the waiting timeout's resistor) out of
range, and ngspice printed an error line before gmin stepping converged. The loop bench counts
any error line as a failed run, so the band search stopped. The bench's decks now start the
operating point with gmin stepping (`noopiter`), and the same deck then ran clean.

**Soft injection kept the ring's memory.** With the INJ pull-down of the gate starved like the
ring's own, P1 fell after INJ at the starve current from whatever level it had reached, and P2
turned round from wherever its own fall had got to. In window runs at tt (codes held, outside
CI) the ring's phase after an injection followed its phase before it with a slope of 0.45 to
0.9, and near zero correction the corrections alternated in sign from cycle to cycle, for
example +123 and -57 ps at fine code 56. The logic takes every second sign at CLK50, so it saw
only one of the pair and walked the code away. Two loop runs at tt (outside CI) captured from
the preset to about zero correction and then fell into such an alternation. The INJ branch of
the gate now pulls P1 down straight to VSS: P1 falls 35 to 65 ps after INJ from any level, P3
falls before the close, the restart follows the close, which is timed from INJ, and in window
runs the corrections settle within two cycles at every code tried, from +362 ps (fine 24) to
-77 ps (fine 64). A pull-down a quarter as wide was slower than the starved one and alternated at
every code. The cost is that at zero correction P1 falls about 90 ps before the ring's own edge
would have pulled it down, so P1 is high for about 300 ps in the injected cycle against 430 ps
in the others; the duty and spur benches will show what that does to CLK_OUT.

**Timeout cut off an early ring.** With light starved stages (0.45 d each) the timeout's four
stages fired 400 ps after the window opened. A ring 220 ps early, after the loop bench's 60 ps
phase step, opened its window 520 ps before INJ, the timeout set REF_LOST and the loop run at tt
stopped injecting. The timeout now has eight stages, and window runs at tt take windows with
corrections up to +362 ps.

**Loop run too short for the hold.** With the unstarved injected edge the ring balances 16 LSB
slower than the free-running 1.0 GHz code (fine 74 against 58 at tt), because each injection
now moves P1's fall about 90 ps early. From the bench's preset, 8 LSB fast of the free-running
code, the filter walks 24 LSB at 1/2 LSB an update and reaches zero correction at 1.28 us; LOCK
rose at 1.75 us in a 2.0 us run at tt (outside CI), too late for the 1 us hold. The run now
lasts 3.0 us.

**Loop run over its CPU time (open).** The loop bench at tt is held to 20 CPU minutes. Three
attempts, each measured on the whole deck at tt outside CI: KLU in place of Sparse 1.3 (a
free-running deck took 42 s instead of 50 s, with the same period to five digits); the band
search in seven runs instead of ten (interpolation between bands 16 and 32, a walk to the
neighbour, one secant step on the fine code); and the loop cut from 2.5 to 2.0 us with a faster
filter (1/2 LSB an update) and 16-sign LOCK blocks, which had to go back to 3.0 us because the
injected ring balances 24 LSB from the preset and LOCK rose only at 1.75 us. Looser abstol,
vntol or reltol saved nothing, and device bypass moved the period by 0.3 %. Each time point of
the 900-transistor deck takes about 4.3 Newton iterations at the 20 ps step that the frequency
figures need. Best so far: 1739 CPU seconds at tt, in the signoff run on a clean clone.

## Logic and model

**Model hung on a DIV edge.** The first model placed DIV edges by rounding the ring's phase,
divided by N, down to the next half cycle. After an edge had moved the phase to exactly that point,
rounding error sometimes gave the same edge again at zero delay, and vvp spun at full CPU without
advancing time. The model now counts DIV half cycles as an integer and takes the next edge from
that count.

**Model dropped ring phase.** The waits to each CLK50 edge moved simulated time without moving
the ring's phase, which lost 1 ps a reference cycle (a 0.01 % frequency error) and let a reference
phase step land half a cycle late. Every wait now advances the ring as well. With the fix a 100 ps
step gives output phases of 79, 95 and 100 ps at the first three edges with an injection
strength of 0.8 (model run outside the bench).

**Temperature ramp lost lock (open, listed miss).** The logic bench ramps the die from -40 to
125 °C with the first ring's held-code sensitivity (0.81 and 1.24 GHz at -40 and 125 °C against
1.01 GHz at 27 °C, ring block at band 7, fine 72, before the last gate change), 2.6e-3 per kelvin.
The loop calibrates at -40 °C, and the fine code reaches its top rail near -21 °C, so LOCK falls
and the sequencer restarts. The fine span of 12 % covers only about 23 K of that drift. The
bias current's temperature coefficient (or an eighth fine bit) must take out most of the ring's
own before this case can pass. It stays in the bench, so logic_bench prints one failure.

**Temperature ramp faster than the filter.** A first ramp of 165 K in 60 µs moved the ring by
about 0.09 LSB a reference cycle, faster than the filter's 1/16 LSB a cycle, and LOCK fell after 32
equal signs at the start of the ramp. The ramp now takes 240 µs, a drift of a third of the
filter's slew. That is still far faster than any die heats, and it is the slowest the bench's
CPU time allows.

**Fault not judged by signoff while a case misses.** Signoff counts a planted fault as caught
only if the row passes without it. While the temperature ramp misses, logic_bench fails on the
clean copy too. By hand, in a copy of the worktree with tests/faults/deadzone_sign.patch applied,
the bench printed failures = 2 (the temperature ramp and frequency_step, with a tracking
bandwidth of 1.26 MHz against 0.47 MHz without the patch), and the clean bench printed
failures = 1. The testbench rtl/tb/tb_grove_edge_logic.sv also catches it (the code moves
3/8 LSB an update instead of 1/8).

**cocotb runner and PYTHONPATH.** The cocotb runner sets the simulator's PYTHONPATH from the
calling process's sys.path and drops any PYTHONPATH given in its environment, so the simulator
could not import grove_edge.model. simulate() now puts the project's root in sys.path before it
starts the run. Under pytest the runner also refuses a relative results file, so the path is
absolute.

**Reset test needs an edge.** In the Icarus testbench a variable initialised low makes no edge,
so the asynchronous resets never fired and the outputs stayed unknown until the first clock. The
testbench starts RST_N high and drives it low at 1 ns. The cocotb model drives RST_N from unknown
to low at time zero, which is an edge.

**Stale sign after the reference returns.** The filter judges REF_LOST through its two-flop
synchroniser, so at the first one or two CLK50 edges after the reference comes back it still
counts the held EARLY as a sign, and in the logic bench the fine code moved by one LSB there
before the restart (model, reference loss of 300 cycles). The codes hold for the whole gap, and
the restart that follows calibrates again, so we left it. Taking REF_LOST unsynchronised into
the filter would let a late edge of that flag corrupt the integral.

## Gear shifting

**Acquisition too slow at one gain.** With a single integral step of 1/8 LSB an update the code
needed 64 updates (1.3 µs) to cross the 8 LSB by which TRACK starts fast, before LOCK could even be
judged. The development deck (`python -m grove_edge.behavioural`, 3 µs) showed no LOCK with that
logic, and its last 20 corrections were still all retarding (+12.8 ps on average). A 0.5 % reference
step (about 5 LSB) gave 32 equal signs in lock, LOCK fell and the code then crawled back at the same
rate. The filter now steps 8 times the register's integral gain while LOCK is low (1 LSB an update
at the reset value) and the register's own gain in LOCKED. In the logic bench (model, `signoff sim
signoff/grove_edge.toml logic --corner tt`) the code came within one LSB of balance 9 updates after
injection began 8 LSB fast, LOCK rose 0.38 µs after injection began, and LOCK from reset came at
12.97, 12.65 and 12.65 µs for N = 8, 9 and 10 (14.58, 13.93 and 13.61 µs with one gain). A 0.5 %
step still drops LOCK after 32 equal signs, and the fast gear brought it back 0.58 µs after the
step, with a limit cycle of ±0.5 LSB in lock. The limit cycle in TRACK reached ±1 LSB (N = 8). In
the development deck (`python -m grove_edge.behavioural`, behavioural ring and blocks, 3 µs) the
code walked from 56 to 74 at 1 LSB an update, LOCK rose at 0.97 µs and held, and the last 20
corrections averaged -7.1 ps, all of them advancing, the largest 13.1 ps, with the code at 74 and
75. The behavioural sampler takes P3's level at the rising INJ edge instead of comparing with a
shadow, and that offset was not traced further.

**Tracking bandwidth in lock over 1 MHz (closed, see Tracking bandwidth).** The bandwidth is now measured with
a reference step of 0.1 %, which LOCK holds through (0.15 and 0.2 % dropped LOCK in model runs
outside the bench), so that the figure belongs to the tracking gear alone. It came out at
1.40 MHz. A sign detector with a fixed integral step slews the code at a fixed rate (1/8 LSB an
update, 6.25 LSB/µs) whatever the size of the step, and the loss criterion bounds how long that
slew may last: a step that LOCK survives is crossed in at most 16 updates (0.32 µs), which puts
0.35 over the rise time near 1.1 MHz or above for any tracking gain. Model runs outside the bench
bear this out: 1/8 LSB with a loss run of 64 signs gave 1.06 MHz at 0.2 % and lost LOCK at 0.3 %,
1/16 LSB (a fourth fraction bit) with a loss run of 64 gave 0.81 MHz at 0.1 % but lost LOCK at
0.15 %, and 1/16 LSB with the loss run of 32 lost LOCK even at 0.05 %. Meeting the row in lock
needs a longer loss criterion with a finer tracking step, or a bandwidth measure for the sign loop
that does not measure its slew rate. Both change the plan, so the case stays in the bench as a
miss.

**Injection off reaches the rail sooner.** With injection never opening a window the held EARLY
sign drives the fast gear to the rail in about 70 updates, and the rail restarts the sequencer, so
inj_en was high for 138 cycles in that case instead of 1056. LOCK stayed low and no window opened,
as before.

**Planted fault and the bandwidth case.** With tests/faults/deadzone_sign.patch applied to a copy,
frequency_step gave 2.19 MHz against 1.40 MHz, but that case misses on the clean bench as well, so
it no longer tells the two apart. The new case acquisition_from_preset checks that the
acquisition gear steps 1 LSB an update, and the patched filter steps 3 LSB, so the patched copy
failed one more case than the clean one. The testbench rtl/tb/tb_grove_edge_logic.sv catches it
in its rate cases too.

## Tracking bandwidth

**Bandwidth of a sign loop.** The step measure (0.35 over the rise time after a 0.1 % step) gave
1.40 MHz with 1/8 LSB in LOCKED and a loss run of 32, and it measures the slew rate, which any step
that LOCK survives crosses fast. It also needs the code to move more than one LSB, which a 0.1 %
step does not do once the LSB reaches 0.1 % of f. Three further attempts followed, each with the
integral in 1/16 LSB (a fourth fraction bit, TRACK at 16 times that, so still 1 LSB an update) and a
loss run of 64, and with the bandwidth taken as the −3 dB rate of the fine code's fundamental
against a sinusoidal reference frequency modulation in lock, swept from 0.1 to 2 MHz. To see how the
result depends on where N f_ref falls between two codes, each was run at four balance points (band
frequencies moved by 0, 1/4, 1/2 and 3/4 LSB) in model runs outside the bench.

1. One LSB peak with the run-length test on gave 0.72 MHz at the bench's own balance point, but at
   two of the four LOCK fell at 0.5 MHz, where the modulation's slope (3.1 LSB/µs) matches the
   slow gear's slew (3.125 LSB/µs) and the signs stay equal for most of a half period. At 0.75 LSB
   peak LOCK still fell at one balance point (0.625 MHz). A step of 1/32 LSB lost LOCK even at
   0.5 LSB and 0.2 MHz, because crossing one code then takes 64 signs.
2. Half an LSB peak gave 0.84 to 0.89 MHz at the plan's LSB, but with an LSB of 0.1 % of f the
   gain stayed above −3 dB up to 2 MHz at three of the four balance points. Below one LSB the code
   can only dither between two values, and the duty of that dither answers at the update rate,
   so a sub-LSB swing measures the quantiser, not the loop.
3. One LSB peak with the run-length test off during the sweep (LOSS_RUN = 0, so that only the
   tracking gear answers and LOCK stays high) gave 0.71 to 0.80 MHz over the four balance points
   and LSBs of 0.047, 0.094 and 0.1 % of f. This is the measure now used, and the logic bench
   (model, `signoff sim signoff/grove_edge.toml logic --corner tt`) printed 0.72 MHz.

The loss run of 64 keeps a one-LSB step in lock (the new case small_step_held) and the 0.5 % step
case passes, but LOCK now returns 0.90 µs after that step instead of 0.58 µs, against the case's
1 µs. A one-LSB modulation near 0.5 MHz can still drop LOCK in operation at some balance points,
as attempt 1 showed. The limit cycle in lock stayed at ±0.5 LSB and the lock times from reset at
12.97, 12.65 and 12.65 µs for N = 8, 9 and 10.

**Planted fault with the new measure.** By hand, in a copy of the worktree with
tests/faults/deadzone_sign.patch applied, the logic bench printed failures = 3 against 1 on the
clean copy (the temperature ramp misses in both): frequency_step found no −3 dB point up to 2 MHz,
and acquisition_from_preset saw the code step 3 LSB in one update.

## Model bench

**Window latch stopped the ring core.** With injection off the window's select latch can settle
either way in the operating point, and in the first ring core runs at tt (band 32, fine 64) it
left SEL low, so the gate passed the idle INJ and no P1 fall came in 24 ns. The model bench
starts its own decks with `.nodeset v(sel)=vdd v(selb)=0`. The ring core on main now also pulses
INJ before the release, which closes the latch in every deck that uses it.

**Period drifts for 30 ns after the release.** When the ring starts, its switching lifts VSN by
about 11 mV at tt, and the diode nodes settle back with a time constant of about 7 ns. At band
22, fine 82 (tt, 40 ns run at a 20 ps step) the period grew from 985 ps in the first cycle to
1034 ps, so a period taken 3 to 12 ns after the release reads about 2.5 % fast, some 30 fine
LSB. The bench fits P_inf - A exp(-t / tau) to the P1 periods of a 14 ns run (20 ns for the low
bands), which came within 0.2 % of the 40 ns value there. Band 0 at tt read 0.4739 GHz before the
fit and 0.4486 GHz after it. The ring core's free-running frequency in grove_edge/blocks.py still
times its periods 3 ns after the release, so the codes that it finds for 1.0 GHz are fast by
about that much.

**First ISF read the drift as delay.** The first kick run took its period from the five cycles
before the kicks, while the period was still growing, and every kick seemed to delay the ring by
about 60 ps (20000 s/C at every phase). The bench now runs the same transient twice in one
run of ngspice, with the kicks and with their gains set to zero, and takes each kick's shift from the
difference of the two, which carries no drift. The ISF then came out as expected for a ring
node: up to +2600 s/C late in the cycle before the node's fall and down to -3300 s/C before its
rise, with the three nodes on one curve (tt, 3 fC kicks).

**Bias noise sets the jitter.** The ring's own devices add 0.5 to 0.7 ps, but the noise of the
bias and DAC, which reaches all three stages through VSN and VSP, adds 5.3 ps at ss_hot, 6.9 ps
at tt and 10.7 ps at ff_cold (estimates from device noise, schematic, `signoff sim
signoff/grove_edge.toml model` at each corner). At tt a .noise of the DAC's VSP diode alone
showed 24.7 pA/sqrt(Hz) at 100 kHz on 14.4 uA, 71 % of it from the beta multiplier's NBIAS
device (XN1), about two thirds of that flicker noise and the rest white noise raised by the
multiplier's own loop. The free-running ring is then at about -43 dBc/Hz at 100 kHz and
-97 dBc/Hz at 10 MHz at tt, and the injection removes the low offsets but not those near and
above its 41 MHz bandwidth. With that bias the jitter row was met at ss_hot (5.71 ps) and missed
at tt (7.21 ps) and ff_cold (10.9 ps). The bias is now filtered (see Bias noise after the filter).

**Filtered NBIAS moved with the band code.** The first filter sat in NBIAS itself, 1750 µm of
xhigh_po (about 13 MΩ) into 1 pF and the DAC's gates, with a bypass switch for start-up. When B5
was switched on, the sinks' drains swung and through their gate-drain capacitance lifted NBIAS by
17 mV (about half as much current again in weak inversion), and 2 µs later it was still 15.8 mV high (bias and DAC
alone at tt, outside signoff). The filter now sits between PBIAS and the output mirror's gate, and
NBIAS stays on XN1's diode, where the same step moved it by 0.05 mV and was gone within 200 ns.

**Model bench fails before its noise runs.** The model bench (signoff sim, tt and ss_hot) stopped
with either filter before any noise run, because its settling fit of band 0 failed (the period
grew from 1603 to 1620 ps over 20 ns, close to a straight line, and the fit's time constant ran to
60 to 200 µs). NBIAS did not move during that run (0.68500 V throughout, with the NBIAS filter).
The same deck with the beta multiplier grew from 1698 to 1714 ps and failed the fit too (outside
signoff, the model bench's band 0 deck with its bias replaced), so the failure is not the bias's.
No signoff figure of the model bench exists for the new bias (see Bias noise after the filter).

**Bias noise after the filter.** With the core filtered, the output diode XN1 is the only bias
device that reaches NBIAS unfiltered, and it is now 28 fingers at four times the core current. A
.noise of the DAC's VSP diode at code 9 (tt, bias and DAC alone, outside signoff) gave these
amplitudes against the beta multiplier: 0.38 at 100 kHz, 0.35 at 1 MHz, 0.68 at 10 MHz and 1.06 at
40 MHz, where the DAC's own I0 and B3 sinks lead. The bias's share of that noise fell from 90 % to
30 % at 100 kHz and from 70 % to 38 % at 10 MHz, and rose from 17 % to 28 % at 40 MHz of an
unchanged total, with XN1 the largest single device at 28 to 31 % below 10 MHz.

Because the model bench stops at its band 0 fit, it was run outside signoff from a wrapper that,
only where that fit fails, takes the mean of the last third of the periods, and that adds bands 8,
12 and 16 to the band table (with bands 0, 31 and 63 alone the new bias's table chose band 12,
which missed 1.0 GHz within the fine range). With the same wrapper at tt the jitter estimate (from
device noise, schematic) came to 3.73 ps with the new bias against 5.70 ps with the beta
multiplier on the same tree, and the bias and DAC term to 3.06 against 5.28 ps. The free-running
ring was at -51.3 dBc/Hz at 100 kHz and -101.5 dBc/Hz at 10 MHz, against -44.8 and -99.1. The bias
and DAC term is still the largest, ahead of the fine-code dither (1.93 ps), but by the .noise
above the DAC's own sinks now carry most of it. These runs took 752 and 578 CPU s. At ss_hot the same wrapper
gave 3.08 ps with the new bias (bias and DAC 2.23 ps, band 21, 1161 CPU s). At ff_cold its ring
runs read band 0 at 0.43 GHz against 0.69 GHz in the bands bench, the table chose band 20, which
missed 1.0 GHz, and no figure exists there.

**White bias noise first added in power.** The first estimate averaged every device's white
noise over the cycle in power, as for noise that is white up to the ring frequency. The bias
noise is filtered by the bias nodes long before 1 GHz, so at low offsets it reaches the phase
only through the ring's mean gain over the cycle, which adds in amplitude. The bench now runs
.noise up to the ring frequency at each bias point and folds down only what is there. At ss_hot
the jitter went from 6.12 to 5.71 ps with the same block runs.

**Injection strength and sampler offset stated, not measured.** The model first took an
injection strength of 1.0 and a sampler offset of 5 ps, the plan's budget, and printed that
offset as if measured. The bench now measures both at its corner in short decks of the top cell
(grove_edge/injection.py), with the band and fine code held, N = 8 so that a reference cycle is
eight ring periods, and the reference through a kit buffer. After a hand-over each reference
edge is placed at a chosen offset from the ring's own P1 fall, which a quadratic fit through the
free falls of the cycle before predicts. The same fit, set against the free falls after the
injection, gives the phase that the injection moved the ring by. Those phases lie on a line in
the offset, and its slope is the injection strength. The error of an injection as the model
counts it is the phase that it would move at full strength, and EARLY is read after each
injection once the latch clock has fired. The decks run at the fine code where the whole analog
deck needs no correction (see "Injection decks left the window's capture at ss_hot"). A first
deck sweeps the error by about 60 and 20 ps either way from the target period, and later decks
are aimed from what it measured, inside the bracket of the flip of EARLY until that is 10 ps wide
or less, or out past the ends of the errors tried where EARLY was the same at all of them.
The model then takes the strength, the offset and the sign. With tests/faults/sampler_swap.patch
applied to a copy (the latch pair crossed), the same decks at tt read EARLY = 1 when the ring ran
slower than -0.53 ps, the model closed with that sign never raised LOCK within 30 us at N = 8, 9
or 10, and the bench printed lock_us = inf, which signoff takes as no value, so row lock_time
fails (signoff sim at tt, schematic, 745.7 CPU s). With the decks at the
zero-correction code the fault, applied by hand to a copy, read EARLY = 1 when the ring ran slower
than -16.63 ps at tt (polarity -1), the model never locked at N = 8, 9 or 10, and the bench printed
lock_us = inf again (signoff sim at tt, schematic, 977.7 CPU s).

| Corner | Strength | Offset (ps) | Flip between (ps) | EARLY = 1 when | jitter_ps | lock_us | track_bw_mhz | cpu_s |
|---|---|---|---|---|---|---|---|---|
| tt | 1.153 | -16.63 | -20.47 and -12.80 | ring fast | 6.253 | 13.07 | 0.735 | 1005.8 |
| ss_hot | 0.955 | +36.03 | +33.99 and +38.08 | ring fast | 3.956 | 12.75 | 0.7551 | 1042.5 |
| ff_cold | 1.389 | +3.58 | +0.56 and +6.61 | ring fast | 7.702 | inf (N = 8) | 0.7357 | 1241.1 |

All figures are from `signoff sim signoff/grove_edge.toml model --corner C` on the schematic,
jitter being an estimate from device noise. The injection decks ran at fine 68 (tt), 61 (ss_hot)
and 47 (ff_cold), where the held whole deck needed no correction. The model locked at N = 8, 9
and 10 at tt and ss_hot. At ff_cold it locked at N = 9 and 10 and never at N = 8, because the
sequencer's band search checks the wrong band's count (see "N = 8 fails in the band search at
ff_cold"), so lock_us is inf there, while jitter_ps and track_bw_mhz are still taken at N = 10.
The jitter row is met at ss_hot and missed at tt and ff_cold, where the bias and DAC term leads
(5.88 ps at tt, 7.35 ps at ff_cold). The strength is above one at tt and ff_cold: the
unstarved injected edge moves the ring's later falls 15 % (tt) and 39 % (ff_cold) further
than the error that it met, with 0.4 and 0.9 ps rms about the line, so a residual error changes
sign from one reference cycle to the next. The offset is known to within its bracket of 4 to 8 ps.
At ss_hot the sampler balances the model's loop with the ring fast by 36 ps a reference cycle,
where the injection still moves it. edge_gen, the gate's injection branch and out_buffer are
still carried at their budget of 0.6 ps, and the reference at its -150 dBc/Hz floor. The
phase-noise expression takes a full reset at each injection, whatever the measured strength. The
fine-code dither is taken from the model's locked run: half of each correction is the mean error
over its reference cycle.

**Settling fit found no time constant.** With the present band plan the free runs of the ring
core still creep at the end of their 14 or 20 ns, by 0.15 % at band 63 and about 1 % at band 0 (tt),
with no settling in sight, and the fit of P_inf - A exp(-t / tau) returned a time constant of
tens of microseconds, so the bench stopped at tt before any figure. At band 0 a 60 ns run did
settle (566.1 MHz against 583.8 MHz from the last quarter of a 20 ns run), but cost about 50 CPU
seconds. A run whose fit fails and whose period crept by less than 3 % now gives the mean of its
last quarter and says so. The held code's period (1015.9 ps at band 13, fine 109 at tt, from the
ISF reference run) is taken the same way.

**First injection deck aimed from the settled core run.** The top cell with injection ran 1 to
1.4 % faster than the ISF reference run at the same codes at tt (1002 to 1007 ps against
1015.9 ps) and 1.7 to 2.5 % faster at ff_cold (1001 to 1009 ps against 1026.5 ps), still
creeping upwards over the deck. The first deck, placed from the settled period, met errors up to
+145 ps at tt, and at ff_cold its first ordinary edge came about 280 ps after the ring's own,
the window timed out and REF_LOST rose, which stopped the bench. The short runs that chose the
fine code put it at the target period, 0.1 to 0.9 % from the top cell's, so the
first deck is now placed from 1 ns and sweeps 60 and 20 ps either way.

**Injection decks left the window's capture at ss_hot.** At ss_hot the decks at the ring core
runs' code (band 20, fine 108) met errors from about -75 to +14 ps in the first deck, with EARLY
0 at each. The second deck then stepped out past both ends, and at about -110 ps and beyond (the
reference about 200 ps ahead of the ring's own edge) INJ rose before the window opened, so the
bench stopped ("4 injections in the inject_2 deck"). The bench now runs the loop bench's short
locating run (the whole analog deck with the codes held, 14 reference cycles at N = 10) at the
core runs' code and moves to the code where that deck needs no correction, as the loop bench
does, and the injection decks run there. The same run gives the whole deck's ring frequency, to
which the model's bands are scaled. In the runs of the table above the whole deck ran 0.85 %
(tt), 0.48 % (ss_hot) and 0.90 % (ff_cold) slower than the 14 ns core runs at their code, so
the decks ran 10, 5 and 11 fine LSB lower. An outward deck now keeps its offsets within 150 ps
either side of the ring's own edge, and where one side has no room every point goes to the other.
A deck inside the bracket takes as many injections as bring their spacing to 10 ps, up to
eight. The loop bench shares these decks, and at tt it then found the flip at -5.76 ps with two
decks instead of -7.35 ps with three, held at the same fine 38 and stayed locked (step agreement
9.7 %, frequency step 4.7 %, `signoff sim signoff/grove_edge.toml loop --corner tt`, 1064.2 CPU s).
At tt the model bench still needed a third deck, because the offsets of the later decks landed up to
9 ps early of their aim while the ring's period crept from 993.0 to 997.7 ps over the deck. With
the codes held at band 20, fine 108 (ss_hot) the locating run's operating point failed gmin and
source stepping at the window's node tob and crawled for over 15 minutes, so the model bench's
locating run and injection decks now carry the 1 GOhm node shunt too (the runs of the table
above). The loop bench's decks do not. With the shunt in every deck of the top cell, the loop
bench's held run at tt and at ss_hot started with the ring parked by the window latch until the
first reference edge, its first cycle held 8 falls instead of 10, and held_count_ok, and with it
locked, read 0 at tt (`signoff sim signoff/grove_edge.toml loop`, schematic, 1019.5 CPU s).

**Band curve through three codes.** The model's band table was a monotone cubic through bands 0,
31 and 63 and the band for 1.0 GHz. The coarse steps are uneven in the low bands (the DAC's
supply current steps by 6.8 to 10.9 % below band 5 at ff_cold, in the bands bench), and that
curve missed the bands that N = 8 needs: at ff_cold it put band 3 at 0.7648 and band 4 at
0.8157 GHz against 0.7701 and 0.8135 GHz from 20 ns core runs of those bands (outside signoff).
The bench now takes the DAC's current at every code from one operating point, as the bands bench
does, and interpolates log frequency against log current through bands 0, 12 and 31, the band
for 1.0 GHz, and the band at which N = 8's band search ends, which it runs with the fine codes.
Band 63 is no longer run, because no band search tries a band above 32. With bands 0 and 31 alone
the band for 1.0 GHz at ff_cold came out as 10, which misses 1.0 GHz within the fine range, so
band 12 is run as well.

**N = 8 fails in the band search at ff_cold (closed, see Band search judged the wrong band).** At ff_cold the model goes to FAIL (CAL_FAIL)
at the end of the band search at N = 8, and locks at N = 9 and 10. The sequencer keeps a trial
bit unless the count reads fast, and after the last bit it checks the count against its tolerance
(6 counts of about 110, some 5.5 % of the aim, 1.3 % above N f_ref). That count is the last
trial's, which need not be the band kept. In the model at ff_cold the search tried band 4
(0.808 GHz, 0.4 % below the aim, kept), then band 6 and band 5 (0.858 GHz, 5.9 % above the aim,
cleared), and failed on band 5's count, although band 4 is the right band. With the earlier band
curve the last trial was band 3 (0.765 GHz), 6.4 counts below the aim, and kept. Around 0.8 GHz
the coarse steps at ff_cold are 5.8 to 6.3 %, wider than the tolerance, so one of the two cases
can fail whichever way the last bit falls. With the check made on the count of the band kept
(the last trial that did not read fast), a copy of the RTL outside the project locked at N = 8 in
12.7 us with the model's table from the ff_cold run. The RTL is unchanged here. Its fix is a check
on the band kept and a tolerance no narrower than the coarse step near 0.8 GHz.

**Band search judged the wrong band.** The sequencer now keeps the error of the last trial
that did not read fast (the band below the aim) and of the last that did (always the band above
it, except at band 0 and band 63), and judges the band it keeps. With the compensated bias the
bottom band step at ff_cold is wider still: the model bench's table put band 0 at 0.744 GHz and
band 1 at 0.816 GHz, 0.6 % above N = 8's aim, so the search ends on band 0, which it never
counts and from which the fine step can't reach 0.8 GHz (signoff sim, model bench, ff_cold,
schematic). A first fix kept the nearer of the two bands, which put the code at the start of
the logic bench's temperature ramp higher in its range, and LOCK fell at 97 °C with the fine code
at 126. The search now keeps the band below the aim, as before, unless it is out of the fine
step's reach (6 counts, 5.5 %), and only then takes the nearer band. A ring too fast at band 0
is left to the fine step's rail check. The logic bench has two N = 8 cases on bands shaped by
the DAC's current, one with a cleared last trial 5.7 % fast (which the old check failed) and one
with the ff_cold bottom step, and both lock.

**Noise operating point hung at ss_hot.** In the first model bench run at ss_hot with the
present band plan (band 20), the .noise operating point at the tenth of the sixteen bias points,
with P1 held near mid-supply, failed gmin and source stepping, and ngspice's transient op then
ran for over ten minutes before the run was stopped. With the ring nodes held, the divider's
dynamic nodes and the latches of the window and sampler have little but leakage to settle on.
The noise deck now sets rshunt=1e9, a 1 GOhm shunt from every node to ground, and gmin stepping
then finds that point in seconds. At tt the ring's jitter estimate moved from 6.223 to 6.218 ps
with the same ISF run, and the sixteen points took 27 CPU s instead of 81.

**CPU time (open).** The bench took 393 CPU s at tt, 492 at ss_hot and 370 at ff_cold before
it measured the injection, against 300 s in the plan. With the injection decks it took 742.5 CPU s
at tt (signoff sim, on a machine running eight other simulations): block runs 128 s, the ISF
run 377 s, two injection decks 127 s, then .noise at 16 bias points and the model. Two cuts that
would have saved more moved the jitter estimate and were not taken. With the ISF transients at
a 10 ps step (T/100) that run took 229 s instead of 318 s, but single ISF points moved by up
to 11 % and the ring's jitter came out at 5.82 ps against 6.22 ps. With .noise at 12 bias points
instead of 16 it took 50 s instead of 81 s and gave 6.50 ps. The ISF already uses 21 kicks, near
the low end of the 20 to 50 that a transient needs.

Since then the held-code runs at a supply and a temperature step (two 14 ns runs in the ISF run)
are gone, because no model scenario of the bench ramps temperature or supply and the bands bench
measures the held-code drift. Band 63 is no longer run, and a deck inside the bracket of the flip
takes enough injections to end the search. The locating run (about 200 s) and the runs of band 12
and N = 8's band cost more than that saved. With a load average of 10 to 13 on the eight cores,
the runs of the table above took:

| Step | tt | ss_hot | ff_cold |
|---|---|---|---|
| Block runs (DAC operating point, 3 bands, fine ends and N = 8's band) | 193 | 265 | 367 |
| ISF run | 344 | 392 | 379 |
| Locating run | 196 | 197 | 197 |
| Injection decks | 218 (3) | 131 (2) | 224 (2) |
| .noise and the model | 55 | 58 | 74 |
| Total | 1005.8 | 1042.5 | 1241.1 |

The same bench at tt on the final code (the node shunt passed only to its own decks, which leaves
their text as in the runs above) gave the same figures in 868.6 CPU s on a less loaded machine.

## Sampler, injection branch and edge_gen

**Shadow at a quarter scale slowed the ring.** The shadow's input sits on P3, and the sampler
puts a copy of it on P1 and P2 to keep the three loads equal. At a quarter of the ring's widths
that was about 9 fF a node, and the whole deck's free-running ring at band 16, fine 64 fell from
0.866 to 0.791 GHz (tt, before and after, whole-deck free runs). The shadow is now an eighth
scale, and the same run gave 0.819 GHz. The cost is coarser fine loads in the shadow: one unit
stands for eight, so the rounding is up to three ring units a bit.

**Scaled loads did not scale.** The shadow's loads were first drawn as an eighth of each ring
node's devices and wire. In a window run at tt (band 26, fine 56) S1 fell 16 ps and S2 rose
47 ps after P1 and P2 in free cycles, because small devices carry more junction perimeter and
overlap for their width. The lumped loads on S1 and S2 were trimmed by hand until S2 rose
within 5 ps of P2 at tt; S1 still lags P1 by about 10 ps, and the injected-fall figure of the
window runs is taken net of that free-cycle skew.

**Arming cleared on the next rise of P1 never cleared.** The first arming latch was cleared by
P1 high while the compared edge C was still high. P1 rises slowly to about 1.5 V and C falls one
gate after it, so the clear pulse reached 0.16 V and the latch clocked in every ring cycle. A
second latch that closed the arming after the decision then made an odd loop of five gates
through the clock, and the operating point of the whole deck failed gmin and source stepping and
ran for over ten minutes in transient stepping. The arming is now cleared by a flop on C's
falling edge, with no loop through the clock, and the operating point converges by source
stepping in about 25 s.

**A weaker injected pull-down did not move the injected fall enough.** Near balance the injected
P1 fall lands 31 to 38 ps after the shadow's own fall (tt window runs, fine 43 and 44), because the sharp edge
turns stage 2 on faster than the ring's starved edge and P2 then rises sooner. With the INJ
pull-down at 4 µm instead of 8 µm the offset fell only to about 30 ps (window run at tt, fine 56,
80 ns), and the compared skew at P2 alternated by ±12 ps from cycle to cycle, which is the memory
that the unstarved pull-down removed. The pull-down stays at 8 µm, and the 20 ps target for the
injected fall is missed.

**Ring period followed INJ through the gate's top node.** With edge_gen on its own starve pair,
the whole deck still ran 1011.3 ps with the reference held high and 991.7 ps with it held low
(tt, injection off, codes held), a 1.9 % change. The injection pull-up had its INJ device on the
starve node top, so INJ low joined that device's channel and the idle select device's source to
top, and top then dumped more charge into P1 at each rise. A select device now sits between top
and the INJ device as well as between the INJ device and P1, and the change fell to -0.080 %
(tt, band 26, fine 56, settled periods). The new device adds 12 µm of pfet gate to SEL.

**Block runs land about 14 LSB off balance.** At tt blocks.find_codes gave band 26, fine 57 for
1.0 GHz, and the first window run at fine 53 corrected by -75 ps in every reference cycle. The
window runs then balanced near fine 43.4, so the codes of the later runs were set by hand
(doc/window_runs.md). With injection off the whole deck ran 1 % slower than the core runs at the
same code. The core runs time the ring 3 ns after its release, while the decoupled starve nodes
take tens of nanoseconds to settle; that cause is not yet confirmed.

**Shadow trim lost with the new injection pull-up.** The shadow was trimmed before the select
device next to top was added. After that change D rose 18.5 ps after C in free cycles at tt and
at ss_hot, so the sampler balanced on the fast side of zero correction: by about 7 ps at tt and
by about 38 ps at ss_hot, where EARLY flipped between fine 48 and 49 (corrections +42.7 and
+35.3 ps) while the spur was still falling at fine 51 (-32.3 dBc), a miss of the one-LSB rule
(window runs with the first trim, doc/window_runs.md). S2's lumped load was trimmed again, and
D and C then rose within 1 ps of each other in free cycles at tt (window run at fine 44, 50 ns).

**Retrimmed shadow off at the new band plan.** S2 had been trimmed at band 26, fine 44 with the
earlier band plan. With I0 of 8 units and 0.55 µm fine varactors tt balances at band 11, fine 37,
and there D rose about 8 ps after C in free cycles at tt and 6 to 9 ps after it at ss_hot but
5 ps before it at ff_cold (free_dc_ps, window runs with the retrimmed shadow, schematic). The
flip met the one-LSB rule at tt (36..37 against least spur at 37) but missed at ff_cold, where
EARLY was already 0 at fine 46 (compared skew -10.45 ps) while the spur was least at 48
(-38.59 dBc). The shadow's fine units were left at 0.505 µm when fine_loads went to 0.55 µm, and
now follow it.

**First two lightenings of S2.** With S2's pfet at 1.0 µm and nfet at 0.57 µm (step 1) the
compared skew moved by 8 to 9.5 ps at tt and ff_cold, and ff_cold's fine 46 still gave EARLY 0
(compared skew -1.01 ps). With 0.6 and 0.42 µm (step 2) it moved by 21 to 23 ps, far more than
the widths suggest, and tt's fine 39 gave EARLY 1 (compared skew -1.29 ps), which put the flip
two LSB from tt's least spur. The present trim keeps step 1's devices and takes S2's wire from
1.25 to 0.8 fF, a move of 16 to 19 ps (window runs at tt fine 38 and 39, ff_cold fine 46 and 47,
schematic, Window runs, "Present band plan, every corner"). The latch itself flips between -2.2 and -3.9 ps of compared skew.

**Sampler blind to the late close at ss_hot (open).** At ss_hot the spur is least at fine 61
(-33.39 dBc) and zero correction lies near 60.8, but EARLY flips between 55 and 56 with the
retrimmed shadow and between 57 and 58 with the present one, three LSB off the rule. After the
injected fall, P1 rises again only once the window has closed, because both the ring branch's
pull-up and the injected pull-down wait for SELB. At ss_hot P1's next rise came 42 to 48 ps late
against its shadow (p1_rise_ps), where tt gave 1 to 9 ps and ff_cold -8 to -15 ps (window runs
at every code, schematic). That delay retards the ring after the compared edge, so the sampler
cannot see it, and a shadow trim that covered it at ss_hot would move tt's flip by several LSB.
Two ways out, neither built: a close that comes before P3's fall at ss_hot (the window block),
or an injected pull-down that lets go once P2 has risen (a device in its stack driven by an
inverted copy of P2), with the ring branch's pull-up no longer gated by SELB. A P3 device would
not do, because an early injection would then wait for P3's rise and could never advance the
ring. The inverter adds a load to P2 that the dummies on P1 and P3 would have to copy. The next
three notes are the attempts at the second way. None is built.

**Ring pull-up left on and the injected pull-down released by P2 (attempt).** The ring branch's
select pfet XPSA had its gate on VSS, and the injected pull-down a third device, driven by P2
inverted (RELEASE), between its SELB and INJ devices. The release inverter had a kit inv_1's
devices and took the place of one of P2's dummies, and the shadow needed no change because its
copy of XPSA was already on. P1's rise after the injection then came 15 ps late against its
shadow at ss_hot instead of 42 to 48 ps, 8 to 13 ps late at tt and 0 to 3 ps early at ff_cold.
EARLY flipped between fine 39 and 40 at tt (least spur at 38, -35.88 dBc) and between 45 and 46
at ff_cold (least spur at 46, -35.38 dBc), both within one LSB, and at ss_hot it still read 1 at
fine 64 (-4.68 ps, -38.03 dBc, the least spur of the codes run). The cost was a contention. Until
P3 rose, an early injection pulled against the starved ring pull-up and the charge on its top
node, so at ss_hot P1 fell 155 ps after INJ at fine 64, where the present gate fell 95 ps after it
at fine 61. The ring's own edge lay as much later at balance, and at ss_hot, where the window opens
about 1.6 d after P1's rise, the window opened only 16 ps before INJ at fine 64 and after INJ in
the first cycle at fine 65, which set REF_LOST. A run at fine 63 hung in its transient operating
point and was stopped (window runs, schematic, one code a run, Window runs, "Gate with the
released injection pull-down (attempt)").

The loop bench (`signoff sim`, schematic) locked at tt at fine 38 with -35.88 dBc (-34.4 before),
but its shortest pulse fell from 42.8 to 42.1 % and its step agreement rose from 9.7 to 14.9 %.
At ff_cold it locked at fine 47 with -33.84 dBc (-38.7 before), a shortest pulse of 39.2 % (40.6
before) and a step agreement of 19.1 % (15.6 before). At ss_hot the injection decks lost windows
(4 injections in the inject_2 deck), so the bench had no sampler flip, and its held run at fine
63 hung in the transient operating point and was stopped. That held deck run by hand with a
1 GOhm node shunt held lock at fine 63 with corrections of +3.5 ps, -39.13 dBc and a shortest pulse
of 47.9 %. The hand-over bench at ss_hot gave a shortest pulse of 48.0 % (44.8 % with the present
gate), and the loss-of-reference bench at tt met its rows (1 cycle, 47.9 %, 1.01 %). Since
lock_pulse got worse at tt and ff_cold and the bench lost its reading at ss_hot, the gate stays
as it was. A window that opens sooner at ss_hot would give this gate the margin it lacks there.

**Ring pull-up enabled by P2 alone sped up the free ring (attempt).** With XPSA's gate on RELEASE
instead of VSS, ua left Y at every P2 fall, most likely so that P1's own fall no longer
discharged it and P1 then rose from its charge. The free ring ran about 1 % faster and no longer
matched its shadow: at tt fine 38 the correction went from +1.25 to +97.88 ps and D less C in
free cycles from +24.1 to -9.3 ps (window run at tt, schematic). The ss_hot runs of this version
were stopped.

**Second pull-up select on RELEASE slowed the free ring (attempt).** XPSA back on SELB at 4 µm,
with a second 4 µm select on RELEASE in parallel, was meant to keep the free cycles' select at
8 µm and leave an early injection nothing to pull against. The free ring ran slow instead: the
correction at tt fine 38 went to -53.84 ps (spur -23.44 dBc), and at ss_hot fine 61 the ring's
period was 1.0155 ns, the first regular window opened after INJ and REF_LOST rose (window runs,
schematic). Most likely RELEASE had not yet fallen at P1's own rise, which then had only the
4 µm select. RELEASE was not saved in these runs, and a faster release inverter, which would load
P2 beyond a dummy's place, was not tried.

**Injected P1 fall still late at balance (open).** At the present flips the injected P1 fall
lands 27 and 20 ps late at tt (fine 38 and 39), 47 and 43 ps late at ff_cold (fine 48 and 49)
and 12 and 4 ps late at ss_hot (fine 57 and 58). At the codes of least spur it is 38, 47 and
-11 ps (window runs, schematic). tt and ff_cold miss the 20 ps target. The injected edge falls
faster than the ring's own, so stage 2 answers it sooner, and the earlier trial of a
4 µm pull-down ("A weaker injected pull-down did not move the injected fall enough") shows that
the branch's strength alone does not close the gap. No other sizing was tried in these runs.
With the released pull-down of the attempt ("Ring pull-up left on and the injected pull-down
released by P2") the three-device stack fell more slowly, and the injected fall landed 18 and
7 ps late at tt's flip (fine 39 and 40), within the target, and 0.1 ps late at ss_hot's fine 64,
but still 54 and 43 ps late at ff_cold's flip (fine 45 and 46), where the injection comes after
the ring's own edge and nothing holds it back (window runs, schematic).

## Band plan

**Ring core runs found no oscillation.** With REF_IN absent and INJ held low, the window's select
latch can power up with SEL low, and the gate then holds P1 high through its INJ branch. The
free-running core runs of grove_edge.blocks, which hold INJ low, found no oscillation at tt for
this reason. The bands bench keeps edge_gen in its decks and holds REF_IN high at the operating
point, so INJ is high and the close replica sets SEL, before the reference is taken low.

**Starve nodes settled slowly.** Released from a stopped ring, the ring ran 2.8 % fast at first
and took about 20 ns to come within 0.1 % of its period (band 32, tt, outside CI), because the
starve devices' gate charge changes as they leave the triode region, and the DAC's diodes carry a
32nd of the ring's current. The operating point of a running ring (EN high) did not converge in
10 minutes. The bench now holds the three ring nodes at mid-supply for the operating point
(.ic), so the starve devices start near their running current, and pulses EN once to start the
ring. It then starts within 0.5 % and settles in about 6 ns.

**Band range 2:1 with I0 of 24 units.** With I0 = 24 Ilsb the bands bench at tt (outside CI)
gave 0.821 GHz at band 0, fine 127, and 1.644 GHz at band 63, fine 0. The ring's frequency goes
as the 0.6 power of the DAC's current at band 0 and the 0.36 power at band 63, not in proportion,
so 24 units give frequency steps of 2 % down to 0.4 % but only 2:1 in range. With 12 units the
top band reached only 1.333 GHz at ss_hot, and with 10 units and more current the bottom band
came to 0.661 GHz at ff_cold (signoff sim runs). I0 is now 8 units and the bias resistor is
1.5 µm long instead of 2.5 µm, for a larger Ilsb. The bottom frequency step is then about 8 %,
which the fine span of 12 % still overlaps by 38 % at ff_cold.

**Fine span 11.6 %.** With 0.505 µm varactors the fine span at the 1.0 GHz band was 11.6 % at tt
(LSB 0.090 %), and with 0.54 µm it was 11.8 % at ss_hot. With 0.555 µm the LSB at ff_cold came
to 0.1003 % of f at band 6, over 0.1 %. The unit is now 0.55 µm wide. Because the LSB may not
exceed 0.1 % of f and the code has 7 bits, the span can only sit between 12.0 and about 12.7 %,
and it grows towards the lower bands, where ff_cold finds its 1.0 GHz code.

**Held code drifts far beyond the fine span (open).** In the bands bench at tt (signoff sim,
schematic) the 1.0 GHz code (band 9, fine 56) ran from 0.780 GHz at -40 °C and 1.71 V to
1.230 GHz at 125 °C and 1.89 V, a drift of 45 % against the 3.5 % that half the fine span leaves
after half a band step and 1 % of margin. At ss_hot it was 40 % and at ff_cold 49 %. Runs at tt
outside CI, with I0 of 24 units at band 7, split it as follows. The coarse DAC's current rises
by a factor of 1.51 from -40 to 125 °C and by 9 % from 1.71 to 1.89 V. At a fixed current the
ring itself runs about 6 % slower at -40 °C and 3 % faster at 125 °C than at 27 °C, and 7 %
faster at 1.89 V than at 1.71 V. To hold the frequency, the DAC's current would have to fall by
about 14 % from -40 to 125 °C and by about 11 % from 1.71 to 1.89 V. The beta multiplier cannot
give that. Its current follows its resistor only weakly (a high_po resistor in place of the
xhigh_po one, 0.3 %/K apart in temperature coefficient, moved the -40 to 125 °C ratio only from
1.52 to 1.40), and it rises with temperature with every kit resistor. A current set by a gate
voltage over a resistor (a mix of xhigh_po and high_po for the temperature coefficient), with a
resistor from VDD into its resistor node for the negative supply coefficient, is the candidate
that the notes below follow.

**Ring and DAC at a fixed bias current.** To size the compensation the ring core was run at band
9, fine 56 with an ideal 5.96 µA into the NBIAS diode in place of the bias (a characterization
deck under build/, not a product deck), at -40, 27 and 125 °C and 1.71, 1.8 and 1.89 V. At tt the
ring ran 5.0 % slower at -40 °C and 5.0 % faster at 125 °C than at 27 °C (1.8 V), and 12.0 %,
9.7 % and 6.6 % faster at 1.89 V than at 1.71 V at -40, 27 and 125 °C. At ss the supply step gave
14.5 %, 11.9 % and 9.1 %. With 10 % more current the ring ran 5.5 % faster, a power of 0.56. The
supply sensitivity thus falls with temperature, and a bias whose own supply coefficient is the
same at every temperature leaves at least 2.8 % of drift at tt from that alone (the ratio of the
products of opposite drift corners, 0.945, is fixed by the ring). These tables, with the bias
current from a start-up transient of bias and DAC at the nine points, predicted the held code's
drift at tt within 0.7 % of a ring run at the same code. They hold at band 9 only.

**Gate-voltage reference out of headroom.** The first gate-voltage reference stacked the
diode of a pfet_01v8 mirror on the follower that drives the resistor node. With |Vt| near 1.0 V
that pfet needed 1.2 V, the follower sat in triode and the loop never regulated, so the current
rose 40 % from 1.71 to 1.89 V (DAC operating points at tt, build decks). The mirror is now
pfet_01v8_lvt, 16/4 µm and two fingers, with an nfet_01v8_lvt follower.

**Supply feed of xhigh_po.** With the feed resistor of xhigh_po (l = 100 to 400 µm) the current
fell 24 to 30 % from -40 to 125 °C, against about 16 %, because both the feed resistor and the
falling gate voltage raise the fed current with temperature. A feed strong enough for the
supply (l = 10 to 20 µm) made the operating point of bias and DAC land on false solutions
(several at near zero current) at some of the nine points, so the design decks moved to a
3 µs start-up transient from EN. The best predicted drift at tt was 12.5 %.

**Supply feed of high_po (built).** The feed is now 254 µm of high_po, whose small temperature
coefficient leaves the resistor node's xhigh_po to set it, and XNB (3.7/2 µm) sets the gate
voltage's slope. A search over XNB's width and both resistor lengths at tt and ss_hot found 5.3 %
predicted at tt (band 9), and a ring run at tt gave 5.9 %. An n-diffusion section in the feed,
whose positive coefficient would raise the supply coefficient at cold, did no better than 7.3 % in
eight steps of the same search. The bands bench (signoff sim, schematic, final netlist, one run a
corner) gave these figures.

| corner | 1.0 GHz code | held drift | half band step | fine room | drift_margin_pct |
|---|---|---|---|---|---|
| tt | band 10, fine 58 | 6.22 % | 1.52 % | 5.35 % | -3.39 |
| ss_hot | band 22, fine 66 | 11.26 % | 0.52 % | 4.94 % | -7.84 |
| ff_cold | band 4, fine 31 | 6.14 % | 2.93 % | 2.97 % | -7.11 |

With the beta multiplier the drift was 45, 40 and 49 %. Temperature is held: at ss_hot the code
ran at 0.9975 and 1.0017 GHz at -40 and 125 °C (1.71 V). What is left is the supply step, 11.3 %
at -40 °C and 5.1 % at 125 °C at ss_hot, where the 1.0 GHz code sits at band 22, so the DAC runs
about twice the current of band 9 and the ring and DAC are far more supply sensitive than the band
9 tables. At tt the step is 6.2 % at -40 °C and -1.0 % at 125 °C, and at ff_cold 2.5 % and -6.1 %.
A bias coefficient large enough for ss_hot would overcompensate tt and ff_cold, so the bias alone
cannot close it. With an eighth fine bit the half span is about 11.1 %. Drift, half a band step
and 1 % then come to 8.7 % at tt (6.22 + 1.52 + 1) and 10.1 % at ff_cold (6.14 + 2.93 + 1), which
fit, and to 12.8 % at ss_hot (11.26 + 0.52 + 1), which misses by about 1.7 %. The supply
sensitivity that is left comes from the ring's starve devices and the DAC (its VSN mirror XMP is
0.35 µm long, and with the beta multiplier at tt and code 17 the DAC's supply current rose 8.7 %
from 1.71 to 1.89 V while the bias current rose 3.0 %). The candidates are a regulated supply for
the ring and DAC, or longer and cascoded DAC mirrors; neither is built.

**Bias start-up slower than the BIAS state.** The filter's time constant is about 50 µs, so a
bypass switch ties XPC's gate to PBIAS while EN is low and until a ramp of about 0.5 to 1 µs has
passed. In start-up transients of bias and DAC from EN (schematic, outside signoff) PBIAS came
within 0.1 mV of its final value about 400 ns after EN at tt and ff_cold, 600 ns at ss_hot and
700 ns at ss_cold and at ff with 1.71 V and 125 °C. The bypass opened 710 ns after EN at tt, 480
ns at ff_cold, 1070 ns at ss_hot, 820 ns at ss_cold and 810 ns at ff with 1.71 V and 125 °C. Opening left XPC's gate 0.09 to 0.32 mV high (XBD, a half-size dummy,
takes back most of the switch's charge), 0.3 to 0.9 % of the current, which the filter then
removes over its own time constant. The sequencer's BIAS state of 20 CLK50 cycles in the loop
bench (400 ns) is too short for this; 55 cycles (1.1 µs) cover the slowest opening.

**Drift points overflowed the xhigh_po model.** With the new bias the drift run at 125 °C and
1.89 V stopped at tt twice (signoff sim): its operating point printed an error line from the kit's
xhigh_po voltage coefficient (a square out of range), once under gmin stepping and, in the next
netlist, also under a plain Newton step first. Source stepping converged clean on the same deck.
The bench now runs such a point again from the next start in turn (gmin stepping, plain Newton,
source stepping) and prints which one it used.

**Period follows the reference level (open).** With REF_IN held high and held low by a kit buffer
and edge_gen on its own starve pair, the ring's period at the 1.0 GHz code differed by 1.28 % at
tt (1018.5 against 1005.5 ps), 0.51 % at ss_hot and 2.87 % at ff_cold, against 0.1 %. The ring
is slower with the reference high. edge_gen's stages no longer share the ring's starve nodes, so
the likely path is the gate's idle INJ branch, whose pfet joins its node to the shared starved
top node while INJ is low.

**Bench over its CPU time (open).** The bands bench took 236, 402 and 287 CPU seconds at tt,
ss_hot and ff_cold in the signoff sim runs, on a machine shared by eight simulations, against 3
minutes a corner. Each transient run of the ring core costs about 1.5 CPU seconds a simulated
nanosecond here, and the bench makes 11 or 12 of them (four knot bands, the neighbouring pair,
the fine run with the reference levels, four drift corners). A run whose ring falls outside the
frequency it expects is run again, which cost one run at ss_hot. With the present band plan
(0.54 to 1.69 GHz) the bench took 419.2 CPU s at tt in 11 runs, and 369.5 s once its decks used
KLU, with every figure the same to four digits (signoff sim runs at tt, schematic). In the second
run each ring run cost about 13 s of netlist and operating point plus 18 ms a time point: the
knot bands 35 to 48 s, the fine run 62 s and the four drift runs about 30 s each. At ss_hot it
took 402.9 s with KLU, also in 11 runs. Its minutes in the signoff configuration are now 35,
for a machine three times slower than that.

## Output buffer and duty bench

**CLK_OUT high 40 % of a cycle.** The starved ring swings P1 from about 0.02 to 1.5 V at every
corner in a near triangle, so P1 is high for only 39 % (ff_cold) to 45 % (ss_hot) of a cycle at
VDD/2. The old buffer tripped at VDD/2 and passed this on: 40.1 % at tt, with P1 recorded from a
ring core run at 1.0 GHz (band 22, fine 71, schematic) and played into the buffer and the
serializer load. A triangle is high for half its period at its own mid-swing whatever its two
slopes, and P1 crossed 50 % at about 0.74 V at all three corners. A first stage that trips at
0.77 V (nfet 0.84/0.3 µm, pfet 1.6/0.3 µm) gave 50.2 % at tt and ff_cold and 50.3 % at ss_hot
with the same recorded waves. The ring's own rise and fall are unchanged, so the trip point
must follow P1's swing if the ring is resized.

**First stage mismatch.** P1 moves 100 mV in 5 % of a cycle, so the trip point has to match to
about 20 mV. With minimum devices (0.42/0.15 µm each) and the same trip point, 8 mismatch
samples of the buffer alone on the recorded P1 spread the duty by 2.6 % rms (46.4 to 54.0 %).
With the present first stage (four and eight times those areas), 10 such samples gave 0.8 % rms.
Mismatch in every block of the duty bench's deck widens that to about 1.2 % rms (below).

**Ring parked in the core runs.** The window latch can settle open in the operating point, and
the first ring core deck held INJ low, so the window never closed and the ring stayed parked
with P1 high at every corner. The core deck now closes it with one INJ pulse before the
release.

**Ring period still moving.** In the first tt duty run (to 20 ns) the free period grew from 977
ps at 2 ns after the release to 1019 ps at 18 ns, still about 1 ps a cycle at the end. The code
search times 8 periods from 3 ns after the release, so its codes come out about 1 % fast (it
found 0.9998 GHz where the duty run measured 0.990 GHz later). The duty moved only from 49.7 to
50.0 % over the same cycles, and the bench prints the frequency of its own run.

**Slow and cold.** At the crossings of the specification's ranges the first stage at 1.6 µm gave
45.67 % slow and cold (ss process, 1.71 V, -40 °C, `--corner ss_hot --at temp=-40`) and 51.85 %
fast and hot at low supply (ff, 1.71 V, 125 °C, `--corner ff_cold --at temp=125 --at vdd=1.71`).
Slow and cold the ring needs band 62 for 1.0 GHz and P1 crosses 50 % at 0.63 V instead of about
0.74 V, so the triangle no longer holds there. The pfet went to 1.4 µm, which lifts every case
by about 1 %, and the same two runs then printed 46.88 % and 53.02 %. These crossings are not
rows of the configuration.

The duty bench (`signoff sim signoff/grove_edge.toml duty --corner CORNER -j 1`, schematic,
codes from the full search, 10 cycles from 4 ns after the release, 10 ps step) printed with the
present buffer:

| Corner | duty_pct | Cycles, least and most | P1 at VDD/2 | Frequency | Rise, fall (10 to 90 %) | Buffer power |
|---|---|---|---|---|---|---|
| tt | 50.99 % | 50.84 to 51.08 % | 41.6 % | 0.997 GHz | 70, 57 ps | 0.25 mW |
| ss_hot | 51.40 % | 51.34 to 51.45 % | 44.4 % | 0.998 GHz | 84, 77 ps | 0.23 mW |
| ff_cold | 50.77 % | 50.62 to 50.87 % | 38.9 % | 0.992 GHz | 58, 45 ps | 0.27 mW |

The tt run also ran 4 mismatch samples (`--samples 4`), which gave 48.14 to 52.31 %, each at the
band that its own short search found (bands 15 to 23 at mid fine code, 0.997 to 1.010 GHz). The
20 samples of row duty_cycle_mismatch were run once, with the earlier 1.6 µm pfet, on several
cores at once because the run was not held to one, and with the band of the first ten taken from
two core runs instead of three. They gave 47.0 to 51.5 % (σ 1.2 %) at bands 14 to 34. The same
four seeds moved from 47.02 to 51.15 % with that pfet to 48.14 to 52.31 % with the present one,
so the 20 should now lie about 1 % higher, but they were not run again.

## Window, hand-over and loss of reference

**Window latch open with injection off.** The window latch (SEL and its NAND partner) has no
state of its own at the operating point. In the ring core deck with INJ held low it settled open,
the gate followed INJ and the ring never started, so every core run of the code search read 0 Hz.
SEL's NAND now takes INJ_EN and the REF_LOST latch together, so the window is held closed
whenever injection is off and whenever REF_LOST is set. Closing early is harmless: the gate
returns to P3 at the same level as INJ, and a late close only stretches P1 high.

**Timeout stretched the lost cycle by 1.1 ns.** With eight starved stages of about 0.7 d each the
timeout set REF_LOST 1.13 ns after the window opened, and P1 stayed high for 1.57 ns against
its own 0.42 ns. In a refloss run at tt (outside CI, codes held at band 22, fine 70) that one
stretch moved the mean frequency of the first 50-cycle block after the reference stopped low by
2.2 %, alone over the specification's 2 %. Four stages were too few: in a run at tt with a
reference step 200 ps (1.2 d) late the edge reached the gate 0.46 ns after the opening, the
timeout had already fired and REF_LOST was set in lock. The timeout now has six stages and also
closes the window directly, not only through the REF_LOST latch. Runs at tt outside CI: steps of
200 ps and then 300 ps late were both taken (edges 0.46 and 0.57 ns after the opening), and at
a missing edge P1 is high for 1.21 ns, a stretch of about 0.78 ns or 1.6 % of a 50-cycle block.
That leaves 0.4 % of the specification's 2 % for the held code's own offset.

**REF_LOST set again after LOSS_CLR.** In the refloss run at tt (signoff sim) the reference came
back after the missing edge while REF_LOST held the window closed. The guard flop took TC with
INJ high at a P1 rise 0.1 ns before LOSS_CLR and, being clocked by P1 only, kept that decision
for a ring cycle. REF_LOST was cleared and set again 0.13 ns after LOSS_CLR ended, so the loop
never locked again. The guard's output now counts only outside the waiting mode, which LOSS_CLR
sets at once.

**Waiting mode never cleared.** The waiting mode was cleared by a pulse from the close replica
and SELB delayed by two gates, 190 ps long. With one more gate on wb (the guard fix above) the
latch no longer flipped, every later window was again a waiting window and the ring was parked
for 4.5 ns in every reference cycle (run at tt outside CI). The clear now comes from the close
replica while the arming flops are set, and lasts until w has fallen and reset those flops, so it
cannot end early. The flops are set only between a falling INJ edge in waiting mode and the
next rising one, so INJ_EN rising while INJ is high does not clear the waiting mode.

**Ring core codes about 2.5 % fast (open).** The ring core runs of the code search time eight
periods from 3 ns after the release. The starve bias VSP then still moves by about 20 mV with a
time constant of about 10 ns, and the period grows from 978 ps to 1025 ps over 40 ns (core deck
at band 22, fine 70, tt, outside CI). The search therefore finds codes that run at about
0.975 GHz once settled. In the top cell the free ring at the same codes settles to 1018 ps with
the reference held low and 1032 ps with it held high, so each injection advances the ring by
150 to 200 ps and cuts the injected cycle. This sets the short pulses of the handover and refloss
runs at tt, and about 1.9 to 3.2 % of their frequency deviation.

**Ring period follows the reference level (open).** At held codes the top cell's free ring runs
about 1.4 % slower while the reference (and INJ) is high than while it is low, and the change
settles over about 8 ns after each reference edge. This is the fault that the plan's edge_gen
starve mirrors were meant to remove; it is still there with the present gate, edge_gen and
sampler.

**Window opens too late at ss_hot (closed, see Waiting window opened on the ring's own fall).** In the handover run at ss_hot (signoff sim) the
window opened 267 ps (1.6 d) after P1's rise, through the set stage, the latch NAND and the
three-high pull-down of SEL into about 45 fF. The codes of the search left the ring about 2 %
slow there too, so INJ rose 228 ps after P1's rise, before the window opened, in the first
ordinary window of all 13 hand-overs. The gate then switched to an INJ that was already high and
pulled P1 down at the opening instead of at the reference edge. With balanced codes the edge
would come about 450 ps after P1's rise, but the early side of the capture range is then only
about 1.1 d against the plan's 1.2 d. A faster opening was tried (below) and made the row worse.

**Faster opening shortened the hand-over pulse (attempt, not built).** In a short hand-over deck
at ss_hot (hand-overs 0 and 1 of the bench with band 17, fine 59 held, schematic, outside CI),
which read 44.9 % like the signoff run, the late opening came mostly from the terminal count. The
divider's terminal count reached m only 33 ps before P1's rise, and the go gate (NAND4 and
inverter) took until 116 ps after it, so the set stage waited for go. The set stage and the latch
added 161 ps and the SELB inverter 83 ps more. SEL fell 277 ps and SELB rose 360 ps after P1's
rise, 11 ps after INJ. We gave m its own 4 µm lvt nfet in the set stage's stack, as the go
device, and left INJ_EN, lostb and injb in a NAND3 ahead of it. SEL then fell 202 ps and SELB
rose 283 ps after P1's rise, 63 ps ahead of INJ, but the shortest pulse dropped to 42.9 % in the
short deck and to 42.775 % in the signoff run at ss_hot (build/signoff/handover_a1_ss_hot,
543 CPU s), against 44.842 % before.

The pulse is cut by the injected P1 fall itself, not by the opening. Once SELB leads, INJ times
the unstarved pull-down and P1 falls 69 ps after INJ, against 88 ps when SELB came last. The
ring's phase at the first ordinary window was set by the waiting window, where P1 is parked near
the rail and falls 101 ps after INJ, so an injection that INJ times lands about 25 ps ahead of the
ring's own fall at these codes. The injected fall is also twice as steep as the ring's own (97 ps
from 20 to 80 % against 199 ps), and out_buffer's first stage (L = 0.3 µm) answers a steep fall
sooner. P1 stayed above the buffer's 0.76 V trip point for 472 ps against 485 ps in a free cycle,
yet CLK_OUT fell 306 ps after that crossing against 350 ps, so CLK_OUT was high for 449 ps
against 506 ps. At the ss_cold crossing (short deck, band 38, fine 59) SELB already rises 43 ps
ahead of INJ, P1's high time was 3 ps short of a free cycle's and CLK_OUT's fall came 56 ps
early. That deck read 40.1 % as it was and 39.9 % with the faster opening. Only a later SELB would
help, and the plan wants it sooner, so the row is not the ordinary window's to meet. It needs an
injected fall closer in slope to the ring's own, a buffer less sensitive to P1's slope, or a ring
that runs fast at the hand-over as FINE leaves it (0.8 %), where the bench holds the code for
exactly 1.0 GHz. Clocking the set stage from P3's fall would open the window sooner still and was
not run for that reason.

**Waiting window opened on the ring's own fall.** The waiting window's opening went through the
same m and go path, behind the second arming flop, whose output rose 513 ps after the P1 fall
that clocked it at ss_hot. In the signoff run at ss_hot before this change (44.842 %) SEL fell
393 to 397 ps after P1's rise in all 13 hand-overs, after P3 had begun to rise, and P1 fell back
by 253 to 321 mV before the window parked it. At the ss_cold crossing (Corner crossings) it opened
371 to 377 ps after P1's rise and P1 fell back by up to 375 mV, to within 0.4 V of out_buffer's
trip point. The set stage now has a second branch for the waiting window beside the go branch:
sync2 in series with w, INJ_EN and injb, which settle long before the opening. lostb is left
out, because enl holds the latch closed while REF_LOST is set. The extra gate slowed sync2, so
the second flop's output NOR is twice as wide.

The first version had a 4 µm sync2 device on the stack's middle node and lostb in the branch's
gate (signoff sim runs, schematic, folders since reused). The row read 45.111 % at ss_hot,
49.094 % at tt and 48.434 % at ff_cold, against 44.842, 49.096 and 48.438 %. The new gate input
on lostb delayed REF_LOST by 30 ps at ss_hot, and the sync2 device's drain delayed the ordinary
opening by 3 ps. With lostb taken out, that 3 ps alone still moved refloss_frequency at ss_hot
from 1.7640 to 1.7769 %. In short
decks at ss_hot the ordinary opening came 3.2 ps late with a 4 µm device, 1.1 ps with 1.68 µm
and 0.4 ps with 0.84 µm, and the waiting window opened 218, 226 and 253 ps after P1's rise. The
device is now 1.68 µm, as XN1. With the compensated bias merged, the handover bench gave 48.74 % at ss_hot and the
loss-of-reference bench 1, 47.65 % and 1.19 % there (signoff sim, schematic, 686 and 692 CPU s).

With the present window (signoff sim runs, schematic) the waiting window opens 225 to 227 ps
after P1's rise at ss_hot and P1 no longer falls back, except by 66 mV in the deck's first
hand-over, 11 ns after the ring's start. The ordinary window opens 278 to 279 ps after P1's rise
against 277 to 278 ps. The first rise of P1 after the waiting window's injection comes about
3 ps sooner, so the first ordinary window's high time is longer by as much. The figures before
the change come from signoff sim runs of the same benches at ss_hot and ff_cold and from the
clean-clone CI run at tt.

| Run | Corner | Figure | Before | Now | CPU s |
|---|---|---|---|---|---|
| build/signoff/handover_ss_hot | ss_hot | handover_pulse | 44.842 % | 45.024 % | 651 |
| build/signoff/handover_tt | tt | handover_pulse | 49.096 % | 49.097 % | 490 |
| build/signoff/handover_ff_cold | ff_cold | handover_pulse | 48.438 % | 48.435 % | 742 |
| build/signoff/refloss_ss_hot | ss_hot | refloss_stop, refloss_pulse, refloss_frequency | 1, 45.965 %, 1.7640 % | 1, 46.021 %, 1.7694 % | 732 |
| build/signoff/refloss_tt | tt | refloss_stop, refloss_pulse, refloss_frequency | 1, 48.138 %, 0.9699 % | 1, 48.126 %, 0.9222 % | 568 |

The waiting window opens 130 ps after P1's rise at tt (186 ps before) and 55 ps at ff_cold
(60 to 62 ps before). REF_LOST comes 1.44 ns after the first missing edge at ss_hot as before.
Three figures moved the wrong way, all well inside their limits: refloss_frequency at ss_hot by
0.005 % (the 1.1 ps of later ordinary opening), refloss_pulse at tt by 0.012 % and
handover_pulse at ff_cold by 0.003 %. The row handover_pulse is met at ss_hot by 0.024 %, which
the injected edge's next change can take back.
At the ss_cold crossing, run alone with the present window, the waiting window opens 195 to 199 ps
after P1's rise (371 to 377 ps before) and the hand-over bench read 40.347 % against 40.04 %
(build/crossings/ss_cold/handover, 546 CPU s), still a miss for the reasons of the attempt above.

## Bench CPU time

**Code search made eleven runs.** blocks.find_codes, which the duty, hand-over, loss-of-reference
and loop benches use, interpolated a band linearly between bands 16 and 48 and then walked one
band at a time on short ring-core runs. The band curve bends, so at tt it landed on band 7 and
walked to 12, eight short runs in all, before three 60 ns settled runs at band 11 (signoff sim
runs at tt, schematic). About 600 CPU seconds of each of those benches went into it. The band
search now interpolates log frequency against the log of the coarse DAC's current (8 + band LSB
currents), which is close to a straight line, and keeps a bracket, so it ends in three short
runs at tt (bands 16, 11 and 12). The fine code comes from one settled run that holds fine 64 for
60 ns and then steps to 0 and to 127 for 3 ns each before timing eight periods, with the period
quadratic in the code. In a run at tt outside CI that went back to fine 64 after 0 and 127, the
second reading was 0.024 % from the first, and fine 0 read 1.0285 GHz against 1.0287 GHz from its
own 60 ns run. A 40 ns settling time would leave 0.17 % (two LSB), so the 60 ns stay. Both
searches gave band 11, fine 31 at tt. The search now starts at band 12, near the 1.0 GHz band at
tt, and there it ends in two short runs.

**Duty from the search runs.** The duty bench no longer searches the fine code. Each run of its
band search is a duty run at mid fine code, and the first within 2 % of 1.0 GHz is measured, the
same spread as the mismatch samples already had. The step went from 10 to 20 ps: at band 11, tt,
a 5, 10 and 20 ps step gave 50.24, 50.23 and 50.17 % (rise and fall 69/56, 70/56 and 73/61 ps,
runs outside CI).

**Operating point of the ring core fails its stepping.** In every duty run at ss_hot and
ff_cold, in both duty mismatch samples at tt, and in some core runs at tt (band 10, and band 11
with KLU), dynamic and true gmin stepping failed and, in the duty runs, source stepping too
(singular matrix at the window's internal nodes tob and wrc), and ngspice found the operating
point by its transient fallback. Such a duty run took about twice the CPU time of one at tt.
With KLU in place of Sparse the duty runs of the first sample took about three times as long
(168 and 143 s of wall time against 29 to 48 s on the same shared machine, signoff sim runs at
tt with two samples), so the core and duty decks stay on Sparse. The bands decks converged the
same way with either and use KLU. The window latch has no state of its own at the operating
point, which is the likely cause.

**Duty bench over its CPU time (open).** At tt the bench took 678.6 CPU seconds before these
changes and 32.0 s after them, in one duty run at band 12 (signoff sim runs, schematic), against
30 s. A duty run at tt costs 25 to 45 CPU s, and by its iteration counts about half of that is the
netlist and the operating point. A run whose first band is not within 2 % of 1.0 GHz needs a
second: both mismatch samples at tt did (79.2 and 90.3 s, each with the operating point found
only by the transient fallback, above). ss_hot took three runs (185.1 s, bands 12, 15 and 17)
and ff_cold two (139.2 s, bands 12 and 8), every one of them with the transient fallback. The
first version of the search, which started at band 16, took one run at ss_hot (52.4 s) and three
at ff_cold (191.9 s), but two at tt and three and two in the samples. The 23 duty runs of CI then take about 35 CPU
minutes against the plan's 11.5, most of it in the 20 samples. The duty rows were met in every
run: 50.09 to 50.19 % at tt, 50.69 and 50.72 % at ss_hot, 49.84 % at ff_cold, and 46.91 and
48.91 % in the two samples at tt.

**Hand-over bench over its CPU time (open).** At tt the bench took 929.8 CPU seconds before and
447.8 s after (signoff sim runs, schematic), against 300 s, and printed min_pulse_pct = 49.093 %
in both. By the wall times of its runs, the code search (two short runs and the fine run) takes
about 200 s of it and the deck of 13 hand-overs, 283 ns of every block but the logic at a 20 ps
step, about 250 s. Each hand-over needs its waiting window, the first ordinary window one
reference period later and six free ring periods, so the deck has no idle time left to cut, and
the fine run's 60 ns of settling is what the fine code's accuracy needs (above). Its minutes in
the signoff configuration are now 45, three times the CPU time at tt with room for ss_hot.

**Loss-of-reference bench over its CPU time (open).** At tt the bench took 1070.6 CPU seconds
before and 468.3 s after (signoff sim runs, schematic), against 300 s, and printed
stop_cycles = 1, min_pulse_pct = 48.13 % and freq_dev_pct = 0.9734 % in both. The code search
takes about 205 s and the deck about 265 s, of which the two free spans of 100 cycles after the
reference stops are 210 ns of 343 ns. Those spans are the least that shows the settled periodic
state that stands for the blocks not simulated. Its minutes are now 45, as for the hand-over.

## Loop bench in two runs

**Whole loop over 30 CPU minutes a corner.** With the sampler, logic and band plan of this
version the whole transistor loop at tt (2.2 us, logic in d_cosim) took 3012 CPU seconds in
`signoff sim signoff/grove_edge.toml loop --corner tt`, on a machine running about eight other
simulations, against 1739 in the first loop's clean-clone CI. The specification lets two runs
serve where the loop takes over 30 minutes a corner, so the bench now runs a behavioural
settling run fitted to the corner and a run of the whole analog deck on transistors started in
lock. `make loop` keeps the whole loop at tt. The two runs took 1141 to 1163 CPU seconds at tt in
the same conditions, most of it in the ring core runs of the code search.

**Held run sat in its operating point at ss_hot.** In the clean-clone CI run of the compensated
bias, the loop bench's held run at ss_hot (band 21, fine 51) failed gmin and source stepping at
the window's node gdb and then spent 39 minutes in ngspice's transient operating point, until it
was stopped, so the loop bench gave no figure at ss_hot and model_agreement failed there. The
loop bench's locating run, injection decks and held run now carry the 1 GOhm node shunt that the
model bench's decks already had, and count the held run's cycles from the hand-over, because the
shunt can leave the window latch open at the start. With that, `signoff sim signoff/grove_edge.toml
loop` gave (schematic):

| corner | held at | locked | spur | residual | shortest pulse | step agreement | fstep agreement |
|---|---|---|---|---|---|---|---|
| tt | band 10, fine 70 | 1 | -32.86 dBc | -13.2 ps | 41.9 % | 9.4 % | 2.6 % |
| ss_hot | band 21, fine 57 | 0 | -27.05 dBc | +38.5 ps | 46.7 % | 18.7 % | 1.5 % |
| ff_cold | band 4, fine 54 | 1 | -39.00 dBc | +4.0 ps | 37.7 % | 14.0 % | 0.55 % |

**Loss-of-reference frequency at ff_cold.** In the same CI run refloss_frequency read 2.15 % at
ff_cold (1.42 % at tt, 1.19 % at ss_hot): after the loss the free ring ran at 1.0212 GHz, because
the bench held the code that the ring core runs put at 1.0 GHz, and the whole deck runs about 2 %
faster there at ff_cold with the compensated bias. The loop holds the code where the whole deck
needs about no correction, so the bench now runs the loop bench's locating run at the core runs'
code and holds the code where the correction is zero. `signoff sim signoff/grove_edge.toml
refloss` then gave 1, 48.15 % and 1.46 % at tt (fine 68), 1, 45.21 % and 1.88 % at ss_hot (fine
61) and 1, 48.02 % and 1.43 % at ff_cold (fine 54), with 893, 957 and 1105 CPU s on a loaded
machine (schematic). At ss_hot the deviation is now set by the first block after the reference
stops low (0.9812 GHz), which holds the timeout's stretched cycle, and the shortest pulse there
is the stop's own cycle.

**Last reference edge not drawn.** The whole loop's reference was drawn only up to its stop, and a
PWL edge is drawn only with a point after it, so the last window waited for an INJ that never
came. CLK_OUT's last cycle stretched to 1.78 ns and the mean frequency over the last 200 ns read
-3953 ppm, which made that tt run read as not locked. Cut at the last drawn edge the same run
gave locked 1, -34.9 dBc, 1.84 mW and +9.7 ps of residual. The reference is now drawn two
periods past the stop in every deck.

**Ring core codes miss the whole deck's balance.** At the code from the ring core runs the whole
analog deck with the codes held corrected by +59 ps a cycle at tt, +22 ps at ss_hot and +112 ps
at ff_cold (held loop runs), 6, 2 and 12 fine LSB fast. A held run there is not in lock, so the
bench first runs 14 cycles at that code and moves the code by the mean correction, then holds
the code where the correction is about the sampler's measured flip.

**Behavioural ring off its fit.** The development deck's ring was taken to run at 1.0 GHz at
fine 64 with 100.9 uA, but its free run at tt gave 1.0166 GHz at fine 23 with 97.63 uA, about
0.9 % fast, and the settling run then locked 10 codes away from the model. Its nodes slew over
the supply, so the stage current also scales with VDD, and even so the ring ran +0.60 % off its
fit at ss_hot and -0.53 % at ff_cold. The settling run now times a free run of 240 ns first and
scales the stage current from it, and fails if the ring is still 0.2 % off.

**Frequency step during acquisition.** The whole loop steps the frequency at edge 60, while the
code is still acquiring, so that lock can be held for the last microsecond within 2.2 us. In
the fitted settling run the model then settled in 0 ns, because the averaged code never left
its final band, and the comparison had no answer. The settling run is cheap, so its frequency
step now comes after lock (edge 130) and the run goes on to 3.8 us. At tt the code then settled
1000 ns after the step in the settling run and 955 ns in the model (4.7 %).

**Compensated bias taken out again (closed, see Compensated bias with one operating point).** The
bias of a gate voltage over a resistor with a supply feed and a filtered output mirror ("Attempt 3"
above) held the drift to 6.2 to 11.3 % and the jitter estimate to 3.7 ps at tt, but in the
clean-clone CI run the ring core at ff_cold, band 18, started with NBIAS at 0.895 V against 0.674 V
at band 20 and ran at 1.578 GHz with VSP pulled to ground, a second operating point of the bias
that the bands bench's single operating point had not met. The band search then stopped on a band
that ran faster than the one above it. The beta multiplier is back until the new bias has a
start-up that rules that state out, so the drift and the jitter at tt and ff_cold are missed again.

**Second operating point was the filter's memory.** The state of the clean-clone run was not a
second DC solution of the bias. With bias and DAC at codes 16 to 20 at ff_cold, loaded as the
ring core decks load them, every start that ngspice offers (gmin and source stepping, plain
Newton, its transient fallback, .nodeset guesses near full and near zero current) put PBIAS, D
and G on the same values to five digits (1.2016, 1.4522 and 0.7448 V). Only XPC's gate moved. In
those decks, and in the ring core decks of the duty, hand-over, loss-of-reference and loop
benches, gmin and source stepping fail on the latches of the next stages, and ngspice falls back
on a 10 µs transient from wherever the failed steps ended. Behind 13 MΩ (57 µs with XPC's gate)
that transient moved XPC's gate by a sixth of its error: it ended 6 to 13 mV above PBIAS in the
bias and DAC deck (XN1 at 27.7 to 29.6 µA against 31.5 µA), and 144 mV above it in the ring core
deck at band 18 (NBIAS 0.621 V against 0.719 V). Held 0.3 V below PBIAS the same gate gives NBIAS
0.93 V and VSP 0.39 V, the state of the clean-clone run. A transient started there does not stay:
NBIAS came back to 0.870, 0.760 and 0.726 V after 10, 50 and 100 µs, and to 0.7187 V after
300 µs, so within a bench's few hundred nanoseconds it only looks stable (schematic, decks under
build/, ff_cold).

The filter is now 30 µm of xhigh_po (about 220 kΩ) instead of 1750 µm, so its time constant with
XPC's gate is 0.50 µs at ff_cold, 0.55 µs at tt and 0.62 µs at ss_hot, and the fallback's 10 µs
leave about e^-16 of any start. From 0.3 V off, NBIAS was back within 0.1 mV after 5 µs. The
corner moves from about 3 kHz to 290 kHz. A .noise of the VSP diode (bias and DAC alone, at the
1.0 GHz band of each corner) rose by 7 to 24 % at 100 kHz and 2 to 3 % at 1 MHz, and stayed
within 0.01 % at 10 and 40 MHz, where XN1 and the DAC's sinks set it and where the injection no
longer removes the ring's phase noise. In the same runs the 13 MΩ filter sat 25 µV (tt) to 99 µV
(ss_hot) off PBIAS from leakage, which the short filter removes. Note that these mini decks need
`ngbehavior=hsa` as the benches set it, because without it XN1's threshold came out 14 mV lower.

**Start-up held the bias near zero current.** A bias and DAC deck from plain Newton at tt, and from
the transient fallback at ss with 1.89 V and -40 °C, at ff with 1.71 V and -40 °C and at ff with
1.89 V and 125 °C, came to rest with XN1 at 2 to 260 nA. There the supply feed held G at 0.35 to
0.41 V, XNB passed a few nanoamperes, and the kick, a NOR of D, had lifted D to about 0.6 V, where
the NOR was half on (0.40 V) and its 3.4 nA into PBIAS balanced XNB. XNA, with D only 0.23 V above
its source, stayed off, and the loop of D, kick and PBIAS held that state: the higher D went, the
less the kick gave. A first mend sensed G in place of D and left the kick on PBIAS. That start-up
stuck the other way, with the kick on, PBIAS at 0.45 to 0.50 V, D at the supply and XN1 at 0.6 to
0.77 mA, because the kick took the headroom from XNA, whose drain is PBIAS, so G never rose
(plain Newton and the fallback at tt, ss with 1.89 V and -40 °C, ff with 1.71 V and -40 °C).

The kick is now NOR(enb, G) and lifts D through an nfet follower (XSK). G is set by the feed alone
without current (0.35 to 0.41 V) and is XNB's gate voltage in operation (0.67 to 0.76 V over the
corners and crossings). XSN2 is cut like XNB, so the kick falls where XNB begins to conduct, and
there the resistor already carries most of the working current, so the core goes on without it.
XSK, with D above its gate, is off in operation, and the kick sits at 3 to 27 mV.

**Compensated bias with one operating point.** `make bias-check` (grove_edge.bias_check, outside
CI) runs the bias with one DAC copy at each of codes 0, 16, 18, 20, 31, 32, 48 and 63, each
loaded as in the ring core decks, from eleven starts at the three corners, the four crossings and
the other supply end of ss and ff at -40 and 125 °C, and takes the start-up from EN at the three
corners. Every start came to the same state within 0.12 % (bias node voltages, XN1's current,
each DAC diode's current and starve voltages), including the transient fallback and the guesses
near full current, near none and at the stuck state above (schematic, run of the final netlist).

| condition | XN1 current | worst spread over the starts | kick at most |
|---|---|---|---|
| tt | 26.07 µA | 0.064 % | 6.3 mV |
| ss_hot | 21.71 µA | 0.026 % | 8.6 mV |
| ff_cold | 31.52 µA | 0.044 % | 3.3 mV |
| ss_cold | 25.56 µA | 0.018 % | 0.4 mV |
| ff_hot_low | 30.77 µA | 0.034 % | 9.7 mV |
| ss_fast_passives | 33.25 µA | 0.027 % | 4.8 mV |
| ff_slow_passives | 21.33 µA | 0.104 % | 5.9 mV |
| ss, 1.89 V, -40 °C | 22.77 µA | 0.114 % | 5.3 mV |
| ss, 1.89 V, 125 °C | 18.53 µA | 0.024 % | 29.1 mV |
| ff, 1.71 V, -40 °C | 35.12 µA | 0.110 % | 2.6 mV |
| ff, 1.89 V, 125 °C | 26.70 µA | 0.020 % | 27.3 mV |

The new start-up is slower than the old one, because PBIAS now falls from the supply on XNA's
current alone (about 9 µA into the PBIAS and bypassed filter gates), and at ff_cold the bypass
opens before the core is up, so XPC's gate is left 8.7 mV off and the filter takes it from there.
From EN the DAC's supply current came within 1 % of its final value after 1.30 µs at tt (code
10), 0.99 µs at ss_hot (code 22) and 1.73 µs at ff_cold (code 4), and within 0.1 % after 2.5 µs
and 2.0 µs at tt and ss_hot. At ff_cold it crept by a further 0.25 % between 3 and 8 µs with XPC's
gate already settled. BIAS_CYCLES is now 100 (2.0 µs) in place of 55.

The bands bench on the final netlist (signoff sim, schematic, one run a corner) met the band rows
at every corner, and the held drift is where it was before the bias was taken out (6.22, 11.26
and 6.14 % then, on an earlier tree):

| corner | 1.0 GHz code | held drift | half band step | fine room | drift_margin_pct | CPU |
|---|---|---|---|---|---|---|
| tt | band 10, fine 69 | 6.42 % | 1.51 % | 4.52 % | -4.41 | 348 s |
| ss_hot | band 21, fine 60 | 11.37 % | 0.57 % | 5.44 % | -7.49 | 478 s |
| ff_cold | band 4, fine 42 | 5.98 % | 2.92 % | 4.16 % | -5.74 | 414 s |

The duty bench at ff_cold (signoff sim, nominal sample) searched band 12 and band 4, both of
whose ring core decks reached their operating point through the transient fallback, and ran them
at 1.364 and 0.994 GHz, in line with the bands bench. The model bench at tt stopped in signoff,
because its band table of bands 0, 31 and 63 chose band 12, which does not reach 1.0 GHz within
the fine range (1.006 GHz at fine 127). Run outside signoff with bands 8, 12 and 16 added to its
table (on the netlist with the short filter and the first start-up, whose working point is the
same), it chose band 10, fine 68 and gave a jitter estimate of 3.98 ps at tt (from device noise,
schematic), of which the ring with bias and DAC is 3.37 ps and the fine-code dither 1.93 ps,
lock in 13.07 µs and 906 CPU s. In the logic model the temperature ramp held lock (fine 32 to
120) with the held code's largest slope from these drift runs, 3.1e-4 /K (ss_hot, 1.89 V), in
place of the beta multiplier's (outside signoff).

**Eighth fine bit gave 17 %, not 24 % (tried, not kept).** The eighth bit was to double the
fine span, which with the compensated bias would have left a half span of about 11 %. A fine unit
loads its node even when it is off, though. With the 128 units of bit 7 added (a build of every
block, the logic and the benches on an eight-bit code), the top band at tt fell from 1.689 to
1.403 GHz, 0.94 ps of period for each added unit against 0.47 ps for a unit switched on (band 63),
so the LSB fell from 0.086 to 0.064 % and the span rose only to 16.6 % at tt, 17.2 % at ss_hot and
16.9 % at ff_cold (bands bench, signoff sim, schematic, beta-multiplier bias). The room at the held
code was 7.1, 7.8 and 8.2 %, against the 7.9, 12.4 and 8.5 % that the compensated bias's drift, half
a band step and 1 % need, so no corner fitted. The build also cost elsewhere. The top band at ss_hot
came down to 1.118 GHz, and in a window run at tt (band 23) EARLY flipped between fine 109 and 110
while the spur was least at 105 (-44.94 dBc), 4 LSB off the rule, because the sampler's shadow
follows P1 less closely at the new band. The loop bench at tt locked at fine 107 with -37.3 dBc,
2.17 mW and a shortest pulse of 43.2 %. The seven-bit code stays. A span of 24 % needs a unit that
loads its node less when off (a longer channel at minimum width puts less overlap on the node for
the same channel area) or more DAC current in the top bands, and a retrim of the shadow at the new
bands. Neither was tried.

**Short injected cycle in lock (open).** The shortest CLK_OUT pulse in lock is the injected
cycle's, while every free cycle is within a point of 50 %: in the held loop runs of the clean-clone
CI run the shortest pulse was 42.8 % at tt, 46.3 % at ss_hot and 40.6 % at ff_cold, against
45 %. Three changes have been tried on it. The out_buffer's first stage trips at P1's own
mid-swing ("CLK_OUT high 40 % of a cycle"), which brought the free cycles from 40 to 50 % but
left the injected one short. The INJ pull-down at half its width ("A weaker injected pull-down
did not move the injected fall enough") moved the injected P1 fall by only a few picoseconds and
brought back the carried phase. Trims of the sampler's shadow ("First two lightenings of S2",
"Injected P1 fall still late at balance") move the code at which the loop sits, and the
injected fall still lands 20 to 47 ps from the ring's own at the flips at tt and ff_cold. A fall
that lands on the ring's own edge needs an injected edge that drives stage 2 no sooner than the
ring's own does, which none of these change.

**Sampler wrong far on the slow side (open).** In the model bench's injection decks at tt the
sampler read EARLY = 1 (ring fast) for a ring 99.7 ps slow, while it read 0 at 80.2 ps slow and
flipped between -4.4 ps and 3.7 ps (`signoff sim signoff/grove_edge.toml model --corner tt`,
schematic), so the flip search stopped. The flip is now judged on decisions within 90 ps of
zero error. A loop that starts more than about 90 ps slow could be pushed the wrong way; the
loop bench's presets start fast, and this case is not run.

**Mixed decisions at the flip.** At ff_cold the injection decks read 0, 1, 0 and 1 at errors of
-17.0, 1.1, 2.5 and 3.2 ps, and the flip search stopped. Within a few picoseconds of the flip
the latch's decision is noise, so a mixed span of up to 5 ps now gives the flip at its middle.

**Operating point hung at ss_hot and ff_cold.** In the clean-clone CI run the handover and
loss-of-reference benches at ss_hot and ff_cold, and the bands bench at ff_cold, ran into their
time-outs of 45 and 35 minutes. Gmin and source stepping failed on the top cell (a singular
matrix at the window's node tob, which only gate capacitance holds while INJ_EN is low), and
ngspice's transient operating point then crawled. A 1 GOhm shunt from every node to ground
(`rshunt=1e9`) gives such nodes a path, and with it the operating point of the handover and
loss-of-reference decks at ss_hot converged in dynamic gmin stepping (`signoff sim` runs). The
shunt draws at most about 2 nA a node.

## Layout

**Ring wire twice the estimate.** The schematic carried 10 fF of wire on each ring node. The
drawn ring, extracted by Magic with capacitance only in `signoff run signoff/ring.toml`, has
18.2 fF on P1, 23.7 fF on P2 and 23.5 fF on P3, to ground and to other nets together. About half
of it is the 45 um tracks between their shields, the rest the channel verticals and the logic
rows' buses. P2 and P3 carry more than P1 because the dummies reach them across the channel, as
the taps outside the cell will reach P1. In the ring bench at ss_hot the extracted ring's top
band is 1.20 GHz, against 1.46 GHz for the schematic with no wire in the same bench
(`signoff sim signoff/ring.toml ring --corner ss_hot --schematic`), so it still meets 1.05 GHz.
With 3 fF a node for the routes outside the cell it read 1.165 GHz (`signoff sim
signoff/ring.toml ring --corner ss_hot`). The blocks around the ring paid for the wire instead,
in the notes below.

**Injection pin against the pull-up bus.** In the first placement the INJ line lay at the top of
the channel, and the metal1 that brings XNI's gate up to it ended 0.03 um from the drain bus of
XPI and XPT (Magic, met1.2). Moving INJ would have taken SEL and SELB off the channel's middle,
so the p rows moved up by 0.3 um and the channel lines by 0.15 um, which keeps the pin rows
symmetric about the select lines.

**Ring bench ran twice and lost its figure.** The first ring bench had a .tran line as well as a
control block that ran the analysis, so ngspice in batch mode ran the 82 ns transient twice, and
in the second pass the param measure failed and fmax_ghz had no value (`signoff sim
signoff/ring.toml ring --corner ss_hot`). The transient and its measures now run in the control
block only.

**Starve mirrors in wider fingers than their diodes.** The schematic gave each starve device 32
fingers, one for each width of the coarse DAC's diode, but in ngspice the kit's 32-finger device
behaved like wide fingers, not like 32 copies of the diode. The layout draws the
pfets in 4 um fingers and the nfets in 2 um fingers. Against the 0.5 um nfet diode the drawn
mirror carries 32.5 diode currents at tt, 37.0 at ss_hot and 27.6 at ff_cold (operating points
of unit devices at the corners, 3 uA in the diode), close to what the 32-finger schematic gave
(32.1, 34.2 and 28.1), while true 0.5 um fingers would carry 33.7, 33.4 and 34.2. The bands were
sized on the wide-finger behaviour, so the layout keeps it, and circuits/ring.sp now gives the
drawn finger counts and junctions.

**Band overlap lost at ff_cold.** With the extra node capacitance the fine span at the 1.0 GHz
band fell from 11.3 % to 9.5 % at ff_cold, and the overlap of the two lowest bands from 21.7 % to
0.9 % (`signoff sim signoff/grove_edge.toml bands --corner ff_cold`, extracted ring). The
varactor unit of the fine loads went from 0.55 to 0.68 um, in fine_loads and in the sampler's
copies alike. The span is now 10.8 % at tt, 11.0 % at ss_hot and 11.2 % at ff_cold, the LSB 0.085
to 0.087 %, the overlap 24.9, 34.6 and 16.5 %, and the top band at ss_hot 1.125 GHz (same bench
at each corner).

**Sampler shadow light against the drawn ring.** The shadow's S1 and S2 loads were an eighth of
the schematic ring's, with 10 fF of wire on each node. On the extracted ring the injection decks
at tt found EARLY flipping at about -55 ps of correction instead of near zero, and the loop bench
held the ring 23.5 ps slow at tt (spur -29.9 dBc) and 49.5 ps slow at ff_cold (not locked,
-24.7 dBc). The shadow's wire went from 0.5 to 1.9 fF on S1 and from 0.8 to 2.8 fF on S2, an
eighth of what the extraction and the routes outside the cell add to P1 and P2. The flip then
sat at +2.2 ps at tt (the loop bench's injection decks at the zero-correction code).

**Select lines the length of the cell.** SEL, SELB and INJ first ran the whole width of the
channel like the ring tracks, and carried 13.1, 11.6 and 10.2 fF of the cell's wire, against the
5 fF of wire that the window's SEL drivers were sized for. The three lines now end at the gate
slice, with 7.5, 6.0 and 5.6 fF. At ss_hot that moved the window's opening only from 283 to 278 ps
after P1's rise (injection decks).

**Injection sweep before the window at ss_hot.** With the window opening 283 ps after P1's rise,
the loop bench's first injection deck at ss_hot met a reference that came before the window
opened, so it found 3 injections where 5 were set, and the bench had no sampler flip to hold the
ring at (`signoff sim signoff/grove_edge.toml loop --corner ss_hot`). The ring there ran slower
than the period the sweep was aimed with, which put every aimed error about 60 ps early. A first
deck that loses windows is now run once more with its sweep 60 ps later.

**Locating run lost its windows at ff_cold.** At ff_cold the whole deck ran about 1.6 % faster
than the ring core runs at their code (+160 ps a reference cycle), so each window waited about
0.7 ns for INJ. After the select lines were shortened the timeout set REF_LOST after two
corrections, and the loop, model and loss-of-reference benches had nothing to locate from. A
locating run with too few corrections now runs once more at the code that its first corrections
point to.

**Model bench's band curve on the drawn ring.** The model bench measures bands 0, 12 and 31 and
the band for 1.0 GHz, and fitted the other bands with a monotone cubic through them in log
current, extrapolated past band 31. On the drawn ring at tt the 1.0 GHz band moved from 13 to 15,
and the cubic's end turned over above band 31, so the bench stopped with a band curve that was
not monotonic (`signoff sim signoff/grove_edge.toml model --corner tt`). Beyond the measured bands
the curve now runs straight along its end segments. In the first clean-clone run with the drawn
ring the bench then stopped at tt and ss_hot, because the lowest band ran at 0.49 and 0.40 GHz and
its 20 ns run held 7 periods, where a run that creeps without settling needs 8. The low-band runs
now last 32 ns.

**DAC fault stopped the bands bench.** On the drawn ring the 1.0 GHz band at ss_hot moved from
the lower half of the codes to band 42. The planted DAC fault (top bit at double weight) opens a
gap between bands 31 and 32, and 1.0 GHz fell into it, so the bands bench stopped with no band
reaching 1.0 GHz, and signoff saw an error instead of a failing band_overlap (clean-clone .ci/run,
faults). The bench now gives the band ends and the overlap when no band reaches 1.0 GHz, and
leaves out the runs at the 1.0 GHz band.
