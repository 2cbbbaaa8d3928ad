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

**First window after the hand-over comes too late (open).** The waiting window parks the ring
for 2 to 3 ns, long enough for P1 and P3 to settle at the rails, while in oscillation they peak
near 1.5 V. The first transitions after the release start further away, so the first ring
cycle after the INJ edge is about 180 ps longer than the others (INJ to the first P1 rise
0.85 ns instead of 0.67 ns, window tests at tt with the codes held). At the preset of 8 LSB fast
the ring gains only about 80 ps in the ten cycles to the next window, so P1 rises about 200 ps
before INJ instead of 2 d, the injected edge pulls P1 down at 1.16 V, the divider misses that
runt and the terminal count moves one cycle late. Every later window is then refused. A faster
window opening (130 ps from P1 to SEL) did not cure it, because the reference edge itself
arrives while P1 is still rising. Candidate fixes: hold the parked ring at its running levels
(a pull-up that stops near 1.5 V), or park it for less than a stage time by opening the waiting
window only at the last P1 edge before the reference edge.

**No late-side capture (open).** A loop run at tt with the preset 24 LSB fast instead of 8
(`python -m grove_edge.loop --fast-lsb 24`, outside CI) did capture: a window opened in every
cycle and the corrections fell from +36 ps to +1 ps while the fine code rose from 40 to 45 in
0.6 us. As the correction crossed zero the windows failed again, as in the run from 8 LSB fast,
so at the balance point the window still opens too close to the reference edge. The late-side
capture range is near zero, against the 1.2 d of the plan. The zero-correction code (about 45)
is also about 19 LSB faster than the free-running 1.0 GHz code (64), so the injected ring runs
about 2 % slower than the free-running one even in lock.
