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
   P2 (window cycle) -> sampler <-- shadow of gate, stage 2 +    ^  ^            |
                     +- CLK50 ------------+                 |    |  TC           v
 bias -> coarse_dac -- VSN/VSP ---------> | -------------> ring (gate, 3 stages) -> P1 -> out_buffer -> CLK_OUT
            ^ band[5:0]   fine_loads <-- fine[6:0]          |
            |                             |                 +-> divider (/8,9,10) -> DIV, TC
 logic (CLK50): sequencer, band search, DIV counter, tracking filter, lock, registers
            <- EARLY, DIV, REF_LOST        -> band, fine, nsel, inj_en, loss_clr, bias_en
```

doc/datasheet.md describes the IP for integration: ports, registers, operation and results at
each corner.

## Results

Every row of the specification, as signoff/grove_edge.limits.toml carries it. Figures come from
the schematic (there is no layout yet) and from the run named in the row.

| Row | Limit | Figure | Source | Run | Status |
|---|---|---|---|---|---|
| band_low | ≤ 0.76 GHz | – | – | – | bands bench not built |
| band_high | ≥ 1.05 GHz | – | – | – | bands bench not built |
| band_overlap | ≥ 10 % of band | – | – | – | bands bench not built |
| lock_typical | ≥ 1 | 1 | schematic | `python -m grove_edge.loop --corner tt` (the command of `make loop`, outside signoff), tt | met |
| lock_corners | ≥ 1 | 1 at tt and ss_hot, 0 at ff_cold | schematic | the same command with `--corner ss_hot` and `--corner ff_cold` | missed at ff_cold: corrections to -44.5 ps in the last 20 cycles (pending) |
| ref_spur | ≤ -30 dBc | -14.5 dBc at tt, -24.1 dBc at ss_hot | schematic | `python -m grove_edge.loop --corner tt` (the command of `make loop`, outside signoff), tt and ss_hot | missed (pending) |
| ref_spur_stretch | ≤ -35 dBc (stretch) | -14.5 dBc at tt | schematic | `python -m grove_edge.loop --corner tt` (the command of `make loop`, outside signoff), tt | stretch, not met |
| power | ≤ 14 mW | 1.62 mW | schematic | `python -m grove_edge.loop --corner tt` (the command of `make loop`, outside signoff), tt | met |
| model_agreement | ≤ 20 % of step | – | – | – | model not built |
| model_agreement_frequency | ≤ 20 % of settling time | – | – | – | model not built |
| handover_pulse | ≥ 45 % of period | – | – | – | handover bench not built |
| refloss_stop | ≤ 2 reference cycles | – | – | – | refloss bench not built |
| refloss_pulse | ≥ 45 % of period | – | – | – | refloss bench not built |
| refloss_frequency | ≤ 2 % | – | – | – | refloss bench not built |
| duty_cycle | 45 to 55 % | – | – | – | duty bench not built |
| duty_cycle_mismatch | 45 to 55 % | – | – | – | duty bench not built |
| jitter | ≤ 6 ps rms | – | – | – | model not built |
| jitter_stretch | ≤ 4 ps rms (stretch) | – | – | – | model not built |
| lock_time | ≤ 20 us | – | – | – | model not built |
| track_bandwidth | ≤ 1.0 MHz | – | – | – | model not built |
| logic_bench | ≤ 0 failed cases | – | – | – | logic bench not built |
| logic_cases | ≥ 6 cases | – | – | – | logic bench not built |
| logic_reset | ≤ 0 outputs | – | – | – | logic bench not built |
| flow_routing | ≤ 0 violations | – | – | – | flow script not built |
| flow_slack_slow | ≥ 0 ns | – | – | – | flow script not built |
| flow_slack_fast | ≥ 0 ns | – | – | – | flow script not built |
| logic_power | ≤ 14 mW (stretch) | – | – | – | flow script not built |

The transistor loop locks at tt (`python -m grove_edge.loop --corner tt`, the command of `make
loop`, outside signoff; the signoff run of .ci/run on a clean clone printed the same figures).
The band search found band 23 and fine code 58 for 1.0 GHz
free running, the bench preset the code to 50 (8 LSB fast) and moved the reference phase by
60 ps at its 20th edge. After the waiting window handed over at 176 ns a window opened in every
reference cycle (283 in the run). The corrections fell from +157 ps to zero as the filter walked
the code to 74 by 1.3 us, and from then on the code dithered between 74 and 78 with corrections
between 0 and -25 ps. LOCK rose from the logic at 1.75 us and held to the end of the 3.0 us run;
the residual over the last 20 cycles was -5.1 ps (19 advancing, 1 retarding) and the output
frequency was 22 ppm off. doc/plots/lock_tt.png shows the fine code and the corrections of this
run. The same bench with `--corner ss_hot` and `--corner ff_cold` (outside signoff, and the same
verdicts in the signoff run) locked at ss_hot (residual +9.7 ps, all of the last 20 retarding). At
ff_cold LOCK held, but the sampler balanced about -25 ps from zero correction and the dither
took corrections to -44.5 ps, over the 30 ps that locked allows.

In that tt run the ring balanced 16 LSB slower than its free-running 1.0 GHz code (74 against 58). The gate's injected edge is
pulled down unstarved: with a pull-down matched to the ring's own edge, the ring carried its
phase over each injection and the corrections alternated in sign, and the logic, which takes
every second sign, walked away from lock (doc/failures.md). The unstarved edge settles every
correction within two cycles, but at zero correction it makes P1 fall about 90 ps before the
ring's own edge would, once every reference cycle (window runs at tt with the codes held,
outside CI). That sets the reference spur, -14.5 dBc at
tt against -30. The behavioural development deck (`make behavioural`) locks with the same logic:
LOCK at 1.47 us, residual -5.3 ps over the last 20 cycles.

The loop run at tt took 1878 CPU seconds, about 31 minutes (seven whole-deck runs of the band
search, then 3.0 us of the loop, beside two other corners on the same machine), and 1739 CPU
seconds in the signoff run of .ci/run on a clean clone, with the same figures; both are over its own
20-minute target and over the 30 minutes a corner after which the specification lets the
behavioural settling run and ten transistor cycles serve instead. Neither is built yet.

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
