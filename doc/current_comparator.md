# current_comparator

The comparator cell holds the quantizer of asdm1 and everything between it and the summing
nodes: two Traff current comparators with a cross-coupled latch (thesis section 5.5), the
differential current-starved delay stage (section 5.7), the complementary DAC drivers and the
current-steering feedback DAC with its reference. Its input is the differential output
current of gmc_integrator, and its output is the DAC current on the summing nodes, so the
cell closes the loop. The forward path from the capacitor voltage to the DAC current sets
the loop delay, and with it the idle frequency.

## Circuit

Each input carries one Traff comparator. An inverter reads the input node, and two
followers from the inverter's output, an NMOS to vdda and a PMOS to vss, return large input
currents to the rails. A transmission gate of minimum width from the inverter's output back
to its input, the resistive feedback of thesis section 5.5.1, makes the stage a
transimpedance amplifier near zero current, so the inverter's output moves at once with
the input current instead of waiting for the input node to cross a dead band. The feedback
holds the input near the inverter's threshold, so the integrator's outputs stay inside their
headroom of 1.17 to 2.68 V (the design note *gmc_integrator*). One sink of 7.5 uA on each input shifts
the point where that channel's current changes sign, so each channel switches at its own
threshold of the differential current and the pair has a hysteresis of about twice the sink
in differential current. Any common-mode current that the integrator leaves on its outputs
moves both thresholds by the same amount and is referred to the capacitor voltage with the
hysteresis. The sink must exceed that current, up to 3.2 uA (ss_hot, gmc bench in the
sign-off run at commit 5106be7, reports/gmc_integrator.md), or both channels rest in the
same state.

The latch is a pair of NAND gates cross-coupled between the channels. A falling inverter
output sets its own side, and both inverter outputs high hold the state, so the latch's
outputs are complementary at every input and the DAC never stands with both switches on.
The NAND gates' switching point must stay below the inverter outputs' level at rest with the
integrator's offset on both inputs. A test holds the latch's state at every corner with
+-3.2 uA of common-mode current on both inputs, and a NAND skewed for speed (PMOS of 10 um)
failed it at tt and ff_cold in a run of 2026-12-21 on the sizes of that round, before the
first commit of the cell. From the latch on, each channel has a current-starved inverter
loaded by a square cap_mim_m3_1, a buffer and the DAC driver. Both channels are drawn alike
and mirror each other device for device, in the schematic and in the layout, so the rising
edge of one is the falling edge of the other and the pair's crossing carries no systematic
skew (D1).

The NAND latch sets one side before it clears the other, and each channel ramps its own
load, so on their own the two drivers do not switch together: the driver that turns its
switch on falls first. Both switches conduct while the other driver still rises, the DAC's
current divides between the summing nodes by the switches' own match, and pwm follows the
end of that overlap. A mismatch of the channels' delays or of the switches then moves the
charge of every edge the same way, a charge a period that the edge rate fc (1 - v^2) turns
into a second harmonic. Two inverters cross-coupled between the buffers' outputs (mxp and
mxn, as wide as the buffers) therefore tie ep and en, so that both drivers switch at one
instant that both channels set. The pair adds delay, which the sizing's refinement of the
MIM load takes back. In the sign-off run on the views of commit a7382a0 (2026-12-22) the
falling driver crossed 1.65 V 27 to 43 ps before the rising one at tt and 27 C and 42 to
63 ps before it with ss transistors at 125 C, where the cell without the pair gave 0.43 to
0.45 ns and 0.58 to 0.61 ns (the same benches on the views of commit 60c1e92). A pair of half
the buffers' width was too weak: in one mismatch sample the channel that came first fought
it, and the drivers' delay to pwm moved with the interval before each edge. With the pair,
ngspice finds the operating point of some mismatch samples only by its transient fallback,
10 of the 40 idle samples and 4 of the 20 tone samples at tt in that run, and such an idle
run takes about 130 s of analysis where the others take about 5 s. The pair's crossover
current raises the cell's supply current at tt from 350.4 to 366.1 uA (the reports
*current_comparator: predicted against simulated* at commits 32859b6 and 947c78f).

The DAC's source is a wide-swing cascoded PMOS mirror whose input carries I_dac = vref /
R_dac. An amplifier holds the top of R_dac at vref through an NMOS follower.
Both of the amplifier's inputs are shifted up by matched PMOS followers, so that its NMOS
pair can drive the follower's gate, which sits a gate voltage above vref. R_dac is a chain
of res_high_po segments of the same width and length as the converter's degeneration, so
full scale, the DAC current times the converter's effective resistance, follows vref
alone (D2). Two PMOS switches steer the source to sump or sumn. Each summing node also
carries a sink of I_dac/2, an NMOS of half the follower's width under a resistor of twice
R_dac, which returns the DAC's common-mode current, because the converter's CMFB can trim
only about 10 uA a side.

The node between the source and the switches (dac) follows whichever summing node it feeds.
At every DAC edge its capacitance moves a charge that grows with the integrator's swing at the
edge, and at the edge rate fc (1 - v^2) that charge is a third harmonic of the input, about
(2 C_dac / C_int) (Td fc) M^2 / 4. The mirror therefore sits behind PMOS cascodes (mcs on the
output, mcd in the input branch), so that only the cascodes' drains, the switches and their
short wiring move with the summing nodes. The follower's drain hangs from the mirror's gate
through a chain of half-length R_dac segments (rc), and the cascodes' gate (vcas) is the lower
end of that chain. It sits vref times the ratio of the chain to R_dac below the mirror's gate,
so the mirror's drain voltage follows the mirror's own gate voltage and not a bias current.
A gate bias from ibias was tried first and moved with ibc, which is 11.2 uA at ss_hot and
125 C, so the output cascode kept only about 80 mV over vdsat in the extracted loop. Both
sides of the mirror sit at the same drain voltage, so the DAC current keeps the mirror's
ratio.

| Port | Direction | Function |
|---|---|---|
| vdda | supply | 3.3 V |
| vss | ground | also the substrate ring |
| inp, inn | input | differential current from the integrator's outp and outn |
| sump, sumn | output | DAC current into the summing nodes |
| drvp, drvn | output | DAC driver pair, for level_down |
| ibias | input | bias current of 10 uA into the cell |
| vref | input | reference voltage of the DAC, from bias_reference (a bench source in the comparator bench) |

A rising sump - sumn raises the current into inp and sets zp, which ends with drvp low, so
the source feeds sumn and the loop is negative.

## Sizing

The idle frequency is predicted with Tsypkin's locus (thesis section 3.3), for a loop of
slope S = I_dac / C, delay Td, hysteresis eps referred to the capacitor voltage and the
summing nodes' leak. A pure integrator would give the period 4 (Td + eps/S). C is the
integrator's node capacitance from its sizing plus the DAC's drain overlap, I_dac comes from
vref, R_dac at the point's temperature and the mirror from the device tables, and eps is
2 (I_s - i_cm) / g_c, with i_cm the integrator's predicted output offset.

The delay of the Traff comparator depends on how fast its input current crosses its
threshold, and no closed form of the device tables gives it to a few percent. The sizing
therefore runs the forward path, the schematics of gmc_integrator and current_comparator,
in ngspice with the summing nodes driven by a triangle at the point's idle slope, and reads
the delay from the triangle's zero crossing to the DAC current's. That delay holds eps/S, and
Td is what is left of it. The schematics carry every device's junctions and the wiring
capacitance of each net from the last extraction of asdm1 (the wiring table, wiring/asdm1.txt,
described in the design note *asdm1*), because in the first extraction of the cell (sign-off
run of 2026-12-20 on its first views, which were not committed) the wiring made the comparator
bench's rising delay at tt 6.1 ns against 2.5 ns on the bare schematic. The comparator's own
nets and the nets that join it to the other cells (outp, outn, drvp, drvn, ibc, vref) carry the
wiring of the whole block, routes included. Two runs at tt with two MIM loads, refined until the
reference point is within 1% of 63 MHz, give the load by interpolation in capacitance, and the
chosen load is then run at every corner at -40, 27 and 125 C. The sizing fails unless every
point keeps 15% to the window of 40 to 100 MHz.

The comparator bench simulates the cell's own extraction, so its predictions take the cell's
own nets from the same table and its ports from the cell's own extraction, which the table
keeps in a block of its own. A change of the floorplan, or of a device that it places, needs a
new table (`make wiring`), and the comparator bench's delay rows, which compare the extracted
cell with the annotated schematic, show when the table has gone stale.

vref is chosen as I_dac times R_dac at tt, so that the DAC carries 40 uA there. The DAC's
noise joins the front end's estimate in the design note *gmc_integrator*. The source and its
mirror's input are steered from node to node at the idle frequency, so their flicker noise
leaves the band and only their white noise is counted, while the sinks and their resistors
stay on their nodes. The cascodes' own noise is left out, because the mirror's output
resistance degenerates it.

The mirror, its cascodes and the follower must keep 150 mV of drain-source voltage above
vdsat at every corner, with the summing nodes 75 mV either side of their level, and the
sizing fails otherwise. The summing nodes sit near 2 V, so the mirror, the cascode and the
switch share about 1.3 V. The mirror's units are 10/2 um for that reason, and the switches
are 2/0.5 um, whose drop of up to 0.3 V (ss_hot) still fits.

## Layout

The comparator's input inverters, their PMOS halves, the DAC's source and its cascodes are
common-centroid arrays with dummies. The steering switches flank the cascodes in a band of
their own below the source, as a mirrored pair, so that the dac node stays within that band.
The chain rc sits in the row of the other resistor chains. A closed substrate ring of p-tap,
with its contacts, li and metal1 all round and tied to vss, encloses every device of the cell.
Extraction cannot see that ring, so `make check-ring` runs arrhythmic_sizer/ring_check.py on
the built GDS in `make check`. The check finds the cell by name, the cell itself today and its instance in
asdm1 later, and fails unless a closed p-tap ring with closed li and metal1 and contacts
along its whole length encloses every gate, resistor body and MIM plate of the cell. The
fault guard_ring_deleted leaves the ring out of the generated layout, and the sign-off's
faults check requires the ring check to fail on it.

## Bench

The comparator bench drives the extracted cell with differential current steps of +-30 uA a
side and then with a slow triangle of +-40 uA a side, holds the DAC's outputs at the
summing nodes' level of tt through 100 ohm, and prints the rising and falling delays from the input
current's zero crossing to the DAC current's, their difference, the same delays to the
driver pair's crossing and their skew, the hysteresis as a current and referred to the
capacitor voltage, the DAC current and the supply current.

| Row | Figure | Bound |
|---|---|---|
| comparator_delay_rise | rising delay against the annotated schematic's | +-10% |
| comparator_delay_fall | falling delay against the annotated schematic's | +-10% |
| comparator_dac | DAC current against vref over R_dac through the mirror | +-5% |
| comparator_supply | supply current, bias pin left out | 450 uA |

The delays are predicted by the same bench on the schematic annotated with its junctions and
the wiring table, in the sizing run, so their rows hold the table to the layout. The holding
sources would ring in their current for a few time points after each edge without the
resistor, and crossings of the DAC current within 0.5 ns of each other are taken as one
edge. 

The bench runs with a maximum step of 20 ps. `make study-comparator-accuracy` reruns it at
1 ps on the extracted netlist (D5). At a step of 50 ps the delays came out up to 12.3 ps
shorter than at 1 ps (tt, rising), over the 5 ps allowed, so the step was cut to 20 ps, where
the largest difference is 3.1 ps (ff_cold, falling delay). Both runs were made on 2026-12-21 on the views
of commit 134c1de, with the deck at 20 ps run in a copy of the configuration.

| Corner | Rise at 20 ps (ns) | Rise at 1 ps (ns) | Fall at 20 ps (ns) | Fall at 1 ps (ns) |
|---|---|---|---|---|
| tt | 2.7443 | 2.7434 | 2.7241 | 2.7229 |
| ss_hot | 3.3844 | 3.3844 | 3.3612 | 3.3615 |
| ff_cold | 2.2961 | 2.2980 | 2.2770 | 2.2801 |

## Loop study

`make study-loop` joins vi_converter, gmc_integrator and current_comparator as in asdm1, with
bias currents and vref from bench sources, ramps the supply, kicks the input by 10 mV for
10 ns and reads the idle frequency from the whole periods of the DAC driver pair's crossings
between 0.5 and 1.5 us, with the `measure` module. It runs on the bare schematics and on the
extracted netlists. The bare schematics carry neither junctions nor wiring, so they are held
to the sizing's second prediction, made by the same loop equations on the bare schematics.
The figures below are from the runs of 2026-12-21 on the views of commit 77481c6, which are
the views of commit 429af56 unchanged, against the predictions of commit 429af56.

| Corner | Extracted (MHz) | Predicted (MHz) | Error | Bare schematic (MHz) | Predicted bare (MHz) | Error |
|---|---|---|---|---|---|---|
| tt | 62.03 | 62.82 | 1.3% | 103.13 | 96.32 | 6.6% |
| ss_hot | 47.25 | 46.92 | 0.7% | 80.10 | 73.77 | 7.9% |
| ff_cold | 80.33 | 82.15 | 2.3% | 132.06 | 123.7 | 6.3% |

Every error is within the 15% of the sign-off's prediction row, and the extracted loop, which
the idle bench will hold, is within the plan's goal of 5%. The wiring is what separates the
two columns. Without it the forward path is about 40% faster, and a prediction made from the
bare schematics for the layout would have been 37 to 42% off (fc_error_pct of the same runs
against the annotated prediction). Running each point's forward path a second time on a
triangle of its own predicted period moved the annotated errors from 1.3, 1.1 and 2.8% to the
figures above, and the bare ones from 3.9, 7.5 and 1.6%. The bare schematic's remaining 6 to
8% has not been traced.
