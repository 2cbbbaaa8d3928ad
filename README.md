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

Every row of the specification, as signoff/grove_edge.limits.toml carries it, the project's own
rows port_levels and handover_on_frequency from signoff/grove_edge.toml, and the drawn ring's own row from
signoff/ring.limits.toml. The ring with its injection gate is drawn
(layout/ring.tcl), and every bench simulates its extraction (capacitance only) together with the
schematics of the other blocks, so each figure below names that source. The figures are from the
signoff runs of .ci/run on a clean clone of commit 465f9f8, at the corners that each row
names. doc/datasheet.md gives them corner by corner.

| Row | Limit | Figure | Source | Run | Status |
|---|---|---|---|---|---|
| band_low | ≤ 0.76 GHz | 0.456 at tt, 0.396 at ss_hot, 0.548 at ff_cold | extracted ring, other blocks schematic | `signoff run` in .ci/run, clean clone | met |
| band_high | ≥ 1.05 GHz | 1.464 at tt, 1.130 at ss_hot, 1.948 at ff_cold | extracted ring, other blocks schematic | `signoff run` in .ci/run, clean clone | met |
| band_overlap | ≥ 10 % of band | 25.49 at tt, 35.04 at ss_hot, 16.67 at ff_cold | extracted ring, other blocks schematic | `signoff run` in .ci/run, clean clone | met |
| lock_typical | ≥ 1 (tt) | 1 at tt | extracted ring, other blocks schematic (held run on transistors; settling run behavioural, fitted) | `signoff run` in .ci/run, clean clone | met |
| lock_corners | ≥ 1 | 1 at tt, 0 at ss_hot, 1 at ff_cold | extracted ring, other blocks schematic (held run on transistors; settling run behavioural, fitted) | `signoff run` in .ci/run, clean clone | missed at ss_hot (pending, three attempts) |
| ref_spur | ≤ -30 dBc | -41.10 at tt, -26.78 at ss_hot, -39.03 at ff_cold | extracted ring, other blocks schematic (held run on transistors; settling run behavioural, fitted) | `signoff run` in .ci/run, clean clone | missed at ss_hot (pending, three attempts) |
| ref_spur_stretch | ≤ -35 dBc (stretch) | -41.10 at tt, -26.78 at ss_hot, -39.03 at ff_cold | extracted ring, other blocks schematic (held run on transistors; settling run behavioural, fitted) | `signoff run` in .ci/run, clean clone | stretch, met at tt and ff_cold |
| power | ≤ 14 mW (tt) | 2.157 at tt | extracted ring, other blocks schematic (held run on transistors; settling run behavioural, fitted) | `signoff run` in .ci/run, clean clone | met |
| model_agreement | ≤ 20 % of step | 8.90 at tt, 40.42 at ss_hot, 17.08 at ff_cold | extracted ring, other blocks schematic (held run on transistors; settling run behavioural, fitted) | `signoff run` in .ci/run, clean clone | missed at ss_hot (pending, the cause of lock_corners) |
| model_agreement_frequency | ≤ 20 % of settling time | 0.528 at tt, 3.544 at ss_hot, 9.285 at ff_cold | extracted ring, other blocks schematic (held run on transistors; settling run behavioural, fitted) | `signoff run` in .ci/run, clean clone | met |
| handover_pulse | ≥ 45 % of period | 48.32 at tt, 47.58 at ss_hot, 47.82 at ff_cold (ring core's codes, where the whole deck runs 0.4 to 1.5 % fast) | extracted ring, other blocks schematic | `signoff run` in .ci/run, clean clone | met |
| handover_on_frequency (grove_edge.toml) | ≥ 45 % of period | 48.74 at tt, 47.75 at ss_hot, 48.45 at ff_cold (6 phases at the code where the whole deck's free ring runs at 1.0 GHz, fine 60, 67 and 72) | extracted ring, other blocks schematic | `signoff run` in .ci/run, clean clone | met |
| lock_pulse | ≥ 45 % of period | 47.76 at tt, 47.54 at ss_hot, 46.10 at ff_cold (cycles in lock before the phase step, fine 72 and 73 at ff_cold) | extracted ring, other blocks schematic (held run on transistors; settling run behavioural, fitted) | `signoff run` in .ci/run, clean clone | met |
| refloss_stop | ≤ 2 reference cycles | 1 at tt, 1 at ss_hot, 1 at ff_cold | extracted ring, other blocks schematic | `signoff run` in .ci/run, clean clone | met |
| refloss_pulse | ≥ 45 % of period | 47.84 at tt, 47.08 at ss_hot, 46.58 at ff_cold | extracted ring, other blocks schematic | `signoff run` in .ci/run, clean clone | met |
| refloss_frequency | ≤ 2 % | 1.312 at tt, 1.809 at ss_hot, 1.153 at ff_cold (frequency deviation over 1000 cycles without reference, worst mean over a block of 50 cycles; the cycle holding the missing edge is stretched, 1.67 ns at tt) | extracted ring, other blocks schematic | `signoff run` in .ci/run, clean clone | met |
| duty_cycle | 45 to 55 % | 50.95 at tt, 52.16 at ss_hot, 50.99 at ff_cold | extracted ring, other blocks schematic | `signoff run` in .ci/run, clean clone | met |
| duty_cycle_mismatch | 45 to 55 % (20 samples, tt) | 49.0 to 52.15 % over the samples | extracted ring, other blocks schematic | `signoff run` in .ci/run, clean clone | met |
| jitter | ≤ 6 ps rms (estimate) | 2.102 at tt, 3.23 at ss_hot, 2.111 at ff_cold (random part 1.80, 1.97, 1.98, an estimate from device noise; dither 1.09, 2.56, 0.73) | model, with blocks measured on the extracted ring | `signoff run` in .ci/run, clean clone | met |
| jitter_stretch | ≤ 4 ps rms (stretch) | 2.102 at tt, 3.23 at ss_hot, 2.111 at ff_cold | model, with blocks measured on the extracted ring | `signoff run` in .ci/run, clean clone | stretch, met at every corner |
| lock_time | ≤ 20 us | 13.68 at tt, 13.70 at ss_hot, 13.81 at ff_cold | model, with blocks measured on the extracted ring | `signoff run` in .ci/run, clean clone | met |
| track_bandwidth | ≤ 1.0 MHz | 0.782 at tt, 0.727 at ss_hot, 0.676 at ff_cold | model, with blocks measured on the extracted ring | `signoff run` in .ci/run, clean clone | met |
| logic_bench | ≤ 0 failed cases | 0 at tt, with 2 listed misses (temperature_ramp, gap_during_calibration) | model (RTL in cocotb) with the ring's figures from the model and bands benches | `signoff run` in .ci/run, clean clone | met; the two misses are listed in signoff/pending |
| logic_cases | ≥ 6 cases | 25 at tt | model (RTL in cocotb) | `signoff run` in .ci/run, clean clone | met |
| logic_reset | ≤ 0 outputs | 0 at tt | model (RTL in cocotb) | `signoff run` in .ci/run, clean clone | met |
| port_levels (grove_edge.toml) | ≥ 90 % of VDDD | 99.77 at tt, 99.2 at ss_hot, 99.89 at ff_cold (least level of the nets behind the top cell's kit buffers, each input driven by a buf_1) | extracted ring, other blocks schematic, kit cells | `signoff run` in .ci/run, clean clone | met |
| ring_top_band (ring.toml) | ≥ 1.05 GHz | 1.459 at tt, 1.128 at ss_hot, 1.936 at ff_cold | extracted layout | `signoff run signoff/ring.toml` in .ci/run, clean clone | met |
| flow_routing | ≤ 0 violations | 0 | stock OpenROAD flow, sky130hd | flow bench in .ci/run, clean clone | met |
| flow_slack_slow | ≥ 0 ns | 0.077 (ss, 100 °C, 1.60 V, 5 % derate) | stock OpenROAD flow, sky130hd | flow bench in .ci/run, clean clone | met |
| flow_slack_fast | ≥ 0 ns | 0.087 (ff, -40 °C, 1.95 V, 5 % derate) | stock OpenROAD flow, sky130hd | flow bench in .ci/run, clean clone | met |
| logic_power | ≤ 14 mW (stretch) | 2.49 (fast corner, DIV at its fastest 243 MHz, an upper bound) | stock OpenROAD flow, sky130hd | flow bench in .ci/run, clean clone | stretch, met |
| total_power_mw (goal) | ≤ 14 mW | 4.65 (2.157 analog at tt and 2.49 logic) | loop bench and flow bench | `signoff run` in .ci/run, clean clone | met |

The loop bench runs the specification's two runs in place of the whole transistor loop, because
that loop took 3012 CPU seconds at tt on a loaded machine, over the 30 minutes a corner after
which the specification allows it (doc/failures.md, "Loop bench in two runs"). At each corner
it finds the band and fine code for 1.0 GHz from short runs of the ring core, measures the
injection strength and the sampler's flip on short decks of the top cell, and then runs:

- the held run: the whole analog deck on transistors, started in lock from a snapshot of every node
  of the locating run, with the fine code stepped through the sequence that the model holds in lock
  at that corner, two cycles to take up those codes, ten reference cycles in lock and then a 100 ps
  phase step with eight cycles after it. It gives spur_dbc,
  power_mw, min_pulse_pct (over the cycles in lock before the step), residual_ps and
  step_agreement_pct, prints the step's own cycles apart as step_min_pulse_pct, and shows that
  every reference cycle holds exactly N ring cycles and that EARLY has the right sign at the step.
  The sampler's flip, where the held codes come from, must be resolved within 10 ps
  (flip_bracket_ps) or the bench fails;
- the settling run: the development deck with a behavioural ring fitted to this corner's
  measurements and the logic in d_cosim, from a preset 8 LSB fast with a 60 ps phase error to
  lock, then a 0.5 % frequency step after lock. It gives lock_us and fstep_agreement_pct.

locked is 1 only when the settling run holds lock over its last microsecond and the held run is
in lock, counts right and corrects with the right sign.

`make loop`, the main job, runs the whole transistor loop at tt with the logic in d_cosim, on the
drawn ring's extraction and the other blocks' schematics. It starts from reset with the RTL's own
2 µs in BIAS, which the bias needs (its current comes within 1 % of its final value 1.0 to 1.7 µs
after BIAS_EN), from a fine code 8 LSB fast of the ring core runs' code with a 60 ps phase error,
meets a 0.5 % reference frequency step at 2.2 µs while it still acquires and a 100 ps phase step
at 3.3 µs in lock, and stops at 3.8 µs. On the code of 20b7a20 it took 35 minutes and 2115 CPU
seconds in all, and printed the figures below.

| Figure | Value |
|---|---|
| locked (lock held over the last 1 µs, corrections under 30 ps) | 1 |
| LOCK, from reset | 2.63 µs (INJ_EN rises at 2.07 µs) |
| reference spur | -40.76 dBc |
| analog power in lock | 2.143 mW |
| shortest CLK_OUT pulse in lock, outside the phase step | 46.21 % |
| shortest pulse in the phase step's cycles | 44.55 % |
| mean correction in lock (residual_ps) | +5.2 ps |
| phase-step agreement with the model | 8.1 % of the step |
| frequency-step agreement with the model | 53.4 % of the model's settling time |

doc/plots/lock_tt.png shows its fine code and corrections. The frequency step meets the whole
loop about 0.1 µs after injection starts, while the free ring still crept with the bias
(1.0034 GHz at 1.4 µs and 1.0068 GHz at 1.95 µs at the preset code, read from the same run's
waves). The model's ring does not creep, which we take to be why that comparison lies so far from
the settling run's, from which the specification's row is judged.

The rows still missed are in signoff/pending with their reasons. The sampler flips at +58 ps of
correction at ss_hot, which costs lock, spur and the phase-step comparison there, with three
recorded attempts in doc/failures.md. The injected cycle is the shortest pulse in lock, its high
time about 4 % of a period shorter than a free cycle's, so out_buffer's first stage trips just
below P1's mid-swing and a free cycle is high 51.0 to 52.2 % of the period (duty_cycle); the
injected cycle then gives 46.10 % or more (lock_pulse). A ring parked in the waiting window starts
from the rails, so edge_gen speeds INJ's rise while RELOAD is high, and with the whole deck's ring
on frequency the hand-overs give 47.75 % or more (handover_on_frequency).

The clean-clone .ci/run of 465f9f8 took 67 minutes of wall time (4000 s) and 304 CPU minutes (18278
s) on eight cores, over the 150 that let it finish within 120 minutes on a 2-core machine 1.5 times
slower (signoff/pending, bench-cpu-time). The machine was slower than for earlier runs: the bands
bench, whose decks changed only in out_buffer's first stage, took 516 to 553 CPU s a corner against
291 to 349 s in the run of 39c2961 (171 CPU minutes), and the hand-over bench 890 to 997 s against
548 to 593 s. The model bench took 897 to 1173 s against 492 to 638 s there, because the injection
decks now take two settling injections each and a third deck at ff_cold. The loop, loss-of-reference
and hand-over benches share one code search a corner, and the loop and loss-of-reference benches one
locating run, in a folder beside the benches' own (blocks.shared_folder). signoff runs the flow
bench once for each corner because the row logic_power names none (signoff/pending,
limits-logic-power-corners), and those runs share one flow run. `make test` prints each command
bench's CPU at each corner, sample and fault, and .ci/run prints its own wall and CPU time at the
end.

## Set-up

Two commands do all the set-up on a fresh machine with the kit and the tools of the `chip`
machine (ngspice 45 with XSPICE, Icarus Verilog, Magic, OpenROAD with Yosys and OpenROAD-flow-scripts in
$FLOW_HOME, the signoff command):

| Command | What it does |
|---|---|
| `make loop` | runs the whole transistor loop with the logic at tt and writes doc/plots/lock_tt.png |
| `make test` | runs the tests of the measurement code and the logic, then `signoff run` on every configuration in signoff/, and prints signoff/pending, each command bench's CPU at each corner, sample and fault (`make bench-cpu`), and the sign-off's wall and CPU time |

`make venv` builds the Python environment (pinned numpy, scipy, matplotlib, pytest and cocotb),
and `make tables` regenerates the device tables in tables/. Other targets run work outside CI
whose results are recorded in doc/:

| Command | What it does |
|---|---|
| `make flow` | the logic through the stock OpenROAD flow on sky130hd with the slow and fast Liberty, into build/flow (also run by `make test` as the flow bench) |
| `make power-split CORNER=tt` | each analog block's power in lock, from the held run with an ammeter on each block's supply |
| `make behavioural` | the development deck with behavioural ring, divider, window and sampler |
| `make window-run CORNER=tt` | the whole analog deck with the codes held around balance (doc/window_runs.md) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (doc/crossings.md) |
| `make lock-plots RUNS=folder` | the settling runs' lock plots from a signoff run's loop folders (doc/plots/settling_*.png) |
| `make layout` | the ring cell's layout from layout/ring.tcl in Magic, into build/layout/ (`make test` and `make loop` build it first) |
| `make extract` | the drawn ring's netlist (capacitance only) through `signoff extract`, which runs outside signoff take in place of circuits/ring.sp |
| `make layout-plot` | doc/plots/ring_layout.png from the built layout |

## Sign-off

The project needs `signoff`, the sign-off command of this workplace. `signoff run
signoff/grove_edge.toml` runs every bench of the configuration at the corners that the locked
limits name, and holds each figure to the specification. `signoff run signoff/ring.toml` checks
the drawn ring alone: DRC, LVS, its extraction and its own row. Only a last line `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending,
which also names every part of the specification that is not built yet.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and grove_edge.sp, which joins them |
| benches/ | block decks and the behavioural development deck |
| rtl/ | the logic and its testbench |
| layout/ | the ring cell's layout script and its plot |
| grove_edge/ | the benches, the measurement code, the z-domain model, device tables and plots |
| tables/ | generated device tables (gm/ID, ID/W, fT, starved stage delay) |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet, design review table, design failures, window runs, plots |
| tests/ | pytest tests and their inputs |
