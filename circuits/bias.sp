* bias: gate voltage over a resistor with a supply feed, filtered into the output mirror, at zero current while EN is low

.subckt bias VDD VSS EN NBIAS PBIAS

* core: XNB's gate voltage across XRX and XRH, about 6.4 uA a branch at tt
* The loop through XNB and XNA holds G at XNB's gate-source voltage, and XNA carries the resistor
* current less what the supply feed brings in. The gate voltage falls by about 0.5 mV/K and the
* xhigh_po resistor by 0.25 %/K, so the branch current falls about 16 % from -40 to 125 C, which
* holds the ring's frequency at a held code against its own temperature coefficient.
XPA PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 m=2
XNA PBIAS D G VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XPB D PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 m=2
XNB D G VSS VSS sky130_fd_pr__nfet_01v8 w=3.7 l=2 ad=1.073 as=1.073 pd=7.98 ps=7.98 nf=1
XRX G mid VSS sky130_fd_pr__res_xhigh_po_0p35 l=9.03
XRH mid VSS VSS sky130_fd_pr__res_high_po_0p35 l=1

* supply feed into G, high_po for its low temperature coefficient
* It brings in about two thirds of what XNA carries, so the branch current falls about 12 % from
* 1.71 to 1.89 V, against the ring and DAC that run 10 % faster there at a fixed bias.
XRS G rsm VSS sky130_fd_pr__res_xhigh_po_0p35 l=1
XRSH rsm rs VSS sky130_fd_pr__res_high_po_0p35 l=254
XSW rs enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* output diode, 28 fingers of the coarse_dac unit at four times the core current, so Ilsb is a
* seventh of the core current as before. The diode is the only bias device left unfiltered, and
* four times its area and current quarter its noise power at NBIAS.
XPC NBIAS pf VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 m=8
XN1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 nf=28

* PBIAS filter into XPC's gate, about 220 kOhm into XPC's own 2.5 pF (0.5 to 0.6 us over corners)
* NBIAS itself stays on XN1's diode, because the DAC's drains swing with every band code and would
* move a filtered NBIAS for the filter's whole time constant. The time constant must stay well
* under the 10 us of ngspice's transient operating point, which a deck falls back on when gmin and
* source stepping fail. With 13 MOhm (57 us) that fallback left XPC's gate wherever it began, up to
* 0.3 V off, and the DAC ran at several times its current. The noise at VSP is within 4 % of the
* 13 MOhm filter's at 1 MHz and the same from 10 MHz, where the injection no longer takes out the
* ring's phase noise.
XRF PBIAS pf VSS sky130_fd_pr__res_xhigh_po_0p35 l=30

* filter bypass while EN is low and for about 710 ns after it rises (tt; 480 to 1070 ns over corners)
* XPC's gate starts through XBY and the filter takes over once the core has settled. XBD takes back
* the charge that XBY lets go as it opens.
XBY PBIAS fastb pf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XBD pf fast pf VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XBP fastb fast VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XBN fastb fast VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* two 8 um pfets in series; a single 20 um one has no valid model bin at ss
XDP1 ramp1 enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XDP2 ramp enb ramp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XDN ramp enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XDC VSS ramp VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=11 ad=3.19 as=3.19 pd=22.58 ps=22.58 nf=1
XFP fast ramp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XFN fast ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* enable, minimum devices (static)
XIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XOFFP PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XOFFN NBIAS enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XOFFD D enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1

* start-up, kick = NOR(enb, G) lifts D through XSK until XNA carries current and G rises
* Without current the supply feed holds G at 0.35 to 0.41 V, and in operation G is XNB's
* gate-source voltage, 0.67 to 0.76 V over corners. XSN2 is cut like XNB, so the kick falls where
* XNB starts to conduct, well below the working point at every corner. A kick that pulled PBIAS
* down (the first start-up) took the headroom from XNA, whose drain is PBIAS, and could hold the
* bias at 0.7 mA. Sensing D instead of G, that kick let go at D near 0.6 V, before XNA turned on,
* and held it at a few nanoamperes.
XSP1 nor1 enb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSP2 kick G nor1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSN1 kick enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XSN2 kick G VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
* follower, lifts D to about 1.1 V and is off once the kick falls, since D then sits above it
XSK VDD kick D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.ends bias
