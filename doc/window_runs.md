# Window runs

A window run checks the sampler against the quantity it is meant to null. We hold the band and
the fine code, enable injection and let the ring take one reference edge every 10 ns, and then
read three things from the same transient: the sampler's sign, the mean correction and the
reference spur of CLK_OUT. Over a handful of fine codes around balance, EARLY must change from 1
to 0 within one fine LSB of the code where the spur is least.

## Deck

The run uses the whole analog deck: circuits/grove_edge.sp with every block, the reference
through a kit buffer and the serializer load on CLK_OUT, all built by grove_edge/loop.py's deck
pieces. The logic is replaced by held levels: the band, N = 10, INJ_EN high and the fine code
under test. LOSS_CLR is pulsed at 1 ns, so the first window is a waiting window and the ring
hands over as it does in the loop. Each code runs for 0.25 µs (25 reference cycles, about 3 CPU
minutes at tt on the shared machine).

```
make window-run CORNER=tt
.venv/bin/python -m grove_edge.window_run --corner ss_hot --band 34 --fine 62 --codes 50,53
```

The band and the free-running 1.0 GHz fine code come from grove_edge/blocks.py's short ring-core
runs, unless `--band` and `--fine` are given. The first codes are that fine code and 3 LSB either
side (or `--codes`). The script then bisects towards the flip of EARLY and adds the two
neighbours of the code of least spur, up to 11 runs. It exits non-zero when the flip is not
within one LSB of the least spur.

## Figures

| Column | Meaning |
|---|---|
| early | EARLY just before each of the last 10 windows opened, that is the decision of the window before |
| correction_ps | mean of `measure.corrections` over the last 10 reference cycles, positive when the ring ran fast and was retarded |
| spur_dbc | larger reference sideband of CLK_OUT over the last 200 ns (`measure.spur_dbc`) |
| p1_fall_ps | P1's injected fall less the shadow's S1 fall, less the same skew in free cycles, mean of the last 10 windows |
| p2_skew_ps | P2's first rise after the injection less the shadow's S2 rise, less the same skew in free cycles |
| input_ps | D less C at the latch in the window with the smallest difference |
| decide_ps | latch clock to a split of VDD/2 between its outputs in that window |

The shadow (S1, S2) is the sampler's eighth-scale copy of the gate's ring branch and of stage 2,
so S1 falls where P1 would have fallen without the injection. p1_fall_ps is therefore how far the
injected edge lands from the ring's own edge, which sets the high time of the injected cycle.

## Results

All figures are from the schematic. The input and decision columns are taken in the window with
the smallest latch input of the whole run, which can be one of the first windows after the
hand-over rather than a settled one.

### tt, shadow as retrimmed

Run: `python -m grove_edge.window_run --corner tt --no-level --band 26 --fine 57 --codes 43,45 --runs 5`.

TT_FINAL

### Shadow as first trimmed

These runs were made before S2's load was trimmed again (doc/failures.md, "Shadow trim lost with
the new injection pull-up"). In free cycles D then rose 18.5 ps after C.

At tt: `python -m grove_edge.window_run --corner tt --no-level --band 26 --fine 57 --codes 42,45,48`.
The band and fine code came from blocks.find_codes at tt (band 26, fine 57). Balance is about
14 LSB faster than that code in the whole deck (see the note on block runs below), so the codes
were set by hand after a first run at fine 53 gave -75 ps of correction (that run stopped when
the window opened after the last reference edge and REF_LOST rose, since fixed by drawing the
reference two cycles past the stop).

| Fine | EARLY (last 10) | Correction (ps) | Spur (dBc) | P1 fall (ps) | P2 skew (ps) | Latch input (ps) | Decision (ps) |
|---|---|---|---|---|---|---|---|
| 42 | 1111111111 | +9.20 | -41.73 | +43.97 | -3.59 | +14.22 | 79.0 |
| 43 | 1111111111 | +2.36 | -56.13 | +37.70 | -10.54 | +7.75 | 93.0 |
| 44 | 1111111111 | -4.04 | -44.90 | +31.13 | -17.09 | -0.01 | 121.7 |
| 45 | 0000000000 | -11.18 | -37.70 | +25.09 | -24.27 | -2.54 | 140.9 |
| 48 | 0000000000 | -36.00 | -27.67 | +1.71 | -49.41 | -2.85 | 119.5 |

EARLY flipped between fine 44 and 45 and the spur was least at fine 43, within one LSB. Zero
correction falls near fine 43.4, so the sampler balanced about 7 ps of correction on the fast
side. The run took 893 CPU seconds.

At ss_hot: `python -m grove_edge.window_run --corner ss_hot --no-level --band 34 --fine 62 --codes 45,48,51`,
stopped by hand during fine 50. blocks.find_codes gave band 34, fine 62.

| Fine | EARLY (last 10) | Correction (ps) | Spur (dBc) | P1 fall (ps) | P2 skew (ps) | Latch input (ps) | Decision (ps) |
|---|---|---|---|---|---|---|---|
| 45 | 1111111111 | +67.38 | -23.13 | +41.53 | +9.00 | +19.04 | 114.2 |
| 48 | 1111111111 | +42.71 | -26.73 | +22.89 | -14.86 | +2.47 | 157.1 |
| 49 | 0000000000 | +35.26 | -28.12 | +12.08 | -22.29 | +0.43 | 175.3 |
| 51 | 0000000000 | +17.77 | -32.33 | +3.79 | -35.49 | -14.52 | 120.1 |

EARLY flipped between fine 48 and 49, at about +38 ps of correction, while the spur was still
falling at fine 51. That misses the one-LSB rule. The latch decided a 0.43 ps input in 175 ps.

The P2 skew column does not cross zero where the correction does, so the shadow's free-cycle
skew is not a clean offset at P2 itself; the latch input (D less C, after the two inverters) is
what the sampler decides on.

## Reference level

With injection off and the codes held, REF_IN is held at one level for 100 ns and then at the
other for 40 ns. The period is timed over the last 30 ns before the change and over 30 ns
starting 10 ns after it, because the decoupled starve nodes take about 60 ns to settle from the
operating point. The run starts with the reference low, because at ss_hot the operating point
with the reference high did not converge in 11 minutes (`--high-first` starts it high).

| Corner | Codes | Held high (ps) | Held low (ps) | Change | Run |
|---|---|---|---|---|---|
| tt | band 26, fine 56 | 1010.63 | 1009.82 | -0.080 % | `window_run --corner tt --band 26 --fine 56 --high-first` (its window part stopped at fine 53, see below) |

## Block runs and the balance code

At tt the ring-core runs of blocks.find_codes put 1.0 GHz at band 26, fine 57, while the whole
deck with injection off ran at 1010.6 ps at fine 56, about 1 % slow, and the window runs balance
near fine 43.4. The core runs time the ring over 8 periods from 3 ns after it is released, and
the starve nodes now carry about 1 pF of decoupling each. In the reference-level run the period
still drifted by 2 ps between 12 and 56 ns. We suspect the early count, but a longer core run
has not been made to confirm it.
