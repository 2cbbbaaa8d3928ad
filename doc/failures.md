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
