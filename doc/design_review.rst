Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and
the plan, and who worked concrete cases through it. A second review of the plan added cases
C1 to C5. This table keeps each finding with its fix and the test or run that covers it. A
finding whose test does not exist yet stays in ``signoff/pending`` under the key named here.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sampler compared P3 with P2, which cross about 0.5 d before P3 reaches its own
       threshold. The loop then parked the ring 0.83 % slow and every injection advanced it by
       about 83 ps, a spur near -21 dBc.
     - serious
     - The sampler compares P3 with a self-biased copy of the gate's input threshold and is
       clocked by SCLK, matched to INJ's arrival at the gate.
     - benches/edge_sampler.sp at tt (schematic) puts the sampler's zero at +1.8 ps of skew
       between P3 and INJ. The loop bench prints residual_ps and spur_dbc (row ref_spur). The
       model bench's sampler_offset_ps is pending (``bench-model``).
   * - R2
     - The first window after enable opened at an arbitrary ring phase. With the reference edge
       within 0.5 d of the opening, P1 fell after 22 to 25 % of a period and the early close
       flipped it again, a runt at start-up and at every return of the reference.
     - serious
     - A waiting window, armed by a falling INJ edge, opens at the next P1 rise and parks the
       ring until INJ. The divider is reloaded once, from that edge.
     - The loop bench starts through a waiting window. Row handover_pulse is pending
       (``bench-handover``).
   * - R3
     - The divider was reloaded by every reference edge during calibration, so counts clipped at
       the target and a ring too fast at every band never raised CAL_FAIL.
     - serious
     - The divider runs free except for the one reload at the waiting window. The detector is
       armed only while injection is on.
     - divider and window circuits. The logic bench case is pending (``bench-logic``).
   * - R4
     - Short BAND counts resolved 3.3 %, more than a band, and two 2.56 us FINE counts left
       about 0.8 %, while longer counts pushed lock time past 20 us.
     - serious
     - BAND counts of 1.1 us, FINE from two 2 us counts aimed 0.8 % fast, TRACK slews the rest.
     - pending: row lock_time and the sequencer (``logic-sequencer``, ``model``).
   * - R5
     - After a timeout the ring ran about 2.8 d late, the next window opened with INJ already
       high and P1 fell after 22 % of a period.
     - serious
     - REF_LOST is set at the first timeout and holds the window shut. A window opens only if
       INJ is still low at the P1 edge that would open it.
     - window circuit. Rows refloss_stop, refloss_pulse and refloss_frequency are pending
       (``bench-refloss``).
   * - R6
     - 15 % of spare band range absorbs a layout factor of only 0.87, while an extracted ring
       runs at 0.45 to 0.8 of its schematic.
     - serious
     - At least 8 fF of wire on each ring node, the schematic's top band at least 1.37 GHz at
       ss_hot and its bottom band at most 0.66 GHz at ff_cold.
     - ring circuit (wire loads). Rows band_low, band_high and band_overlap are pending
       (``bench-bands``, ``layout-ring``).
   * - R7
     - With I0 = 12 Ilsb the lowest band step is 8.3 % and a 6-bit fine span gives at most
       12 % overlap, below 10 % with any DNL.
     - serious
     - 6-bit DAC with I0 about 24 Ilsb, 7-bit fine loads with an LSB of at most 0.1 % and a
       span of at least 12 %.
     - coarse_dac and fine_loads circuits. The bands bench is pending (``bench-bands``).
   * - R8
     - INJ arrived with a 60 ps edge and P3 with a starved ramp, so the gate's delay differed by
       27 to 39 ps between its inputs.
     - moderate
     - INJ reaches the gate through a starved stage that copies stage 3 and its load.
     - edge_gen circuit. In benches/edge_sampler.sp at tt INJ rises in 292 ps and a P3-like
       ring node in 288 ps (20 to 80 %). The gate now switches at 0.739 V for both inputs.
       loop bench residual_ps and spur_dbc at every corner.
   * - R9
     - A close at INJ + 1.5 d left a late-side capture of 1.0 d against a first correction of
       1.32 d.
     - moderate
     - Close from INJ through one starved stage biased from the coarse DAC and a buffer: SEL
       rises 1.6 d and SELB falls 2.0 d after INJ (window runs at tt, codes held, outside CI).
       Two replica stages put SELB low 2.7 d after INJ, after P3 had fallen, which slowed the
       injected ring by 2 % (doc/failures.md). The gate's INJ pull-down is unstarved, so P3
       falls before the close and the ring restarts from the close whatever its phase was. In
       the window runs one window opened in every reference cycle and the corrections settled
       within two cycles from +362 ps (band 23, fine 24) to -77 ps (band 22, fine 64); at fine 76
       the ring was so late that its own P3 edge never formed before the injected one, and it
       still took a window at the same phase every cycle. The loop run starts 8 LSB fast with a
       60 ps phase error.
     - loop bench at every corner (rows lock_typical and lock_corners); the late-side range at
       ss_hot and ff_cold is not run.
   * - R10
     - SEL and SELB from one inverter left a 30 to 50 ps gap with neither input selected, which
       bumped P1 by about 0.3 V every cycle.
     - moderate
     - Make-before-break on the branches that carry the change. The gate has one pull-up and
       one pull-down branch per input, each with its own select device, so a deselected input
       has no path to P1. SEL moves first at every change and SELB follows through an
       inverter about 40 ps later: at the opening P1 is rising from P3 and INJ both low, and
       both pull-up branches conduct for a moment (both selects low); at the close both
       inputs are high and both pull-down branches conduct (both selects high). With both
       selects high at the opening as first built, P1 lost its pull-up mid-rise and the
       divider slipped a count (doc/failures.md).
     - window runs at tt with the codes held, outside CI. The print at ss_hot and ff_cold is
       pending (``bench-handover``).
   * - R11
     - A register write of N or a band while locked moved the ring 1.75 d a cycle.
     - moderate
     - Writes go to shadow registers that take effect through a restart.
     - pending (``logic-registers``).
   * - R12
     - LOCK stayed high while the reference was gone, because the logic's clock had stopped.
     - moderate
     - LOCK is gated with REF_LOST outside the registers.
     - pending (``logic-loss``).
   * - R13
     - Comparing model and transistors over eight edges after a phase step sees only the
       realignment, which any loop gain gets right.
     - moderate
     - A second comparison on the fine code's settling after a 0.5 % frequency step.
     - pending: row model_agreement_frequency (``model``).
   * - R14
     - The planted DAC slip with the top bit at half weight makes an overlap, not a gap.
     - moderate
     - The top bit is planted at double weight.
     - pending (``fault-dac-top-bit``).
   * - C1
     - The band is held after calibration. A beta multiplier's current rises about 1.7 times
       from -40 to 125 C, and a starved ring follows its current, so a die that warms after
       lock walks the fine code onto a rail within a few tens of degrees and only a new band
       search recovers it.
     - serious
     - Budget the drift at a held band over temperature and supply, then compensate the bias
       or step the band while locked.
     - The case holds. The free-running ring block (schematic, tt process, band 7 and fine
       code 72 held) ran at 0.81 GHz at -40 C and 1.24 GHz at 125 C against 1.01 GHz at
       27 C, and moved about 10 % for a 5 % supply step, against a fine span of about 12 %.
       Still open: ``case-held-band-drift``.
   * - C2
     - The falling reference edge that arms the waiting window is asynchronous to P1, so a
       metastable latch can open the window late and cut P1 short.
     - serious
     - The arming passes two flops clocked by P1 before it can open the window.
     - window circuit. The sweep of the arming edge in 1 ps steps is pending
       (``bench-handover``).
   * - C3
     - After one missing edge the sequencer restarts BAND about 1 us later, and the first trial
       code puts the ring near 1.5 GHz, far outside 2 % for 1000 cycles.
     - serious
     - After REF_LOST, band and fine hold with injection off for at least 1000 output cycles
       before BAND starts.
     - pending (``logic-sequencer``, ``bench-logic``).
   * - C4
     - A reference that stops high never starts a timeout, so REF_LOST stays low, and its return
       resumes normal windows at an arbitrary phase.
     - serious
     - The guard that refuses a window at terminal count because INJ is high also sets
       REF_LOST.
     - window run at tt with the codes held and the reference stopping high (outside CI): the
       first guard, a pulse on the P1 edge, never set the flag; the flop that replaced it set
       REF_LOST 0.3 ns after the first missing edge was due. The refloss bench with the
       reference returning at several phases is pending (``bench-refloss``).
   * - C5
     - A reference gap during a FINE count goes unseen because the detector is armed only while
       injection is on, so the fine code lands about 3 % off and the first windows cut P1.
     - serious
     - A detector timed by DIV watches the reference in every state, and calibration restarts
       after any gap.
     - pending (``logic-sequencer``, ``bench-logic``).
