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
hands over as it does in the loop. Each code runs for 0.25 µs (25 reference cycles, 4 to 6.5 CPU
minutes a code at every corner on the shared machine).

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
| p1_rise_ps | P1's first rise after the injection less the shadow's S1 rise, less the same skew in free cycles |
| compared_ps | D less C at the compared edge (the first rise after the injection), mean of the last 10 windows |
| free_dc_ps | D less C in free cycles |

The shadow (S1, S2) is the sampler's eighth-scale copy of the gate's ring branch and of stage 2,
so S1 falls where P1 would have fallen without the injection. p1_fall_ps is therefore how far the
injected edge lands from the ring's own edge, which sets the high time of the injected cycle.
p1_rise_ps shows how late P1 rises again after the injection, which the compared edge comes too
early to see. Every skew is taken over the last 200 ns, because the first cycles after the
operating point and the waiting window moved the free-cycle mean of P1's rise by up to 20 ps at
ss_hot (the tables of the first trim below took them over the whole run). `--reread` prints the
figures of earlier runs again from their waveforms.

## Results

All figures are from the schematic. The input and decision columns are taken in the window with
the smallest latch input of the whole run, which can be one of the first windows after the
hand-over rather than a settled one.

### Gate with the released injection pull-down (attempt)

These runs tried a gate whose ring branch's pull-up was no longer selected and whose injected
pull-down let go once P2 had risen, through a device driven by P2 inverted (Design failures,
"Ring pull-up left on and the injected pull-down released by P2"). The gate was not kept, and
"Present band plan, every corner" below describes the present one. The bands and the shadow are
those of shadow P, and each code ran as its own job, as below.

| Corner | Band | Least spur | EARLY flip | One-LSB rule | P1 fall at the flip (ps) | P1 rise near balance (ps) | CPU (s), window runs |
|---|---|---|---|---|---|---|---|
| tt | 11 | 38, -35.88 dBc | 39..40 | met, one LSB above | +17.7, +6.7 | +8 to +13 | 976 in 4 runs |
| ss_hot | 17 | 64 of 61 and 64, -38.03 dBc | above 64, no reading at 65 | not judged | +0.1 at 64 | +15 | 540 in 2 runs |
| ff_cold | 8 | 46, -35.38 dBc | 45..46 | met | +54.1, +42.6 | -3 to 0 | 1078 in 4 runs |

At ss_hot the window at fine 65 opened after the INJ edge in the first cycle after the waiting
window, REF_LOST rose, and the run gave three reference cycles, too few to read. The run at fine
63 hung in its transient operating point (a singular matrix at the window's node gdb) and was
stopped after 640 CPU seconds. The ring branch's pull-up pulled against an early injection until
P3 rose, which at fine 64 held P1's injected fall back to 155 ps after INJ, so the window, which
opens about 1.6 d after P1's rise at ss_hot, had only about 16 ps in hand there. The injected P1
fall landed within 20 ps of the ring's own at tt's flip and at ss_hot, but 43 to 54 ps late at
ff_cold's. With the present gate P1 fell 95 ps after INJ at ss_hot, fine 61.

| Corner | Fine | EARLY (last 10) | Correction (ps) | Spur (dBc) | P1 fall (ps) | P1 rise (ps) | Compared D less C (ps) | Free D less C (ps) | Decision (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 37 | 1111111111 | +13.91 | -35.13 | +33.21 | +8.01 | +16.42 | +23.88 | 92.9 | 254 |
| tt | 38 | 1111111111 | +1.25 | -35.88 | +23.56 | +9.13 | +4.11 | +24.14 | 110.8 | 275 |
| tt | 39 | 1111111111 | -5.80 | -33.98 | +17.69 | +10.32 | -1.78 | +24.44 | 110.0 | 196 |
| tt | 40 | 0000000000 | -18.87 | -30.26 | +6.72 | +12.72 | -16.07 | +21.08 | 130.9 | 252 |
| ss_hot | 61 | 1111111111 | +20.29 | -33.34 | +16.41 | +15.64 | +17.09 | +20.96 | 176.5 | 287 |
| ss_hot | 64 | 1111111111 | -4.68 | -38.03 | +0.09 | +14.97 | -3.26 | +22.53 | 177.3 | 253 |
| ff_cold | 45 | 1111111111 | +22.02 | -34.36 | +54.10 | -2.80 | +8.53 | +10.84 | 71.7 | 219 |
| ff_cold | 46 | 0000000000 | +7.02 | -35.38 | +42.55 | -1.17 | -2.92 | +11.18 | 90.4 | 273 |
| ff_cold | 47 | 0000000000 | +1.16 | -33.82 | +38.65 | -0.51 | -6.87 | +11.42 | 91.0 | 274 |
| ff_cold | 48 | 0000000000 | -5.03 | -32.05 | +33.99 | +0.44 | -12.71 | +10.79 | 67.5 | 312 |

Against the present gate, P1's rise after the injection came 31 ps earlier at ss_hot and about
11 ps later at ff_cold, where the present gate's rise is early. The least spur moved from fine 37
to 38 at tt and from 48 to 46 at ff_cold, where it rose from -38.75 to -35.38 dBc.

The loop, hand-over and loss-of-reference benches were run with this gate too (`signoff sim`,
schematic). The loop bench's figures, with those of the present gate in the last column:

| Corner | Held at | Spur (dBc) | Shortest pulse | Step agreement | Present gate |
|---|---|---|---|---|---|
| tt | fine 38, locked | -35.88 | 42.1 % | 14.9 % | -34.4 dBc, 42.8 %, 9.7 % |
| ff_cold | fine 47, locked | -33.84 | 39.2 % | 19.1 % | -38.7 dBc, 40.6 %, 15.6 % |
| ss_hot | fine 63, by hand with a 1 GOhm node shunt | -39.13 | 47.9 % | – | – |

At ss_hot the bench's injection decks lost windows (4 injections in the inject_2 deck), so it had
no sampler flip, and its held run at fine 63 hung in the transient operating point and was stopped.
The same held deck run by hand with the node shunt held lock with corrections of +3.5 ps. The
hand-over bench at ss_hot gave a shortest pulse of 48.0 % (44.8 % with the present gate), and the
loss-of-reference bench at tt met its rows (1 cycle, 47.9 %, 1.01 %).

### Ring pull-up on RELEASE (attempts)

Two more versions of the gate above put the ring branch's pull-up select on RELEASE, P2 inverted
(Design failures, "Ring pull-up enabled by P2 alone sped up the free ring (attempt)" and "Second
pull-up select on RELEASE slowed the free ring (attempt)"). Each is a window run at one code,
against +1.25 ps of correction at tt, fine 38, with the gate above.

| Version | Corner, fine | Correction (ps) | Other figures |
|---|---|---|---|
| XPSA's gate on RELEASE instead of VSS | tt, 38 | +97.88 | free D less C -9.3 ps against +24.1 ps |
| XPSA on SELB at 4 µm, a second 4 µm select on RELEASE | tt, 38 | -53.84 | spur -23.44 dBc |
| the same | ss_hot, 61 | – | period 1.0155 ns, first regular window after INJ, REF_LOST rose |

In the first version ua left Y at every P2 fall, and its ss_hot runs were stopped. RELEASE was not
saved in the runs of the second.

### Eighth fine bit (attempt)

A build with an eighth fine bit (Design failures, "Eighth fine bit gave 17 %, not 24 % (tried, not
kept)") was run at tt at band 23. EARLY flipped between fine 109 and 110 while the spur was least at
105 (-44.94 dBc), 4 LSB off the rule, because the sampler's shadow follows P1 less closely at that
band. The loop bench on the same build locked at tt at fine 107 with -37.3 dBc, 2.17 mW and a
shortest pulse of 43.2 %.

### Present band plan, every corner

The tt run that was planned for the retrimmed shadow (band 26, fine 43 to 45) was not made,
because the band plan changed after the retrim (I0 of 8 units, a larger Ilsb, 0.55 µm fine
varactors) and band 26 no longer runs near 1 GHz. The codes now come from blocks.find_codes at
each corner, and each fine code ran as its own job in its own folder:

```
python -m grove_edge.window_run --corner CORNER --no-level --band BAND --fine FINE --codes CODE --runs 1
```

The script's own flip check therefore saw one code at a time, and the flips below are read from
the tables. The figures were printed again from the waveforms with `--reread`. The shadow loads
only its own nodes, so a code's ring figures agree within 0.5 ps and 0.2 dB between shadows,
while EARLY and the D less C skews belong to the shadow of the run.

| Shadow | S2 pfet (µm) | S2 nfet (µm) | S2 wire (fF) | Fine unit varactor (µm) |
|---|---|---|---|---|
| R, as retrimmed | 1.4 | 0.8 | 1.25 | 0.505 |
| 1, first lightening | 1.0 | 0.57 | 1.25 | 0.55 |
| 2, second lightening | 0.6 | 0.42 | 1.25 | 0.55 |
| P, present | 1.0 | 0.57 | 0.8 | 0.55 |

Shadow 2 ran from an edited copy of the netlist, named by SIGNOFF_HEADER and SIGNOFF_NETLIST.
The others ran from the sampler netlist as it stood.

Against shadow R, shadow 1 moved the compared skew by 8 to 9.5 ps at tt and ff_cold, shadow 2 by
21 to 23 ps and shadow P by 16 to 19 ps (tt fine 38 and 39, ff_cold fine 46 and 47). The latch
itself flips between -2.2 and -3.9 ps of compared skew.

| Corner | Band, block fine code | Least spur | EARLY flip, shadow P | One-LSB rule | EARLY flip, shadow R | P1 fall at the flip, shadow P (ps) | CPU (s), code search and window runs |
|---|---|---|---|---|---|---|---|
| tt | 11, 31 | 37, -36.05 dBc | 38..39 | met, one LSB above | 36..37 | +26.7, +19.8 | 641, 2909 in 10 runs |
| ss_hot | 17, 58 | 61, -33.39 dBc | 57..58 | missed by three LSB | 55..56 | +12.4, +3.8 | 521, 2524 in 9 runs |
| ff_cold | 8, 36 | 48, -38.75 dBc | 48..49 | met | below 46 | +46.7, +42.7 | 1029, 3661 in 11 runs |

At the flip the injected P1 fall lands within 20 ps of the ring's own only at ss_hot. In the
window with the smallest latch input of each run the latch decided within 165 ps, also at
ss_hot.

#### tt

| Fine | Shadow | EARLY (last 10) | Correction (ps) | Spur (dBc) | P1 fall (ps) | P1 rise (ps) | Compared D less C (ps) | Free D less C (ps) | Decision (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| 31 | R | 1111111111 | +59.21 | -24.29 | +88.61 | -8.23 | +52.40 | +9.50 | 92.9 | 292 |
| 36 | R | 1111111111 | +11.80 | -34.72 | +44.53 | +1.31 | +3.05 | +7.65 | 95.3 | 315 |
| 37 | R | 0000000000 | +4.62 | -36.05 | +37.73 | +3.07 | -3.94 | +7.85 | 112.4 | 328 |
| 37 | P | 1111111111 | +5.02 | -36.03 | +38.07 | +2.94 | +14.70 | +24.49 | 86.9 | 265 |
| 38 | R | 0000000000 | -8.04 | -34.29 | +26.52 | +5.80 | -16.35 | +8.10 | 121.4 | 300 |
| 38 | 1 | 0000000000 | -7.71 | -34.38 | +26.73 | +5.98 | -8.28 | +16.22 | 110.1 | 248 |
| 38 | P | 1111111111 | -7.68 | -34.39 | +26.74 | +6.10 | +1.56 | +24.77 | 113.1 | 291 |
| 39 | R | 0000000000 | -15.26 | -32.00 | +19.48 | +8.12 | -22.14 | +8.46 | 156.0 | 320 |
| 39 | 2 | 1111111111 | -14.85 | -32.13 | +19.79 | +8.53 | -1.29 | +29.40 | 114.0 | 297 |
| 39 | P | 0000000000 | -14.87 | -32.12 | +19.77 | +8.49 | -5.67 | +25.10 | 129.8 | 252 |

With shadow R, EARLY flipped between fine 36 and 37 and the spur was least at 37, which met the
rule. In free cycles D then rose about 8 ps after C. Shadow P moves the flip to 38..39, one
LSB above the least spur, still within the rule. Zero correction lies near fine 37.4. The
injected P1 fall lands 38 ps late at the code of least spur and 27 and 20 ps late at the flip,
so the 20 ps target is missed.

#### ss_hot

| Fine | Shadow | EARLY (last 10) | Correction (ps) | Spur (dBc) | P1 fall (ps) | P1 rise (ps) | Compared D less C (ps) | Free D less C (ps) | Decision (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| 55 | R | 1111111111 | +51.62 | -24.90 | +28.42 | +43.95 | +4.41 | +8.86 | 149.1 | 310 |
| 57 | P | 1111111111 | +33.13 | -27.94 | +12.39 | +47.02 | -2.18 | +20.26 | 165.0 | 254 |
| 58 | R | 0000000000 | +22.03 | -30.06 | +3.65 | +47.96 | -28.51 | +6.42 | 110.7 | 288 |
| 58 | P | 0000000000 | +22.28 | -30.01 | +3.77 | +48.36 | -13.82 | +20.47 | 163.6 | 282 |
| 59 | P | 0000000000 | +14.50 | -31.62 | -1.26 | +47.96 | -19.43 | +20.74 | 130.9 | 272 |
| 60 | R | 0000000000 | +6.15 | -33.05 | -6.46 | +47.01 | -37.37 | +6.95 | 107.4 | 299 |
| 61 | 1 | 0000000000 | -1.45 | -33.39 | -10.67 | +46.23 | -34.65 | +13.94 | 105.2 | 252 |
| 61 | P | 0000000000 | -1.41 | -33.39 | -10.66 | +46.47 | -28.45 | +21.21 | 113.9 | 289 |
| 62 | R | 0000000000 | -12.48 | -31.72 | -14.85 | +42.18 | -44.35 | +7.42 | 93.6 | 278 |

A run at fine 54 spent over 1000 CPU seconds in its transient operating point and was stopped.

The spur is least at fine 61, near zero correction (fine 60.8), but EARLY flips between 55 and
56 with shadow R and between 57 and 58 with shadow P, three LSB short, so ss_hot misses the
rule. P1's rise after the injection comes 42 to 48 ps late against its shadow here (P1 rise
column), against 1 to 9 ps at tt and -8 to -15 ps at ff_cold near balance. That rise waits for
the window to close, and it retards the ring after the compared edge, where the sampler cannot
see it (Design failures, "Sampler blind to the late close at ss_hot"). The injected P1 fall
lands 12 and 4 ps late at the flip.

#### ff_cold

| Fine | Shadow | EARLY (last 10) | Correction (ps) | Spur (dBc) | P1 fall (ps) | P1 rise (ps) | Compared D less C (ps) | Free D less C (ps) | Decision (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| 36 | R | 1111111111 | +111.39 | -18.51 | +134.25 | -15.14 | +74.56 | -4.81 | 76.5 | 365 |
| 46 | R | 0000000000 | +12.45 | -35.79 | +55.55 | -12.83 | -10.45 | -4.92 | 105.6 | 369 |
| 46 | 1 | 0000000000 | +12.92 | -35.59 | +55.56 | -12.81 | -1.01 | +3.39 | 84.2 | 339 |
| 46 | 2 | 1111111111 | +12.95 | -35.58 | +55.55 | -12.83 | +12.28 | +16.70 | 101.3 | 328 |
| 46 | P | 1111111111 | +12.93 | -35.58 | +55.55 | -12.83 | +8.95 | +12.18 | 70.8 | 304 |
| 47 | R | 0000000000 | +5.98 | -38.49 | +50.85 | -11.98 | -14.99 | -4.65 | 82.5 | 338 |
| 47 | P | 1111111111 | +6.48 | -38.35 | +50.84 | -11.86 | +3.91 | +12.45 | 79.7 | 315 |
| 48 | R | 0000000000 | +0.41 | -38.59 | +46.75 | -11.23 | -19.63 | -5.60 | 57.2 | 386 |
| 48 | P | 1111111111 | +0.88 | -38.75 | +46.73 | -11.01 | -2.98 | +11.78 | 84.5 | 304 |
| 49 | P | 0000000000 | -5.37 | -36.36 | +42.70 | -10.16 | -8.23 | +12.02 | 80.6 | 326 |
| 50 | R | 0000000000 | -20.67 | -31.08 | +30.44 | -8.05 | -33.70 | -5.09 | 76.6 | 286 |

The spur is least at fine 48, with 47 within 0.4 dB, and zero correction lies near 48. With
shadow R, EARLY was already 0 at fine 46, so its flip lay at least two LSB below the least spur
and missed the rule.
Shadow 1 still gave 0 at 46, shadow 2 moved tt's flip too far (tt, fine 39), and shadow P
flips at 48..49, which meets the rule. The injected P1 fall lands 47 to 56 ps late near
balance, far from the 20 ps target.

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

After S2's lumped load was trimmed again (shadow R), D and C rose within 1 ps of each other in free
cycles at tt (fine 44, a 50 ns run).

### Earlier gates

These window runs at tt, with the codes held, tried the gate, the window and the shadow before
the present ones, and before the script printed the columns above. Each row names what was run.

| What was run | Fine | Result |
|---|---|---|
| SEL moving first at every change, divider clock inverter 2.4 times wider | held | a window in every reference cycle from +115 to -165 ps of correction |
| close of one starved stage and a buffer, INJ pull-down starved | 56 and near 64 | +50 ps of correction at the preset code 56, about zero near 64 |
| INJ pull-down starved like the ring's own | 56 | phase after an injection following the phase before with a slope of 0.45 to 0.9, corrections alternating +123 and -57 ps |
| INJ pull-down unstarved | 24 to 64 | P1 falling 35 to 65 ps after INJ from any level, corrections settled within two cycles from +362 ps (fine 24) to -77 ps (fine 64) |
| unstarved pull-down a quarter as wide | – | slower than the starved one, corrections alternating at every code |
| unstarved pull-down, 8 µm, injected fall against the shadow's | 43 and 44 | 31 to 38 ps late |
| unstarved pull-down at 4 µm | 56 (80 ns run) | injected fall about 30 ps late, compared skew alternating by ±12 ps |
| shadow loads an eighth of the ring node's devices and wire | 56 (band 26) | S1 fell 16 ps and S2 rose 47 ps after P1 and P2 in free cycles |
| guard ANDing TC and INJ with a pulse of P1, reference held high | held | pulse at the flag latch for only 50 ps, REF_LOST low |
| guard flop clocked by P1's rise, reference held high | held | REF_LOST 0.3 ns after the first missing edge was due |

## Reference level

With injection off and the codes held, REF_IN is held at one level for 100 ns and then at the
other for 40 ns. The period is timed over the last 30 ns before the change and over 30 ns
starting 10 ns after it, because the decoupled starve nodes take about 60 ns to settle from the
operating point. The run starts with the reference low, because at ss_hot the operating point
with the reference high did not converge in 11 minutes (`--high-first` starts it high). This run
was made with the band plan before I0 of 8 units and has not been repeated.

| Corner | Codes | Held high (ps) | Held low (ps) | Change | Run |
|---|---|---|---|---|---|
| tt | band 26, fine 56 | 1010.63 | 1009.82 | -0.080 % | `window_run --corner tt --band 26 --fine 56 --high-first` (its window part stopped at fine 53, see below) |

## Block runs and the balance code

With the present band plan the fine code of blocks.find_codes comes from ring-core runs settled
for 60 ns. The code of least spur in the window runs lies 6 LSB above it at tt (31 against 37),
3 LSB at ss_hot (58 against 61) and 12 LSB at ff_cold (36 against 48), so the whole deck with
injection runs faster than the core runs at the same code, most of all at ff_cold. With the
earlier band plan and 3 ns core runs, tt's block code lay 14 LSB off balance.

## Arming sweep

The falling reference edge that arms the waiting window is asynchronous to P1. It sets the arming
latch, and two flops clocked by P1's fall pass it on to the set stage, so a first flop that goes
metastable has a whole ring cycle to settle before the second one samples it. The arming sweep
checks this where it matters, at the instant where the first flop changes from one P1 fall to
the next.

Each run is one waiting window in the hand-over bench's deck (the top cell, the reference through
a kit buffer, the serializer load on CLK_OUT) with the codes held and a 5 ps time step. LOSS_CLR
is pulsed 3.5 ns before the reference falls and INJ_EN rises 1.5 ns before it. The script first
bisects the reference's falling edge to 1 ps on either side of the change, in runs that stop
3 ns after the edge, and then sweeps 5 ps either side of it in 1 ps steps, each run going on
until 3 ns after the hand-over edge.

```
make arming-sweep CORNER=ss_hot
.venv/bin/python -m grove_edge.arming_sweep --corner ss_hot --codes 17 59 --span-ps 5
```

Every run gives the set-up time (from INJ's fall to the P1 fall that the first flop took), the
flop's clock-to-output time, how long after a P1 rise the window opened and after how many P1
rises, whether the hand-over edge fell inside the waiting window, and the shortest CLK_OUT pulse
from the arming edge on. The script writes them to arming_sweep.csv in its run folder and exits
non-zero if any pulse is under 45 % or any hand-over edge is missed.

It has been run once, at ss_hot with band 17, fine 59 held and 3 ps either side (the second
command above with `--span-ps 3`, schematic, 895 CPU s in 12 bisection and 8 sweep runs). The
first flop took the P1 fall when INJ fell 180.7 ps or more before it, and the next one from
179.7 ps. Its clock-to-output time grew from 581 ps at 183.7 ps of set-up to 685 ps at the last
step it took, and was 456 to 458 ps on the next fall. In all 8 runs the window opened 225.3 to
225.6 ps after the second P1 rise that followed, took the hand-over edge, and the shortest CLK_OUT
pulse from the arming edge on was 48.9 % (low). It has not been run at tt or ff_cold.
