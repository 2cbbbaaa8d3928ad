Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and
the plan, and who worked concrete cases through it. A second review of the plan added cases
C1 to C5. This table keeps each finding with its fix and the test or run that covers it. A
finding whose test does not exist yet stays in ``signoff/pending`` under the key named here.
R15 to R28 come from the first transistor loop and from a later reading of the plan, and R35
to R41, R43, R44, R49 and R50 from a reading of the drawn ring, its RTL, its clean-clone CI run
and its held runs.
A row whose run has not been made yet says so.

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
     - Superseded by R15: that sampler balanced the ring 16 LSB slow, and it is gone with
       SCLK.
   * - R2
     - The first window after enable opened at an arbitrary ring phase. With the reference edge
       within 0.5 d of the opening, P1 fell after 22 to 25 % of a period and the early close
       flipped it again, a runt at start-up and at every return of the reference.
     - serious
     - A waiting window, armed by a falling INJ edge, opens at the next P1 rise and parks the
       ring until INJ. The divider is reloaded once, from that edge.
     - handover bench at every corner, injection taken up at 12 ring phases (row
       handover_pulse). The loop bench's runs start through a waiting window.
   * - R3
     - The divider was reloaded by every reference edge during calibration, so counts clipped at
       the target and a ring too fast at every band never raised CAL_FAIL.
     - serious
     - The divider runs free except for the one reload at the waiting window. The detector is
       armed only while injection is on.
     - logic bench cases cal_fail_too_fast and cal_fail_too_slow (row logic_bench).
   * - R4
     - Short BAND counts resolved 3.3 %, more than a band, and two 2.56 us FINE counts left
       about 0.8 %, while longer counts pushed lock time past 20 us.
     - serious
     - BAND counts of 1.1 us, FINE from two 2 us counts aimed 0.8 % fast, TRACK slews the rest.
     - model bench at every corner (row lock_time, worst of N = 8, 9 and 10 from reset);
       logic bench cases lock_n8, lock_n9 and lock_n10.
   * - R5
     - After a timeout the ring ran about 2.8 d late, the next window opened with INJ already
       high and P1 fell after 22 % of a period.
     - serious
     - REF_LOST is set at the first timeout and holds the window shut. A window opens only if
       INJ is still low at the P1 edge that would open it.
     - refloss bench at every corner (rows refloss_stop, refloss_pulse and
       refloss_frequency).
   * - R6
     - 15 % of spare band range absorbs a layout factor of only 0.87, while an extracted ring
       runs at 0.45 to 0.8 of its schematic.
     - serious
     - At least 8 fF of wire on each ring node, the schematic's top band at least 1.37 GHz at
       ss_hot and its bottom band at most 0.66 GHz at ff_cold.
     - bands bench at every corner (rows band_low, band_high and band_overlap), on the extracted
       ring since it was drawn, and row ring_top_band of the drawn ring's own configuration.
   * - R7
     - With I0 = 12 Ilsb the lowest band step is 8.3 % and a 6-bit fine span gives at most
       12 % overlap, below 10 % with any DNL.
     - serious
     - 6-bit DAC with I0 about 24 Ilsb, 7-bit fine loads with an LSB of at most 0.1 % and a
       span of at least 12 %.
     - bands bench at every corner (band_overlap, fine_lsb_pct and fine_dnl_lsb printed). The
       DAC now has I0 of 8 Ilsb, not 24: with 24 units the ring's frequency, which goes as the
       0.36 to 0.6 power of the current, spanned only 2:1 (doc/failures.md, "Band range 2:1
       with I0 of 24 units"), and the fine span covers the larger bottom steps. On the drawn ring
       the span is 10.8 to 11.2 %, short of 12 % (``band-room``).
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
       injected ring by 2 % (doc/failures.md, "Injected ring ran 2 % slow"). The gate's INJ
       pull-down is unstarved, so P3 falls before the close and the ring restarts from the close
       whatever its phase was. In the window runs one window opened in every reference cycle and
       the corrections settled within two cycles from +362 ps (band 23, fine 24) to -77 ps (band
       22, fine 64); at fine 76 the ring was so late that its own P3 edge never formed before
       the injected one, and it still took a window at the same phase every cycle. The loop run
       starts 8 LSB fast with a 60 ps phase error.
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
       divider slipped a count (doc/failures.md, "Advancing corrections slipped the
       divider").
     - handover bench at every corner, which prints the select overlap at the openings and
       closes (sel_overlap_open_min_ps and the like).
   * - R11
     - A register write of N or a band while locked moved the ring 1.75 d a cycle.
     - moderate
     - Writes go to shadow registers that take effect through a restart.
     - logic bench cases write_n_while_locked and write_n_out_of_range.
   * - R12
     - LOCK stayed high while the reference was gone, because the logic's clock had stopped.
     - moderate
     - LOCK is gated with REF_LOST outside the registers.
     - logic bench case reference_loss_and_return (LOCK low while REF_LOST is high).
   * - R13
     - Comparing model and transistors over eight edges after a phase step sees only the
       realignment, which any loop gain gets right.
     - moderate
     - A second comparison on the fine code's settling after a 0.5 % frequency step.
     - row model_agreement_frequency, from the loop bench's settling run against the model.
   * - R14
     - The planted DAC slip with the top bit at half weight makes an overlap, not a gap.
     - moderate
     - The top bit is planted at double weight.
     - fault dac_top_bit (tests/faults/dac_top_bit.patch), which must fail band_overlap.
   * - R15
     - The sampler compared P3 with INJ at the gate's inputs while the gate's injected pull-down
       was unstarved. At its zero the ring balanced 16 fine LSB slow, P1 fell about 90 ps early
       in every reference cycle, and the reference spur was -14.5 dBc at tt.
     - serious
     - The sampler compares P2 after the injected edge with a shadow of the gate's ring branch
       and stage 2, on loads that follow the fine code. The injection branch is sized so that
       at balance the injected P1 fall lands within 20 ps of the ring's own.
     - window runs at every corner (doc/window_runs.md, outside CI): the code where EARLY
       flips against the code of least spur, and the injected P1 fall. Rows ref_spur and
       lock_corners from the loop bench.
   * - R16
     - The logic read EARLY once per CLK50 cycle, every second reference cycle, and signs that
       alternated from cycle to cycle aliased into a constant sign.
     - serious
     - EARLY is captured on both edges of CLK50 and each update sums the two signs.
     - logic bench case alternating_signs (the code stays within one LSB).
   * - R17
     - At ff_cold the sampler balanced about -25 ps from zero correction, because SCLK's
       threshold detector and the sampler's threshold copy switched 25 mV apart.
     - serious
     - Covered by R15: both compared edges pass through copies of the same circuits.
     - window run at ff_cold; row lock_corners at ff_cold.
   * - R18
     - The loop bench found its codes with seven whole-deck runs and took 1739 CPU seconds at
       tt.
     - serious
     - Band and fine code come from runs of bias, coarse_dac, ring and fine_loads with their
       real loads (grove_edge/blocks.py).
     - cpu_s printed by the loop bench at every corner.
   * - R19
     - The first lock detector raised LOCK from sign reversals in cycles without a window.
     - moderate
     - Lock and loss are judged only on reference cycles with a window, and the waiting
       window's sign and the next one are discarded.
     - logic bench cases injection_off (no LOCK) and reference_loss_and_return.
   * - R20
     - A held code ran from 0.81 GHz at -40 C to 1.24 GHz at 125 C, far beyond the fine span.
     - serious
     - A bias temperature coefficient that cancels most of the ring's own, and an eighth fine
       bit if the drift still does not fit in half the fine span.
     - bands bench (held_drift_pct and drift_margin_pct at every corner); logic bench case
       temperature_ramp, which holds lock at the compensated bias's largest held-code slope.
       The budget with the supply step is not met: the compensated bias leaves 6.0 to 11.4 %
       of drift against 4.2 to 5.4 % of room, and an eighth fine bit, built and tried, gave a
       span of 17 % instead of 24 % and was not kept (doc/failures.md, "Compensated bias with
       one operating point", "Eighth fine bit gave 17 %, not 24 %"). Listed in
       signoff/pending.
   * - R21
     - A sampler that looks only at P1's crossing misses the disturbance that the sharp
       injected fall passes on to stage 2.
     - serious
     - Compare after stage 2 (R15), corrections as the reference period less N free ring
       periods, and the sampler's flip shown at the spur minimum.
     - measure.cycle_corrections and its tests; window runs; row ref_spur.
   * - R22
     - A limit cycle of ±2 LSB and a two-sign sum reached 43 ps of correction, over the 30 ps
       that the lock test allows.
     - serious
     - Gains and latency set for a limit cycle of at most ±1 LSB, and shadow loads that follow
       the fine bits.
     - model bench (limit cycle printed at every corner); loop bench residual and spur.
   * - R23
     - With a limit cycle the fine code never stays within one LSB of its mean, so the
       settling time after a frequency step was undefined.
     - serious
     - Settling is judged on the code averaged over 20 updates, within one LSB of its mean over
       the last 40.
     - measure.settling_time_s and its tests; row model_agreement_frequency.
   * - R24
     - Stepping the band in lock as the die heats re-centres the fine code up to 10 LSB off.
     - serious
     - No band step in lock; temperature is held by the bias and the fine span (R20).
     - logic bench case temperature_ramp.
   * - R25
     - A sampler clocked by P1's fall has only 0.7 to 1.5 d before the window closes, so near
       balance it could reset undecided.
     - moderate
     - The sampler is armed by SEL and evaluates until the next rise of P1.
     - window runs print the latch's decision time at the smallest input of each run
       (doc/window_runs.md).
   * - R26
     - On a machine about 2.5 times slower the loop bench hit its own 3600 s time-out and CI
       failed.
     - serious
     - The whole loop simulates at most 2.2 us; no time-out inside a bench is shorter than its
       minutes, which allow a machine three times slower; over 30 CPU minutes a corner, the
       specification's two runs serve.
     - The whole transistor loop took over 30 CPU minutes at tt on a loaded machine, so the
       loop bench runs the two runs at every corner (a behavioural settling run fitted to the
       corner, and the analog deck on transistors started in lock). `make loop` keeps the
       whole loop at tt. CI prints its wall and CPU time.
   * - R27
     - In lock CLK_OUT was high 41 % of a free cycle and 26 % of the injected one.
     - serious
     - The duty bench drives out_buffer from the ring itself, the buffer's first stage trips
       just below P1's own mid-swing, so that a free cycle is high about 51 % of the period
       and the injected one over 45 %, and the loop bench prints the shortest pulse in lock.
     - rows duty_cycle, duty_cycle_mismatch and lock_pulse.
   * - R28
     - The ring's period followed the reference level by 1.4 % through the starve nodes that
       edge_gen shared.
     - serious
     - edge_gen's matched stages take their own starve diodes from the coarse DAC, and VSN and
       VSP carry decoupling.
     - bands bench prints the period with the reference held high and held low; window run
       at tt (doc/window_runs.md). On the drawn ring, read settled, it moves 0.022, 0.009 and
       0.033 % at tt, ss_hot and ff_cold (clean-clone CI run of 92ae690). Read 7 to 48 ns after
       the ring's start it had shown 0.104 % at ff_cold.
   * - R38
     - The model's jitter passed the ring's noise through a full reset at every injection, while
       the injection decks measure a strength of 0.76 at ss_hot (which makes the white FM term
       about 1.2 times and the flicker term 1.6 times larger) and 1.2 to 1.4 at tt and ff_cold.
       .noise ran at one point a decade, so 10 to 50 MHz was a straight line, and about 1.9 ps of
       the 3.22 ps at tt was the fine code's dither from the noiseless model, printed as device
       noise.
     - serious
     - The ring's noise passes the injection at its measured strength, .noise runs at ten points
       a decade or more, and the bench prints the random part (device noise) and the
       deterministic part (dither) apart, each labelled. The row judges their sum.
     - model bench figures jitter_random_ps, jitter_dither_ps and jitter_ps at tt, ss_hot and
       ff_cold, with tests in tests/test_noise.py. In the clean-clone CI run of 63a1fe9: 1.79,
       1.93 and 2.01 ps random (an estimate from device noise), 1.06, 1.99 and 0.85 ps of dither,
       2.08, 2.77 and 2.18 ps in all.
   * - R39
     - The loop bench's held run holds one fine code, so its spur and shortest pulse leave out
       the limit cycle. Half of its sign check could not fail, because the bench itself delays
       the reference, and a flip bracketed only to 40 ps was used without notice, which can move
       the held code by 2 LSB.
     - serious
     - The held run follows the model's locked fine code sequence at its corner, the flip is
       resolved to 10 ps or the bench fails, and only EARLY's sign is checked.
     - loop bench's held run following the model's locked fine code sequence, with
       flip_bracket_ps within 10 ps or the bench fails, and its spur_dbc and min_pulse_pct. Tests
       in tests/test_loop.py and tests/test_injection.py. In the clean-clone CI run of 63a1fe9
       the flip was bracketed to 7.85, 4.90 and 9.41 ps at tt, ss_hot and ff_cold.
   * - R40
     - The clean-clone CI run took 97 minutes and 389 CPU minutes on a fast machine, against 30
       and 180. The ring core decks reached their operating point by ngspice's transient fallback
       at ss_hot and ff_cold (59 s against 13 s with a node shunt), the code searches started
       from a band chosen for the schematic at tt (five runs at ss_hot), each of the 20 duty
       samples repeated the search, and the planted sampler fault reran the whole model bench,
       ISF and .noise included, at three corners. On a 2-core machine CI would not finish in
       120 minutes.
     - serious
     - Operating points converge by stepping, each search starts at the corner's own code, a duty
       sample is one band-stepped deck, the model runs before the noise runs, and a bench stops
       once a planted fault has decided its row.
     - CI's printed CPU and wall time, and each bench's cpu_s at each corner, with CI under
       150 CPU minutes (R49). A duty case runs its band search in one ngspice process rather than
       one band-stepped deck, which took twice the CPU. The clean-clone CI run of 92ae690 took 145
       CPU minutes. The benches' own shares of the plan stay open (``bench-cpu-time``).
   * - R41
     - Failed measurements became values. A settling fit that failed took a ring that crept 3 %
       as settled, a band run with too few falls read 0 and dropped out of the band fit, a failed
       .meas read as a stopped ring, and the duty bench measured at the nearest band even when it
       was more than 2 % from 1.0 GHz.
     - serious
     - A failed measurement fails the run with a message, and the duty bench fails when its band
       is not within 2 % of 1.0 GHz.
     - unit tests with a failed run of each kind in tests/test_blocks.py, tests/test_bands.py,
       tests/test_duty.py, tests/test_loop.py, tests/test_behavioural.py and tests/test_noise.py.
   * - R35
     - EARLY entered the tracking filter's sign sum, integrator, fine register and the lock
       monitor unregistered, landing about 6 ns after a CLK50 edge. An unplaced timing run on
       the kit's slow Liberty gave -9.8 ns of slack at fine[0], -6.5 ns at the integrator and
       -2.7 ns at the state register, and REF_LOST reached the status read path raw. Zero-delay
       simulation cannot show it.
     - serious
     - EARLY is registered on both CLK50 edges and every update sums the two registered signs,
       which adds one reference cycle of latency. REF_LOST reaches the status register only
       through its synchroniser, and LOCK's gate with the raw REF_LOST stays outside every
       register. The extra latency doubled the acquisition gear's runs of equal signs, so a lock
       block that began on the slew missed its reversals. A block now starts again while a run
       of 16 equal signs shows the code slewing, and lock is judged once half a block holds the
       reversals.
     - flow bench figures slack_slow_ns and slack_fast_ns with EARLY's and REF_LOST's input
       delays in the constraints: 0.077 and 0.087 ns (clean-clone CI run of d42c058). The first run
       of the repaired logic missed by 1.5 ns at the slow corner on the half-cycle path from the
       falling-edge sign, so the filter forms both of its outcomes and the sign only selects. Logic bench, with the added latency: limit cycle ±0.5 LSB at
       N = 8, 9 and 10, tracking bandwidth 0.80 MHz, relock 0.94 and 0.96 µs after a 0.5 %
       step (run of a2ded64 outside CI, model).
   * - R36
     - Every restart drove bias_en low for one CLK50 cycle, which stops the ring and the bias.
       After a single missing edge the DAC current took 1.0 to 1.7 µs to recover, far outside
       2 % for 1000 cycles.
     - serious
     - bias_en falls only in IDLE, so a restart leaves the bias and the ring running on the
       held codes until BAND.
     - logic bench cases single_missing_edge and reference_loss_and_return (bias_en high and the
       model's ring within 2 % from the loss until BAND), and the Icarus testbench.
   * - R37
     - A reference gap of 1 to 6 cycles during BAND or FINE never restarted the sequencer. A
       gap of 5 cycles in the second FINE count put the fine code 22 LSB off.
     - serious
     - A missing reference edge stretches one CLK50 cycle, which then holds more DIV edges than
       the others. The sequencer tracks the fewest and most DIV edges a CLK50 cycle over each
       count, and takes the count again when they differ by two or more, which every gap of two
       cycles or more gives with the ring near its aim. A count of silent DIV edges was tried
       first: in a short simulation of the detector it caught a gap of two cycles at 94 MHz of
       DIV only four times in five while a ring 7 % fast already tripped it, and a heartbeat on
       both CLK50 edges aliased at low bands.
     - logic bench cases gap_2_in_fine, gap_4_in_fine and gap_6_in_fine: the code lands within
       one count's resolution (6.2 LSB) of its aim, where a copy without the repeat gave 83 and
       100 against 71.4 and no calibration at all for 6 cycles (runs of a2ded64 outside CI,
       model).
   * - R43
     - Dead-zone values 2 and 3 froze the filter, since a two-sign sum never exceeds 2, and the
       discard of the waiting window's sign had no case that would fail without it.
     - moderate
     - The dead zone is one bit, and a write above 1 is refused with the error bit, as N is.
     - Icarus testbench case "a dead zone over 1 is refused with the error bit", logic bench
       cases write_n_out_of_range (N = 11, 7, 0 and 15 and dead zones 2 and 3, each refused)
       and waiting_sign_discarded, which failed on a copy that counted the waiting window's
       sign (code 57 to 58) and passes on the design.
   * - R44
     - The logic bench's band table and fine gain were the plan's figures, its sampler offset
       (1.8 ps) came from a bench that was removed, and its temperature slope from an earlier
       schematic.
     - moderate
     - The bench takes its bands, fine gain, sampler offset and injection strength from the
       model bench at tt and its temperature slope from the bands bench's held code at tt and
       1.89 V, all in the clean-clone CI run of b4ed51f on the extracted ring, each named in the
       code.
     - reading of the bench. With these figures temperature_ramp and gap_during_calibration
       miss and are listed in ``signoff/pending`` (``logic-temperature_ramp``,
       ``logic-gap_during_calibration``).
   * - R49
     - The CI budget of 180 CPU minutes left out the plan's own machine factor. The Benches table
       at three corners with the faults comes to about 165 to 180 CPU minutes, and to 250 to 270
       on a 2-core machine three times slower, against 120 minutes of wall time.
     - serious
     - CI stays under 150 CPU minutes on the machine that runs it. The window runs, the
       crossings, the arming sweep and the sampler's mismatch run are make targets outside CI,
       and their results are recorded.
     - CI's printed CPU and wall time, and each bench's cpu_s at each corner, under 150 CPU
       minutes in all. The clean-clone CI runs of 92ae690 and 92dab79 took 145 and 120 CPU minutes
       and 30 and 25 minutes of wall time on eight cores (189 and 41 for 63a1fe9).
   * - R50
     - The loop bench judged lock_pulse from the first injection to the end of the held run,
       across its own 100 ps reference phase step. Read from the clean-clone held runs, the
       shortest CLK_OUT pulse before the step was 47.1 % at tt, 48.9 % at ss_hot and 45.7 % at
       ff_cold. The 45.09 % and 42.58 % that the bench printed at tt and ff_cold are the cycles
       of the step, which shortens one cycle by about the step times the injection strength in
       any injection-locked ring, and those cycles are not in lock by the plan's own definition
       (a correction over 30 ps).
     - moderate
     - lock_pulse is judged over the cycles in lock before the phase step, and the step's cycles
       are printed apart as step_min_pulse_pct. The limit stays at 45 %.
     - loop bench figures min_pulse_pct (cycles in lock before the phase step) and
       step_min_pulse_pct at tt, ss_hot and ff_cold: 46.3, 49.0 and 45.4 % before the step and
       45.0, 48.8 and 43.6 % in its cycles in the clean-clone CI run of 63a1fe9.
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
       The bands bench prints the drift of the held code at each corner, and the logic
       bench's temperature_ramp case ramps over the whole range. See R20.
   * - C2
     - The falling reference edge that arms the waiting window is asynchronous to P1, so a
       metastable latch can open the window late and cut P1 short.
     - serious
     - The arming passes two flops clocked by P1 before it can open the window.
     - handover bench at every corner, injection enabled at 12 ring phases. The sweep of the
       arming edge in 1 ps steps across the arming flop's aperture (make arming-sweep, outside
       CI) ran at ss_hot only: the flop's clock-to-output grew from 581 to 685 ps at the edge
       of its aperture, and every run opened the window 225 ps after the same P1 rise with
       the shortest pulse at 48.9 % (Window runs, "Arming sweep").
   * - C3
     - After one missing edge the sequencer restarts BAND about 1 us later, and the first trial
       code puts the ring near 1.5 GHz, far outside 2 % for 1000 cycles.
     - serious
     - After REF_LOST, band and fine hold with injection off for at least 1000 output cycles
       before BAND starts.
     - The sequencer restarts at BIAS, which holds band and fine with injection off and the bias
       on (R36) for 100 CLK50 cycles (2 µs, 2000 output cycles) before BAND. Logic bench case
       single_missing_edge; refloss bench row refloss_frequency.
   * - C4
     - A reference that stops high never starts a timeout, so REF_LOST stays low, and its return
       resumes normal windows at an arbitrary phase.
     - serious
     - The guard that refuses a window at terminal count because INJ is high also sets
       REF_LOST.
     - window run at tt with the codes held and the reference stopping high (outside CI): the
       first guard, a pulse on the P1 edge, never set the flag; the flop that replaced it set
       REF_LOST 0.3 ns after the first missing edge was due. The refloss bench stops the
       reference high and low at every corner.
   * - C5
     - A reference gap during a FINE count goes unseen because the detector is armed only while
       injection is on, so the fine code lands about 3 % off and the first windows cut P1.
     - serious
     - A detector timed by DIV watches the reference in every state, and calibration restarts
       after any gap.
     - logic bench case gap_during_calibration (a listed miss, see R44), and for short gaps
       R37's cases.
   * - T1
     - Each logic-interface kit buffer drove its input's own name in lower case, one node in
       ngspice, so a logic buf_1 held BIAS_EN at 0.13 VDDD.
     - serious
     - Nets renamed apart from ports, ring's EN decoupled.
     - row port_levels, netlist test
   * - T2
     - A parked ring restarted 38 to 51 ps late, so the first ordinary window cut CLK_OUT to
       42.6 % on frequency.
     - moderate
     - edge_gen speeds INJ under RELOAD; decks settle with two injections; out_buffer
       pfet 1.1 µm.
     - rows handover_on_frequency, lock_pulse
