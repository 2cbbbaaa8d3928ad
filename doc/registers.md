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
| 3 | GAINS | 3:0 INTEGRAL | shadow | 1 | integral step in 1/8 LSB for each unit of the filter's error |
| | | 7:4 PROPORTIONAL | shadow | 0 | proportional step in 1/8 LSB for each unit of the filter's error |
| 4 | DEAD_ZONE | 1:0 | shadow | 1 | the sum of two signs must exceed this before the filter moves |
| 5 | LOCK_REVERSALS | 5:0 | shadow | 4 | sign reversals needed in a block of 32 valid signs to raise LOCK |
| 6 | LOSS_RUN | 6:0 | shadow | 32 | equal signs in a row that drop LOCK (0 turns this test off) |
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

The tracking filter sums the two signs of each CLK50 cycle (+1 for EARLY, −1 otherwise), takes the
dead zone off the sum, and adds INTEGRAL/8 LSB times the result to its integral. With the reset
values the code moves 1/8 LSB in an update where both signs agree and holds otherwise. In the
logic bench (model, `python -m grove_edge.logic_bench`) this gave a tracking bandwidth of 0.47 MHz
for a 0.5 % reference step and a limit cycle of ±0.5 LSB in lock.
