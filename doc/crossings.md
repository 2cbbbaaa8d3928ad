# Corner crossings

Each block's shortest bench, run once outside signoff at the crossings of the specification's
ranges with `python -m grove_edge.crossings --jobs 3` (the command of `make crossings`, then with
three runs side by side). Figures are from the schematic, with the compensated bias taken out
again. The run was stopped after ten of its twelve benches, because the handover decks at the two
passive crossings had spent over 19 and 6 CPU minutes in ngspice's transient operating point, so
the tables below were written from its log rather than by the script. A miss here is listed in
signoff/pending.

| Crossing | Process | Supply (V) | Temperature (°C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high | high |
| ff_hot_low | ff | 1.71 | 125 | low | low |
| ss_fast_passives | ss | 1.71 | 125 | low | low |
| ff_slow_passives | ff | 1.89 | -40 | high | high |

| Crossing | Bench (blocks) | Figure | Value | Limit | Verdict | CPU (s) |
|---|---|---|---|---|---|---|
| ss_cold | bands (bias, coarse_dac, ring, fine_loads) | fmin_ghz | 0.352 | ≤ 0.76 | met | 435 |
| ss_cold | bands | fmax_ghz | 1.208 | ≥ 1.05 | met | |
| ss_cold | bands | overlap_pct | 22.8 | ≥ 10 | met | |
| ss_cold | duty (out_buffer) | duty_pct | 47.58 | 45 to 55 | met | 72 |
| ss_cold | handover (edge_gen, window, divider, sampler) | min_pulse_pct | 40.35 | ≥ 45 | missed | 546 |
| ff_hot_low | bands | fmin_ghz | 0.728 | ≤ 0.76 | met | 408 |
| ff_hot_low | bands | fmax_ghz | 1.851 | ≥ 1.05 | met | |
| ff_hot_low | bands | overlap_pct | 44.4 | ≥ 10 | met | |
| ff_hot_low | duty | duty_pct | 53.30 | 45 to 55 | met | 76 |
| ff_hot_low | handover | min_pulse_pct | 46.60 | ≥ 45 | met | 686 |
| ss_fast_passives | bands | fmin_ghz | 0.670 | ≤ 0.76 | met | 445 |
| ss_fast_passives | bands | fmax_ghz | 1.390 | ≥ 1.05 | met | |
| ss_fast_passives | bands | overlap_pct | 51.9 | ≥ 10 | met | |
| ss_fast_passives | duty | duty_pct | 52.18 | 45 to 55 | met | 41 |
| ss_fast_passives | handover | min_pulse_pct | 47.15 | ≥ 45 | met | 467 |
| ff_slow_passives | bands | fmin_ghz | 0.421 | ≤ 0.76 | met | 507 |
| ff_slow_passives | bands | fmax_ghz | 1.943 | ≥ 1.05 | met | |
| ff_slow_passives | bands | overlap_pct | 17.8 | ≥ 10 | met | |
| ff_slow_passives | duty | duty_pct | 50.99 | 45 to 55 | met | 56 |
| ff_slow_passives | handover | min_pulse_pct | 47.75 | ≥ 45 | met | 553 |

The duty rows come from a run of the duty bench alone after out_buffer's first-stage pfet went from
1.4 to 1.1 µm (`python -m grove_edge.crossings --benches duty --jobs 1`); with 1.4 µm they read
46.25, 52.20, 50.65 and 49.83 %. The other rows were run before that change, and the hand-over rows
also before edge_gen's waiting-window branch. The ff_hot_low rows of the bands bench come from a
later run of that crossing alone with the compensated bias (`python -m grove_edge.crossings
--corners ff_hot_low --benches bands`); the first run had failed there. It printed a fine LSB of
0.102 % of f, just over the plan's 0.1 %, and a held-code drift of 6.5 %. The ss_cold row of the
hand-over bench comes from a later run of that crossing alone, after the waiting window got its own
set branch (`python -m grove_edge.crossings --corners ss_cold --benches handover`). The first run
had read 40.04 % in 544 CPU s. The hand-over rows of the two passive crossings come from a run of
those crossings alone with the node shunt, the compensated bias and that branch (`python -m
grove_edge.crossings --corners ss_fast_passives,ff_slow_passives --benches handover`), whose decks
had hung in their operating point in the first run. The ff_hot_low hand-over row is from the first
run, before these changes.

The held-code drift printed by the bands bench was 36.4 % at ss_cold, 38.7 % at ss_fast_passives
and 45.6 % at ff_slow_passives, and the ring's period moved 0.02 to 0.07 % between the reference
held high and held low.

## Other runs at the crossings

These runs were made on the schematic outside the crossings script, each with its own command.

### Duty bench at two crossings

The duty bench at two crossings, before the crossings script existed, with the first stage's pfet
at 1.6 µm and then at 1.4 µm (Design failures, "Slow and cold"):

| Conditions | Options of `signoff sim signoff/grove_edge.toml duty` | pfet 1.6 µm | pfet 1.4 µm |
|---|---|---|---|
| ss, 1.71 V, -40 °C | `--corner ss_hot --at temp=-40` | 45.67 % | 46.88 % |
| ff, 1.71 V, 125 °C | `--corner ff_cold --at temp=125 --at vdd=1.71` | 51.85 % | 53.02 % |

Slow and cold the ring needs band 62 for 1.0 GHz, and P1 crosses 50 % at 0.63 V instead of about
0.74 V. These crossings are not rows of the configuration.

### Hand-over at ss_cold

A short hand-over deck at the ss_cold crossing (band 38, fine 59 held) was run with the window as
it was and with the faster opening that was not built (Design failures, "Faster opening shortened
the hand-over pulse"). SELB already rose 43 ps ahead of INJ, P1's high time in the injected cycle
was 3 ps short of a free cycle's, and CLK_OUT's fall came 56 ps early. The deck read 40.1 % as it
was and 39.9 % with the faster opening.

The same short deck at ss_hot (band 17, fine 59 held), on which the faster opening was first tried,
gave these edges, in ps after P1's rise:

| Edge | Window as it was | Faster opening |
|---|---|---|
| SEL falls | 277 | 202 |
| SELB rises | 360, 11 after INJ | 283, 63 ahead of INJ |
| shortest pulse | 44.9 % | 42.9 % |

With the window as it was, the divider's terminal count reached m only 33 ps before P1's rise, the go
gate took until 116 ps after it, the set stage and the latch added 161 ps and the SELB inverter
83 ps more. Once SELB leads, P1 falls 69 ps after INJ against 88 ps when SELB came last, and its injected fall is twice
as steep as the ring's own (97 against 199 ps from 20 to 80 %). P1 stayed above out_buffer's 0.76 V
trip point for 472 ps against 485 ps in a free cycle, yet CLK_OUT fell 306 ps after that crossing
against 350 ps, so CLK_OUT was high for 449 ps against 506 ps.

Before the waiting window got its own set branch, it opened 371 to 377 ps after P1's rise at
ss_cold, and P1 fell back by up to 375 mV, to within 0.4 V of out_buffer's trip point. With the
present window it opens 195 to 199 ps after P1's rise, and the hand-over bench read 40.347 % against
40.04 % (build/crossings/ss_cold/handover, 546 CPU s).

### Bias check

`make bias-check` (grove_edge.bias_check) runs the bias with one DAC copy at each of codes 0, 16,
18, 20, 31, 32, 48 and 63, each loaded as in the ring core decks, from eleven starts at the three
corners, the four crossings and the other supply end of ss and ff at -40 and 125 °C, and takes the
start-up from EN at the three corners (Design failures, "Compensated bias with one operating
point"). Every start came to the same state within 0.12 % in bias node voltages, XN1's current and
each DAC diode's current and starve voltages, including the transient fallback and the guesses near
full current, near none and at the stuck state (run of the final netlist).

| Condition | XN1 current | Worst spread over the starts | Kick at most |
|---|---|---|---|
| tt | 26.07 µA | 0.064 % | 6.3 mV |
| ss_hot | 21.71 µA | 0.026 % | 8.6 mV |
| ff_cold | 31.52 µA | 0.044 % | 3.3 mV |
| ss_cold | 25.56 µA | 0.018 % | 0.4 mV |
| ff_hot_low | 30.77 µA | 0.034 % | 9.7 mV |
| ss_fast_passives | 33.25 µA | 0.027 % | 4.8 mV |
| ff_slow_passives | 21.33 µA | 0.104 % | 5.9 mV |
| ss, 1.89 V, -40 °C | 22.77 µA | 0.114 % | 5.3 mV |
| ss, 1.89 V, 125 °C | 18.53 µA | 0.024 % | 29.1 mV |
| ff, 1.71 V, -40 °C | 35.12 µA | 0.110 % | 2.6 mV |
| ff, 1.89 V, 125 °C | 26.70 µA | 0.020 % | 27.3 mV |

From EN the DAC's supply current came within 1 % of its final value after 1.30 µs at tt (code 10),
0.99 µs at ss_hot (code 22) and 1.73 µs at ff_cold (code 4), and within 0.1 % after 2.5 µs and
2.0 µs at tt and ss_hot. At ff_cold the bypass opens before the core is up and leaves XPC's gate
8.7 mV off, and the current crept by a further 0.25 % between 3 and 8 µs with that gate already
settled.

### Bias start-up from EN

Start-up transients of bias and DAC from EN with the earlier filter of about 50 µs and its bypass
switch (Design failures, "Bias start-up slower than the BIAS state"):

| Condition | PBIAS within 0.1 mV of its final value | Bypass opened |
|---|---|---|
| tt | about 400 ns | 710 ns |
| ff_cold | about 400 ns | 480 ns |
| ss_hot | 600 ns | 1070 ns |
| ss_cold | 700 ns | 820 ns |
| ff, 1.71 V, 125 °C | 700 ns | 810 ns |

The opening left XPC's gate 0.09 to 0.32 mV high (XBD, a half-size dummy, takes back most of the
switch's charge), 0.3 to 0.9 % of the current, which the filter then removes over its own time
constant.
