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

**Window opens too late at ss_hot (open).** In the handover run at ss_hot (signoff sim) the
window opened 267 ps (1.6 d) after P1's rise, through the set stage, the latch NAND and the
three-high pull-down of SEL into about 45 fF. The codes of the search left the ring about 2 %
slow there too, so INJ rose 228 ps after P1's rise, before the window opened, in the first
ordinary window of all 13 hand-overs. The gate then switched to an INJ that was already high and
pulled P1 down at the opening instead of at the reference edge. With balanced codes the edge
would come about 450 ps after P1's rise, but the early side of the capture range is then only
about 1.1 d against the plan's 1.2 d. A faster opening (a wider SEL pull-down, or a set stage
clocked from P3's fall one stage earlier) is not built yet.
