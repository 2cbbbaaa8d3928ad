# Register map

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
active one. A write of 1 to RESTART starts such a restart; a reset, the return of a lost reference
and a fine code on its rail do too. As an example, to move a locked loop from N = 10 to N = 9 we
write 0x19 to CONTROL (the loop stays locked at N = 10), then 0x01 to COMMAND: injection stops,
N changes, and the sequencer calibrates and locks again at 0.9 GHz.

A write to CONTROL with N outside 8 to 10 is refused as a whole. The old value is kept and the
ERROR bit in STATUS is set until a write of 1 to CLEAR_ERROR.

| Address | Name | Bits | Access | Reset | Description |
|---|---|---|---|---|---|
| 0 | CONTROL | 3:0 N | shadow | 10 | divide ratio, 8 to 10 |
| | | 4 ENABLE | shadow | 1 | 0 holds the logic idle with bias and injection off |
| | | 5 OVERRIDE | shadow | 0 | 1 skips BAND and FINE and starts TRACK from BAND_OVERRIDE and FINE_OVERRIDE |
| 1 | BAND_OVERRIDE | 5:0 | shadow | 32 | band code used with OVERRIDE |
| 2 | FINE_OVERRIDE | 6:0 | shadow | 64 | fine code used with OVERRIDE |
| 3 | GAINS | 3:0 INTEGRAL | shadow | 1 | integral step in LOCKED, in 1/16 LSB for each unit of the filter's error (TRACK uses 16 times this) |
| | | 7:4 PROPORTIONAL | shadow | 0 | proportional step in 1/16 LSB for each unit of the filter's error |
| 4 | DEAD_ZONE | 1:0 | shadow | 1 | the sum of two signs must exceed this before the filter moves |
| 5 | LOCK_REVERSALS | 5:0 | shadow | 4 | sign reversals needed in a block of 32 valid signs to raise LOCK |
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

The tracking filter sums the two signs of each CLK50 cycle (+1 for EARLY, −1 otherwise) and takes
the dead zone off the sum. It has two gears. While LOCK is high, the integral moves by INTEGRAL/16
LSB times the result. While LOCK is low in TRACK, both before LOCK first rises and after a loss of
lock, it moves by 16 times that. With the reset values the code therefore moves 1 LSB in an update
where both signs agree in TRACK and 1/16 LSB in LOCKED, and holds when they differ. The fast gear
crosses the calibration's offset of about 8 LSB in about 10 updates, and the slow gear sets the
tracking bandwidth. The factor of 16 is fixed rather than a field of its own, so one write of GAINS
sets both gears, and at the reset value the acquisition step is exactly one LSB, the finest step
that the code itself can show. Note that the GAINS unit was 1/8 LSB before the integral gained its
fourth fraction bit, so INTEGRAL = 2 now gives the earlier gears (1/8 and 2 LSB).

LOSS_RUN must let the slow gear cross at least one code without dropping LOCK. At 1/16 LSB an
update that takes 16 updates (32 signs) whatever the size of the disturbance, so the reset value
of 64 leaves a factor of two. A longer run would delay the fast gear after a large step.

A sign loop slews the code at a fixed rate, so its response to a step measures that rate, not a
bandwidth. We quote the tracking bandwidth the way a bang-bang loop is usually characterised: the
reference frequency is modulated by a sine of one fine LSB peak (the deviation is taken from the
fine gain, so the test scales with the LSB), the fundamental of the fine code in lock is compared
with a code that would follow exactly, and the bandwidth is the rate at which that gain falls to
−3 dB, interpolated between 0.1, 0.2, 0.4, 0.5, 0.625, 0.8, 1, 1.25 and 2 MHz. One LSB is the
smallest swing that the code resolves. Below it only the duty of a two-code dither can answer, and
above it the bandwidth falls roughly as one over the swing. The run-length test is off during the
sweep (LOSS_RUN = 0), because near the corner the code slews for up to half a period.

In the logic bench (model, `signoff sim signoff/grove_edge.toml logic --corner tt`) the tracking
bandwidth came out at 0.72 MHz, with the gain at −1.0 dB at 0.4 MHz, −3.8 dB at 0.8 MHz and
−7.7 dB at 1 MHz. Starting in TRACK 8 LSB fast of balance, the code came within one LSB of balance 9
updates after injection began, and LOCK rose 0.38 µs after it began. From reset LOCK rose at 12.97,
12.65 and 12.65 µs for N = 8, 9 and 10. In lock the limit cycle was ±0.5 LSB. A reference step of
one LSB left LOCK high and the code followed it by 1.00 LSB on average. A step of 0.5 % gave a run
of 64 equal signs 0.66 µs after the step, LOCK fell, the fast gear brought the code within one LSB
of its new mean 0.70 to 0.72 µs after the step (read from the bench's traces), and LOCK rose again
0.90 µs after it.
