# grove-edge

grove-edge is a 1.0 GHz transmit clock multiplier for SKY130, delivered as IP for the
transmitter of a 2 Gb/s half-rate serial link. It multiplies a 100 MHz reference by N = 8, 9 or
10. A three-stage current-starved ring oscillator is realigned to the reference once every
reference cycle by gated edge injection: in the last ring cycle before a reference edge, the
ring's first stage stops following its own feedback and takes the clean reference edge instead.
A coarse band loop and a bang-bang tracking loop in SystemVerilog keep the free-running ring
close to N times the reference, so each correction stays small. Every analog block is a
hand-written SPICE subcircuit on the kit's devices, and the loop is simulated in ngspice with
the logic running in Icarus through d_cosim.

```
 REF_IN -> edge_gen -+- INJ (ring-matched stage) ----------> window --SEL/SELB--+
                     +- SCLK -> sampler <-- P3, threshold copy                  |
                     +- CLK50 -> logic                      ^  ^ TC             v
 bias -> coarse_dac -- VSN/VSP ------------------------> ring (gate, 3 stages) -> P1 -> out_buffer -> CLK_OUT
            ^ band[5:0]        fine_loads <-- fine[6:0]     |
            |                                               +-> divider (/8, 9, 10) -> DIV, TC
 logic (CLK50): tracking filter, lock detector   <- EARLY   -> fine, inj_en, loss_clr, LOCK
```

## Results

Every row of the specification, as signoff/grove_edge.limits.toml carries it. Figures come from
the schematic (there is no layout yet) and from the run named in the row.

RESULTS_TABLE

The transistor loop at tt runs in about 40 CPU minutes (the band search on the whole deck, then
2.5 us of the loop), so it misses its own 20-minute target. The spec's stand-in for runs over
30 minutes, the behavioural settling run plus ten transistor cycles, is not built yet.

Other figures from block runs at tt (schematic), outside signoff:

| Quantity | Figure | Run |
|---|---|---|
| Sampler zero, P3 against INJ | +1.8 ps | `python -m grove_edge.sampler_sweep` on benches/edge_sampler.sp |
| INJ and P3 rise, 20 to 80 % | 292 ps and 288 ps | the same run |
| Out buffer duty, edge, power | 50.1 %, 44.7 ps, 0.24 mW | benches/out_buffer.sp |
| Free-running ring at a held code, -40 and 125 C | 0.81 and 1.24 GHz against 1.01 GHz at 27 C | ring block at band 7, fine 72, before the last gate change |

## Set-up

Two commands do all the set-up on a fresh machine with the kit and the tools of the `chip`
machine (ngspice 45 with XSPICE, Icarus Verilog, the signoff command):

| Command | What it does |
|---|---|
| `make loop` | runs the transistor loop at tt and writes doc/plots/lock_tt.png |
| `make test` | runs the tests of the measurement code and the logic, then `signoff run` on every configuration in signoff/ |

`make venv` builds the Python environment (pinned numpy, scipy, matplotlib and pytest), and
`make tables` regenerates the device tables in tables/. `make behavioural` runs the development
deck with behavioural ring, divider, window and sampler.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace. `signoff run
signoff/grove_edge.toml` runs every bench of the configuration at the corners that the locked
limits name, and holds each figure to the specification. Only a last line `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending,
which also names every part of the specification that is not built yet.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and grove_edge.sp, which joins them |
| benches/ | block benches and the development deck |
| rtl/ | the logic and its testbench |
| grove_edge/ | the loop bench, the measurement code, device tables and plots |
| tables/ | generated device tables (gm/ID, ID/W, fT, starved stage delay) |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review table, design failures, plots |
| tests/ | pytest tests and their inputs |
