# grove-edge datasheet

grove-edge is a 1.0 GHz transmit clock multiplier for the transmitter of a 2 Gb/s half-rate
serial link on SKY130. It multiplies a 100 MHz reference by N = 8, 9 or 10. A three-stage
current-starved ring oscillator is realigned to the reference once in every reference cycle by
gated edge injection: in the last ring cycle before a reference edge a window opens, the ring's
first stage stops following its own feedback and takes the clean reference edge instead, and the
window closes again before that edge comes round the ring. Ring noise is therefore corrected every
10 ns instead of being integrated for the tenth of the reference that a charge-pump loop allows.

Two loops in the logic keep the free-running ring close to N times the reference, so that every
correction stays small. At start-up a band loop picks one of 64 coarse currents and then a fine
code from counts of the divided ring, with injection off. In operation a bang-bang tracking loop
moves the 7-bit fine code on the sign of each correction, which a sampler reads by comparing the
ring after the injected edge with a shadow of the ring's own edge. The logic is synthesisable
SystemVerilog clocked at 50 MHz by the halved reference.

Every figure below names the run that made it and whether it comes from the model, the
schematic or an extracted layout. The ring with its injection gate is the one drawn block. Every
bench simulates its extraction (capacitance only) together with the schematics of the other
blocks.

## Block diagram

```
 REF_IN -> edge_gen -+- INJ (ring-matched stage) ----------> window --SEL/SELB--+
   P2 (window cycle) -> sampler <-- shadow of gate, stage 2 +    ^  ^            |
                     +- CLK50 ------------+                 |    |  TC           v
 bias -> coarse_dac -- VSN/VSP ---------> | -------------> ring (gate, 3 stages) -> P1 -> out_buffer -> CLK_OUT
            ^ band[5:0]   fine_loads <-- fine[6:0]          |
            |                             |                 +-> divider (/8,9,10) -> DIV, TC
 logic (CLK50): sequencer, band search, DIV counter, tracking filter, lock, registers
            <- EARLY, DIV, REF_LOST        -> band, fine, nsel, inj_en, loss_clr, bias_en
```

| Block | Circuit | Function |
|---|---|---|
| bias | circuits/bias.sp | gate voltage over a resistor with a supply feed, filtered into the output mirror; start-up; off while BIAS_EN is low |
| coarse_dac | circuits/coarse_dac.sp | 6-bit current DAC (I = (8 + code) Ilsb) into the starve diodes VSN/VSP, and a second pair for edge_gen |
| ring | circuits/ring.sp | NAND injection gate and two NAND-gated starved stages, dummies for equal tap loads |
| fine_loads | circuits/fine_loads.sp | 7-bit switched MOS loads, split over P1 to P3 |
| edge_gen | circuits/edge_gen.sp | INJ through a stage that copies stage 3 and its load, with its rise sped up while RELOAD is high; CLK50 toggled on the falling reference edge |
| window | circuits/window.sp | window latch with waiting mode, INJ-low guard, close replica, timeout and missing-edge detector |
| divider | circuits/divider.sp | TSPC divide by 8, 9 or 10 with terminal count and one reload |
| sampler | circuits/sampler.sp | shadow of the gate's ring branch and stage 2, StrongARM and SR latch armed by SEL |
| out_buffer | circuits/out_buffer.sp | tapered inverter chain into the serializer's clock pins |

## Ports

The analog top cell is `grove_edge` in circuits/grove_edge.sp, and the logic is
`grove_edge_logic` in rtl/grove_edge_logic.sv. The chip team joins the two with the code and
control wires below, each entering the analog cell through a kit buffer on VDDD.

| Port | Cell | Direction | Description |
|---|---|---|---|
| VDDA, VDDD, VSS | grove_edge | supply | analog and logic-interface supplies, 1.8 V ±5 % |
| REF_IN | grove_edge | in | 100 MHz reference, CMOS level |
| CLK_OUT | grove_edge | out | 0.8, 0.9 or 1.0 GHz into the serializer's clock pins |
| B5 to B0, F6 to F0, NSEL1, NSEL0 | grove_edge | in | band, fine code and divide ratio (N − 8) from the logic |
| INJ_EN, LOSS_CLR, BIAS_EN | grove_edge | in | injection enable, REF_LOST clear, bias enable from the logic |
| EARLY, DIV, CLK50, REF_LOST | grove_edge | out | sampler's sign, divided ring, logic clock, missing-reference flag |
| clk50, rst_n | grove_edge_logic | in | logic clock from CLK50, asynchronous reset released synchronously |
| early, div, ref_lost | grove_edge_logic | in | from the analog cell |
| band, fine, nsel, inj_en, loss_clr, bias_en | grove_edge_logic | out | to the analog cell |
| sck, cs_n, sdi, sdo | grove_edge_logic | in, in, in, out | register port |
| lock, cal_fail | grove_edge_logic | out | status; lock is gated with REF_LOST outside the registers |

## Operation

After reset the sequencer turns the bias on and waits in BIAS, then finds the band by successive
approximation on counts of DIV through a Gray counter, and the fine code from two 2 µs counts
aimed 0.8 % fast, all with the window closed. The search keeps the band just below its aim,
unless the fine code can't reach 1.0 GHz from there (near the bottom a band step is wider than
half the fine span), and then the nearer of that band and the one above, which it has always
counted too. It then enables injection. The first window is a
waiting window: it is armed by a falling reference edge, opens at the next rise of P1 and parks
the ring with P1 high until INJ rises, so the ring's phase at hand-over does not matter. A parked
ring starts from the rails and restarts later after INJ than an injected one, so while RELOAD
marks the waiting window edge_gen speeds INJ's rise, which puts the restart about 10 ps ahead of
an injected one (hand-over runs outside CI). From then on the divider's terminal count opens one window in every reference cycle, and the tracking
filter (TRACK, then LOCKED) moves the fine code on the sum of the two signs that each CLK50 cycle
brings. In lock the injected cycle's high time is about 4 % of a period shorter than a free
cycle's; out_buffer's first stage trips just below P1's mid-swing, so a free cycle is high 51.0 to
52.2 % of the period and the injected one 46.1 % or more (duty and loop benches, clean-clone CI
run of 465f9f8).

If a reference edge is missing, the window's timeout closes the window and raises REF_LOST at
once, so injection stops and the ring runs free on its held codes. The output cycle that holds
the missing edge is stretched, to 1.67 ns at tt, 1.92 ns at ss_hot and 1.57 ns at ff_cold, because
P1 stays high while the open window waits for INJ until the timeout closes it (CLK_OUT rise to
rise in the loss-of-reference bench's stop_low case, clean-clone CI run of 465f9f8). LOCK falls with REF_LOST. When
the reference returns, the sequencer pulses loss_clr and starts again at BIAS. A restart keeps the
bias and the ring running on the held codes (BIAS_EN falls only when ENABLE is cleared), so the
ring stays within 2 % of its frequency until the band search begins 2 µs later. Calibration that
ends with the fine code on a rail (a ring too fast or too slow at every band) raises CAL_FAIL, and
a fine code that reaches a rail while tracking starts a restart.

The reference also times the calibration counts, so a gap during BAND or FINE would stretch a
count. A missing reference edge stretches one CLK50 cycle, and with the ring near its aim a gap of
two cycles or more puts at least two DIV edges more into that cycle than into the fewest of the
count. The sequencer then takes the count again. A gap of one cycle can move the fine code by
about one count's worth (6 LSB at tt), which tracking removes, and a gap longer than about eight
DIV edges restarts the sequencer from BIAS.

Note that the band never steps while locked, because a band step measured by the counts is known
only to about 5 fine LSB. The held code must therefore cover the drift of temperature and supply
(see Open items).

## Integration

- Supplies: VDDA feeds the analog blocks and VDDD the kit buffers between the logic and the
  analog cell. Both are 1.8 V ±5 %. The analog blocks draw about 2.1 to 2.4 mW in lock (see
  Results).
- Reference: 100 MHz, CMOS levels, driven into REF_IN by a kit buffer or an equal driver. The
  ring takes the reference's rising edge, and CLK50 toggles on its falling edge.
- Load: CLK_OUT is sized for the clock pins of the 2:1 serializer (two sky130_fd_sc_hd__dfxtp_1,
  two sky130_fd_sc_hd__dlxtp_1 and one sky130_fd_sc_hd__mux2_1 select) and 30 fF of wire. A
  larger load needs a further buffer stage.
- Logic: grove_edge_logic runs on CLK50 from the analog cell and is reset by rst_n. Its outputs
  must reach the analog cell's code and control inputs directly, without retiming, because the
  tracking filter's latency is part of its limit cycle. Each input is the input of one kit buffer
  in the analog cell, so an ordinary output cell can drive it. BIAS_EN's buffer is a
  sky130_fd_sc_hd__buf_16, because it drives the ring's enable devices and 5 pF of decoupling
  that keep the ring's own switching off EN. Driven from a sky130_fd_sc_hd__buf_1, every net
  behind these buffers reaches within 1 % of each rail within 10 ns (ports bench).
- Start-up: from reset the loop locks within 20 us (model, worst of N = 8, 9 and 10). The bias
  brings the DAC's current within 1 % of its final value 1.0 to 1.7 us after BIAS_EN, and the
  BIAS state waits 2.0 us (100 CLK50 cycles). BIAS_EN then stays high through every restart.
- Temperature: the band is found once at start-up and never steps in lock. The bias current
  falls with temperature to cancel most of the ring's own coefficient, so a held code moves by
  6.0 to 18.3 % over -40 to 125 C and 1.71 to 1.89 V (bands bench, drawn ring), most of it with
  the supply. At 1.89 V alone the held code at tt moves 5.5 % from -40 to 125 C, more than the
  fine code's room, so the logic bench's temperature ramp with that slope loses lock near 85 C
  (a listed miss). The full drift with the supply step, half a band step and 1 % of margin does
  not fit in half the fine span at any corner (see Open items).

## Layout

The ring cell (`ring`, built by `make layout` from layout/ring.tcl, a Magic script) is 45.1 by
26.8 um, 1210 um² in signoff's figure. It holds the injection gate, the two starved stages and
the dummies of circuits/ring.sp and nothing else. Its 11 ports are labelled on metal in the top
cell, the supplies on the metal1 rails and the rest on metal2 at the left edge.

![Ring layout](plots/ring_layout.png)

The gate slice sits at the left, then stage 2, stage 3 and the dummies. In each slice the starve
pfet lies under the VDD tap and the starve nfet over the VSS tap, and the logic rows face a
channel of 12 horizontal metal2 lines in the middle. Each stage sends its output down one metal1
line across the whole channel and takes its input from the channel the same way. The layout
keeps the ring's symmetry in three ways:

- P1, P2 and P3 run the full width of the cell, each between two VSS shields, so the three nodes
  have the same track and the same neighbours.
- The two branches of the gate are mirrored about the slice's centre line, and P1 leaves by two
  mirrored lines, so both branches load it alike.
- SEL and SELB straddle the middle of the channel and end at the gate slice at the same length,
  so each reaches its p and n gates at mirrored places.

The extraction puts 18.1 fF of wire on P1, 22.7 fF on P2 and 22.8 fF on P3, to ground and to other
nets together, against the 10 fF a node that the schematic carried. P2 and P3 carry more because
the dummies reach them across the channel, as the taps outside the cell reach P1. The routes from
the ring's ports to the fine loads, the sampler and the other taps are not drawn, and the top
cell carries 3 fF a node for them. The fine loads' varactor unit and the sampler shadow's wire
were resized for the drawn ring (Design failures, "Layout").

The cell passes the kit's KLayout DRC deck and Magic's rules with no error, and LVS in Magic and
netgen matches its 37 devices and 11 ports (`signoff run signoff/ring.toml`). Its own
specification row, ring_top_band, runs the extracted ring with the schematic bias, the coarse
DAC at code 63 and the fine loads at code 0 (benches/ring.sp), and must reach 1.05 GHz at every
corner (see Results).

## Logic implementation

`make flow` takes the logic through the stock OpenROAD flow (OpenROAD-flow-scripts on the
sky130hd platform, SystemVerilog read by Yosys's read_slang) with the kit's slow
(ss, 100 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty loaded together, from flow/config.mk
and flow/grove_edge_logic.sdc. The constraints are those a chip team must keep when it places
the logic:

| Constraint | Value | Reason |
|---|---|---|
| clk50 | 20 ns, both edges used | CLK50 from the halved reference |
| div | 4.1 ns | the top band at ff_cold (1.944 GHz) divided by 8 |
| EARLY, REF_LOST input delay | 5 to 7 ns after either CLK50 edge | the sampler decides about 1 ns after the rising reference edge |
| SCK, CS_N, SDI input delay | up to 10 ns, no hold check | oversampled through two-flop synchronisers |
| outputs | settled 3 ns after CLK50 rises (17 ns output delay) | the codes must settle before the next window |
| REF_LOST to LOCK | 3 ns through the gate | LOCK falls with REF_LOST with no register, because CLK50 stops with the reference |
| clk50 and div crossings | one DIV period, no hold check | every crossing enters a two-flop synchroniser, and the Gray bus has one bit in flight |
| derate | 0.95 early, 1.05 late | |

The flow bench in the clean-clone CI run of 20b7a20 routed with no violation, with 0.077 ns of
worst slack at the slow corner (a code output's path against its 3 ns) and 0.087 ns at the fast
corner (hold). Synthesis gave 2964 cells and 24,863 µm² of cell area, placed
at 30 % utilisation. The flow's power at the fast corner, with DIV clocked at its fastest
243 MHz, is 2.49 mW, an upper bound on the logic's power in lock, where DIV runs at 100 MHz.

## Registers

The logic holds its settings in a small register block behind a four-wire serial port (SCK, CS_N,
SDI, SDO). CLK50 oversamples the port, so SCK may run at up to 5 MHz. A frame is 16 bits, sent MSB
first while CS_N is low, and SDI is sampled on the rising edge of SCK:

| Bits | Field |
|---|---|
| 15 | 1 for a write, 0 for a read |
| 14:12 | zero |
| 11:8 | address |
| 7:0 | data to write (ignored on a read) |

On a read the logic drives the register's byte on SDO, MSB first, changing it after each falling
edge of SCK in the data phase, so the host samples it on the rising edges of bits 7 to 0. SDO is
low outside the data phase of a read.

Writes land in shadow registers. The loop keeps running on the active copy until a restart, which
passes through BIAS with the window closed and only then copies every shadow register to the
active one. A write of 1 to RESTART starts such a restart, and so do a reset, the return of a lost
reference and a fine code on its rail. As an example, to move a locked loop from N = 10 to N = 9
we write 0x19 to CONTROL (the loop stays locked at N = 10), then 0x01 to COMMAND: injection stops,
N changes, and the sequencer calibrates and locks again at 0.9 GHz.

A write to CONTROL with N outside 8 to 10, or to DEAD_ZONE with a value over 1, is refused as a
whole. The old value is kept and the ERROR bit in STATUS is set until a write of 1 to
CLEAR_ERROR.

| Address | Name | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0 | CONTROL | 3:0 N | shadow | 10 | divide ratio, 8 to 10 |
| | | 4 ENABLE | shadow | 1 | 0 holds the logic idle with bias and injection off |
| | | 5 OVERRIDE | shadow | 0 | 1 skips BAND and FINE and starts TRACK from BAND_OVERRIDE and FINE_OVERRIDE |
| 1 | BAND_OVERRIDE | 5:0 | shadow | 32 | band code used with OVERRIDE |
| 2 | FINE_OVERRIDE | 6:0 | shadow | 64 | fine code used with OVERRIDE |
| 3 | GAINS | 3:0 INTEGRAL | shadow | 1 | integral step in LOCKED, in 1/16 LSB for each unit of the filter's error (TRACK uses 16 times this) |
| | | 7:4 PROPORTIONAL | shadow | 0 | proportional step in 1/16 LSB for each unit of the filter's error |
| 4 | DEAD_ZONE | 0 | shadow | 1 | the sum of two signs must exceed this before the filter moves (0 or 1) |
| 5 | LOCK_REVERSALS | 5:0 | shadow | 4 | sign reversals needed within a block of 32 valid signs, judged from its 16th, to raise LOCK |
| 6 | LOSS_RUN | 6:0 | shadow | 64 | equal signs in a row that drop LOCK (0 turns this test off) |
| 7 | COMMAND | 0 RESTART, 1 CLEAR_ERROR | write | 0 | self-clearing |
| 8 | STATUS | 2:0 STATE, 3 LOCK, 4 CAL_FAIL, 5 REF_LOST, 6 ERROR | read | | live status |
| 9 | BAND | 5:0 | read | | band code in use |
| 10 | FINE | 6:0 | read | | fine code in use |
| 11 | N | 3:0 | read | | divide ratio in use |

Reads of addresses 0 to 6 return the shadow registers. STATE reads 0 for IDLE, 1 BIAS, 2 BAND,
3 FINE, 4 TRACK, 5 LOCKED and 6 for the calibration failure that raises CAL_FAIL.

Every reset value is a parameter of rtl/grove_edge_logic.sv (RESET_N_SEL as N − 8, RESET_ENABLE,
RESET_OVERRIDE, RESET_BAND, RESET_FINE, RESET_INTEGRAL_GAIN, RESET_PROPORTIONAL_GAIN,
RESET_DEAD_ZONE, RESET_LOCK_REVERSALS, RESET_LOSS_RUN), so a simulation can start in TRACK at
preset codes without serial traffic. The table gives the values that the design uses.

The logic has no window signal of its own. It counts a reference cycle as having had a window
when inj_en is high, the first three signs after inj_en rose are past (the held one, the waiting
window's and the one after it) and the synchronised REF_LOST is low. Only those signs reach the
filter and the lock judgement.

EARLY lands about 6 ns after each CLK50 edge, so the filter registers it on both edges, and each
update sums the two signs registered since the last one (+1 for EARLY, −1 otherwise) and takes
the dead zone off the sum. The register adds one reference cycle to the loop's latency. It has two gears. While LOCK is high, the integral moves by INTEGRAL/16
LSB times the result. While LOCK is low in TRACK, both before LOCK first rises and after a loss of
lock, it moves by 16 times that. With the reset values the code therefore moves 1 LSB in an update
where both signs agree in TRACK and 1/16 LSB in LOCKED, and holds when they differ. The fast gear
crosses the calibration's offset of about 8 LSB in about 10 updates, and the slow gear sets the
tracking bandwidth. One write of GAINS sets both gears.

A block of the lock judgement starts again while 16 equal signs in a row show the code still
slewing, so the first block after an acquisition holds only its limit cycle, and LOCK can rise
once half a block holds LOCK_REVERSALS reversals. After a 0.5 % reference step the model relocks
within 1 µs (logic bench, relock_after_step_up and relock_after_step_down).

LOSS_RUN must let the slow gear cross at least one code without dropping LOCK. At 1/16 LSB that
takes 16 updates (32 signs) whatever the size of the disturbance, so the reset value of 64 leaves
a factor of two. A longer run would delay the fast gear after a large step. The plan had a loss
run of 32 equal signs, which the slow gear can't meet.

A sign loop slews the code at a fixed rate, so its response to a step measures that rate, not a
bandwidth. We quote the tracking bandwidth the way a bang-bang loop is usually characterised: the
reference frequency is modulated by a sine of one fine LSB peak, the fundamental of the fine code
in lock is compared with a code that would follow exactly, and the bandwidth is the rate at which
that gain falls to −3 dB, interpolated between 0.1 and 2 MHz. The run-length test is off during
the sweep (LOSS_RUN = 0), because near the corner the code slews for up to half a period.

## Results

The figures are from the signoff runs of .ci/run on a clean clone of commit 465f9f8. Every bench simulates the ring's extraction (capacitance only) with the
other blocks' schematics. The loop's lock, spur, power, pulse, residual and phase-step comparison
are the held run's, on transistors, with the fine code stepped through the model's locked
sequence at that corner, and the frequency-step comparison is the settling run's, with the
behavioural ring fitted to the corner. Jitter, lock time and bandwidth come from the model bench,
whose blocks are measured on the extracted ring. The random part of the jitter is an estimate from
device noise, and the dither is the fine code's deterministic part from the noiseless model. The
ring bench of the drawn ring's own configuration (`signoff run signoff/ring.toml`) gives its top
band.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band for 1.0 GHz, fine code of the ring core runs (loop bench) | 17, 49 | 42, 63 | 9, 55 |
| Fine codes of the held run (model's locked sequence) | 60 to 61 | 61 to 62 | 72 to 73 |
| Sampler's flip (injection decks), ps of correction | -0.20 | +57.68 | -2.34 |
| Bracket of the sampler's flip, ps | 8.26 | 7.47 | 2.05 |
| Injection strength | 1.20 | 0.75 | 1.40 |
| locked (both runs) | 1 | 0 | 1 |
| Mean correction in lock, ps | -1.1 | +44.4 | -1.9 |
| Reference spur, dBc | -41.10 | -26.78 | -39.03 |
| Analog power in lock, mW | 2.16 | 2.07 | 2.36 |
| Shortest CLK_OUT pulse in lock before the phase step, % of period | 47.8 | 47.5 | 46.1 |
| Shortest CLK_OUT pulse in the phase step's cycles, % of period | 46.2 | 47.5 | 42.9 |
| Phase-step agreement with the model, % of step | 8.9 | 40.4 | 17.1 |
| Frequency-step agreement with the model, % of settling time | 0.53 | 3.54 | 9.29 |
| Top band of the ring alone (ring bench, fine 0), GHz | 1.459 | 1.128 | 1.936 |
| Lowest band, GHz | 0.456 | 0.396 | 0.548 |
| Highest band, GHz | 1.464 | 1.130 | 1.948 |
| Least band overlap, % | 25.5 | 35.0 | 16.7 |
| Fine span at the 1.0 GHz band, settled, % | 10.8 | 11.1 | 11.1 |
| Fine LSB, % of f | 0.084 | 0.087 | 0.087 |
| Held-code drift over temperature and supply, % | 8.27 | 18.36 | 6.07 |
| Period change, reference held high against low, settled, % | 0.022 | 0.010 | 0.035 |
| Duty cycle into the serializer load, % | 50.95 | 52.16 | 50.99 |
| Duty cycle, 20 mismatch samples, % | 49.0 to 52.15 |  |  |
| Shortest pulse at hand-over (12 phases, ring core's code), % | 48.3 | 47.6 | 47.8 |
| Fine code where the whole deck's free ring runs at 1.0 GHz | 60 | 67 | 72 |
| Shortest pulse at hand-over there (6 phases), % | 48.7 | 47.8 | 48.4 |
| Reference cycles to stop injection after a missing edge | 1 | 1 | 1 |
| Shortest pulse in lock before a loss of reference, % | 47.8 | 47.1 | 46.6 |
| Frequency deviation over 1000 cycles without reference, worst mean over a block of 50 cycles, % | 1.31 | 1.81 | 1.15 |
| Random jitter 100 kHz to 50 MHz, ps rms (estimate from device noise) | 1.80 | 1.97 | 1.98 |
| Dither of the fine code 100 kHz to 50 MHz (model), ps rms | 1.09 | 2.56 | 0.73 |
| Jitter, random and dither in power, ps rms | 2.10 | 3.23 | 2.11 |
| Lock time from reset, worst of N = 8, 9, 10 (model), us | 13.68 | 13.70 | 13.81 |
| Tracking bandwidth (model), MHz | 0.78 | 0.73 | 0.68 |
| Least level of the code and control nets behind the kit buffers, driven by a buf_1 (ports bench), % of VDDD | 99.77 | 99.20 | 99.89 |

The logic bench closes the RTL in cocotb around the z-domain model, with the ring's bands, fine
gain, sampler offset and injection strength from the model bench at tt and its temperature slope
from the bands bench at tt and 1.89 V (clean-clone CI run of b4ed51f), at no corner. In the
clean-clone CI run of 20b7a20 23 of its 25 cases passed and the other two are misses listed in
signoff/pending (temperature_ramp and gap_during_calibration, see Open items), and no output was
unknown after reset. The model bench feeds the model with each corner's measured ring and
measured injection at the code where the whole deck needs no correction, and locked at N = 8, 9
and 10 at every corner with a limit cycle of ±0.5 LSB. In the same run the dead-zone fault failed
the logic bench, the sampler fault left the model unlocked (lock_us = inf, and the bench stopped
before its noise runs), the DAC fault (top bit at double weight) opened a gap between bands 31
and 32 (overlap -50.7, -18.4 and -76.8 % at tt, ss_hot and ff_cold, and the bench stopped before
its runs at the 1.0 GHz band), and the layout fault (SEL left off one branch of the gate) failed
LVS in the ring's own run.

### Power by block

`make power-split` runs the loop bench's held run again with a 0 V ammeter in series with each
block's VDDA pin, and takes each block's mean power over the ten reference cycles in lock before
the phase step. A block's figure includes the charge that it delivers into the inputs it drives,
so the ring's includes the gate charge of the fine loads and the sampler's inputs. The run at tt
(outside CI, the code of 20b7a20, extracted ring with the other blocks' schematics) gave:

| Block | Power at tt, mW |
|---|---|
| ring | 1.055 |
| out_buffer | 0.256 |
| sampler | 0.233 |
| coarse_dac | 0.179 |
| window | 0.150 |
| divider | 0.125 |
| edge_gen | 0.080 |
| bias | 0.078 |
| fine_loads | 0.0006 |
| Analog in all (i(vdda)) | 2.157 |

The blocks' sum agrees with the total from i(vdda) to 0.0002 %, and the total with the held run's
own power_mw to 0.0014 %.

## Plots

The tuning curves of the bands bench at tt, on the extracted ring (clean-clone CI run of 63a1fe9):

![Tuning curves](plots/bands.png)

The whole transistor loop at tt with the logic in d_cosim (`make loop` on the code of 20b7a20),
on the drawn ring's extraction with the other blocks' schematics. After 2 µs in BIAS the code
starts 8 LSB fast of the ring core runs' code with a 60 ps phase error, LOCK rises at 2.63 µs,
the loop meets the 0.5 % frequency step at 2.2 µs while still acquiring and the 100 ps phase step
at 3.3 µs in lock, and its spur is -40.76 dBc:

![Lock transient at tt, transistors](plots/lock_tt.png)

The settling runs of the loop bench at each corner (clean-clone CI run of 20b7a20, the runs of the
results table), with the behavioural ring fitted to that corner's extracted ring (LOCK shaded).
Each meets the 0.5 % frequency step after lock:

![Settling run at tt](plots/settling_tt.png)
![Settling run at ss_hot](plots/settling_ss_hot.png)
![Settling run at ff_cold](plots/settling_ff_cold.png)

Phase noise by source at tt, an estimate from device noise (the model bench at tt in the
clean-clone CI run of 20b7a20, on the extracted ring):

![Phase noise by source](plots/phase_noise.png)

The ring's layout is in the Layout section.

## Open items

- Sampler at ss_hot (R15). On the drawn ring the sampler flips at +58 ps of correction at ss_hot,
  so the loop sits there with corrections over 30 ps and a spur near -27 dBc, which miss the
  spur and lock rows, and the held run's phase step then leaves the range over which the model's
  injection strength is measured, which misses the phase-step comparison. The shadow's wire was
  trimmed for tt and ff_cold, where the flip is within 5 ps of zero correction. Three changes to
  the gate were tried on the schematic (Design failures).
- Node shunt in the whole-deck decks. The loop, model, hand-over and loss-of-reference benches
  find the whole deck's operating point with a 1 GΩ shunt on every node, which also loads the
  bias filter and runs that deck 0.4 to 0.9 % fast against the ring core runs.
- Held code over temperature and supply (R20). The held code drifts 6.0 to 18.3 % over -40 to
  125 °C and 1.71 to 1.89 V on the drawn ring, most of it with the supply, against 4.5 to 5.4 % of
  room in the 7-bit fine code. A temperature ramp at a fixed supply is followed. An eighth fine
  bit was built on the schematic and gave a span of 17 % instead of 24 %, and was not kept.
- Fine span (R7). The settled span is 10.7 to 11.1 % on the drawn ring against the plan's 12 %,
  with a band overlap of at least 17 %.
- Sampler hysteresis. Near its flip the sampler repeats its previous decision over a band of up to
  11 ps at ff_cold (2 to 8 ps at tt), which the model does not represent yet.
- Settling of the starve nodes. Some bench readings (the band ends, the held-code drift, the model
  bench's block runs and hand-overs after the first) still fall within the 30 to 60 ns in which the
  starve nodes settle after a start or a park of the ring (doc/failures.md).
- Logic bench cases listed as misses in signoff/pending. With the present ring's figures the
  temperature ramp at 1.89 V loses lock near 85 °C (R20, the band does not move in lock yet), and
  the calibration restarted after a 60-cycle gap ends one band below a run without it, because
  the aim lies 0.1 % from band 18 while a band count resolves 0.9 % (it still locks).
- CPU time. The model, loss-of-reference, hand-over and bands benches take more CPU a corner than
  the plan gives each (doc/failures.md, "Bench CPU time"). The clean-clone CI run of 465f9f8
  took 304 CPU minutes against 150 on a machine that ran the bands bench, changed only in
  out_buffer, in 516 to 553 CPU s a corner against 291 to 349 s for 39c2961 (171 minutes); the
  injection decks' settling injections add to the model and loop benches.
