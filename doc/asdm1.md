# asdm1

asdm1 is the modulator: the five cells joined into the loop, with every bias current and the
DAC's reference taken from bias_reference, so no ideal source is left inside the block. The
netlist (netlist/asdm1.spice) instantiates the cells by name, and the sign-off takes their
subcircuits from the cells' own netlists.

| Instance | Cell | Connections |
|---|---|---|
| xvi | vi_converter | inputs inp and inn, outputs on the summing nodes sump and sumn, bias ibv |
| xg | gmc_integrator | summing nodes in, outputs outp and outn, bias ibg |
| xc | current_comparator | outp and outn in, DAC onto sump and sumn, driver pair drvp and drvn, bias ibc, reference vref |
| xb | bias_reference | ibv, ibg, ibc and vref |
| xl | level_down | drvp and drvn in, pwm and pwm_b out, on vddd |

The DAC feeds the summing nodes the other way round from the converter, which closes the loop
with negative feedback. pwm follows drvp, so a positive input gives pwm a duty cycle above one
half.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdda | supply | 3.3 V | analog supply. VDDA is 3.3 V, the voltage at which the rows hold. At 3.0 V with ss transistors at -40 C (the ss_hot corner at -40 C) the loop fails to start from a 200 ns or a 10 us ramp, and both DAC drivers stay low, although the idle bench, which starts from the DC operating point, oscillates at 3.0 V and not at 2.9 V (runs of 2026-12-22 on the views of commit e905a7c) |
| vddd | supply | 1.8 V | supply of level_down |
| vss | ground | | one ground for both domains |
| inp, inn | input | analog | differential input, common mode 1.65 V |
| pwm, pwm_b | output | 1.8 V | complementary pulse-width modulated outputs |

## Layout

The top cell is written by `assembly` from the outline and port labels that each cell's router
leaves, and places the cells' own GDS in two rows. The lower row holds gmc_integrator and
bias_reference, both flipped, and level_down, and the upper row vi_converter and
current_comparator. The integrator's MIM array therefore lies at the lower edge of the block,
98.9 um from the comparator's outline (the assembly refuses less than 40 um). Tracks run on
metal4 in the channels and trunks on metal3 in the gaps between the cells, and nothing is
drawn over a cell except the ends of its own pins. vdda, vss and vddd are 2 um wide across the
whole block. Every port is labelled on metal in the top cell, and drvp, drvn, sump, sumn,
outp, outn and vref carry plain labels, so that the benches can probe them under a layout
fault too. The comparator's guard ring is checked inside asdm1's GDS by the ring check of
`make check-ring`.

## Idle frequency

The idle frequency is predicted at every corner at -40, 27 and 125 C by the loop equations of
the design note *Loop analysis and measurement*, from the delay of the forward path at the point's own idle slope.
The forward path is gmc_integrator and current_comparator on their schematics with every
device's junctions and the wiring table below, fed by bias_reference's schematic, with
level_down and the decimator's load (15.3 fF a pin) on the DAC drivers, in ngspice at the
point. The slope is the DAC current, the point's own vref over r_dac through the DAC's mirror,
over the summing node's capacitance, and the hysteresis follows the comparator's bias current
at the point. The sizing writes the figures to bench/asdm1.json, which the idle and startup
benches read.

The comparator's MIM load is sized before bias_reference exists, on the same forward path with
bench bias sources, for 63 MHz at tt. The whole modulator then predicts within a few tenths of
a megahertz of it at tt, because bias_reference is trimmed to the same currents there.

## Wiring table

wiring/asdm1.txt holds the wiring capacitance of every named net of asdm1's extraction (the
sum of every capacitor on the net, coupling capacitors counted in full on both sides), and the
ports of current_comparator in its own extraction, which its bench simulates. It is written by
`arrhythmic-sizer wiring` from `signoff extract` of the layout as built, run on a copy of the
configuration without `extracted`, so that the netlists are Magic's with the schematic's net
names, and its first line names that extraction. The sizing reads it for the comparator's MIM load, the comparator
bench's predictions and the prediction of the whole. Nets that no schematic net matched (the
inner nodes of the resistor chains, which LVS merges) come out of the extraction named by their
position and are left out. A change of floorplan is followed by `make wiring` and `make`,
repeated until the sizing stops moving.

## Benches

| Bench | Stimulus | Record | Figures |
|---|---|---|---|
| idle | DC operating point with both supplies at full value, a 10 mV differential kick for 10 ns at 1 ns | 0.2 us after 0.1 us | fc_mhz at pwm's own VDDD/2 crossing, fc_pair_mhz at the pair's crossing, fc_error_pct, idda_ma, skew_ps from the DAC driver pair's crossing to pwm's |
| startup | VDDA from zero in 200 ns, VDDD at full value, the kick at 250 ns | 0.2 us after 0.8 us | the same |

Both run with a maximum step of 200 ps, written out in the `tran` line, and print their
analysis time and time points. The rows idle_frequency and supply_current hold the idle bench
at every corner at -40, 27 and 125 C, idle_frequency_prediction at each corner's own
temperature, and idle_frequency_sigma (a stretch row) over 40 mismatch samples at tt. The
project's rows startup_frequency and startup_frequency_prediction hold the startup bench to
the same window and tolerance, and the stretch row startup_frequency_temperature prints its
frequency at every corner at -40, 27 and 125 C. The area row holds the top cell's layout.

## Tone

The tone bench starts from the DC operating point and applies, from t = 0, a 312.5 kHz tone at
-6 dBFS of the corner's predicted full scale together with the front end's noise. The noise is
a Gaussian `trrandom` source held for 20 ns a value, with sigma = en / sqrt(2 x 20 ns), where
en is the band average of a `.noise` run of the assembled front end at the corner (206.1,
256.0 and 170.8 nV/rtHz at tt, ss_hot and ff_cold, within 2% of the tool's estimate in the
sizing at commit 4eb5f84). The deck picks each corner's tone and sigma by its VDDD, the one
parameter that the sign-off sets by corner, and the post refuses a run whose printed tone or
sigma is not that of its corner. The bench records one tone period of 3.2 us after 0.1 us of
settling and the cascade's reach of 0.4 us, at a 200 ps maximum step.

Every figure comes from pwm's own VDDD/2 crossing with the decimator's load on the pin, and
the crossings of the pair and of the DAC driver pair are read beside it. The edges pass
through four box filters of 100 ns and are sampled at 10 MHz, so the band holds the bins at
312.5, 625 and 937.5 kHz. The deck writes the noise source too, and the post passes it through
the same filter, takes its draw out of every bin of the band through the tone's measured
transfer and counts it at its expected power en^2 over the band instead. drift_dbfs is what
the change of pwm's filtered value over one record, the source's own change taken out, would
leak into the 625 kHz bin, so a record that still settles shows there. The full scale at each
corner is the tone's amplitude over its measured level.

| Figure | Meaning |
|---|---|
| tone_dbfs, sndr_db, sfdr_dbc, hd2_dbc, hd3_dbc | at pwm, the noise source counted at its expected power |
| noise_dbfs | the source's expected power over the band |
| drift_dbfs | the record's settling, as the leak into the 625 kHz bin |
| full_scale_v, full_scale_error_pct | the tone's amplitude over its level, against the prediction |
| skew_ps | pwm's rising less falling delay from the driver pair's crossing, after the settling |
| *_pair_*, *_driver_* | the same figures at the pair's and at the driver pair's crossing |
| predicted_sndr_db, predicted_sfdr_dbc, predicted_hd3_dbc, predicted_hd2_dbc | the sizing's terms with the HD2 of the run's own skew |

The row tone_level holds the bench at each corner's own temperature, the rows sndr and sfdr at
every corner at -40, 27 and 125 C, sfdr_mismatch over six samples at tt and sfdr_mismatch_wide
over 20, the first six of them the same. The tone stays at
-6 dBFS of the full scale predicted at the corner's own temperature, so at the other two
temperatures it reads from -6.9 to -5.4 dBFS of that point's own full scale.

The bench tone_crossing runs the same deck at a crossing of the specification's ranges that no
corner holds, ss transistors with low res and cap at 125 C (passives against transistors). It
is a command of the project's (arrhythmic_sizer/crossing.py) that the sign-off runs at
ss_hot: it takes the sign-off's header of that corner, with its transistors, 125 C and VDDD of
1.62 V, swaps its high resistor and capacitor model files for the low ones, refuses a header
that does not name each of them once, and runs the deck on the extracted asdm1. The rows
sndr_crossing and sfdr_crossing hold it to the limits of sndr and sfdr. The prediction adds the noise, the converter's third harmonic from its static
sweep in the sizing, the loop's own third harmonic and the second harmonic of the run's own
skew (skew fc M). The loop's term takes the charge that the DAC's switches move between the
summing nodes a period, measured in the forward path with the DAC's outputs held 50 mV apart
either way (37.9, 35.9 and 44.7 fF at tt, ss_hot and ff_cold in the sizing at commit
ee514f6), times the slope and the delay that the edges see and the edge rate. That part is
linear in the summing nodes' difference. The hand-over of the current between the two switches
adds a part in v^3 of the other sign, which only a run of the whole loop shows, so the term
stands above the loop's third harmonic (miss:model:loop_hd3). How the loop's third harmonic
was found and cut is recorded in the design review, section *The loop's own third harmonic*.

## Start-up

From a supply ramp, the slow part is the common mode of the summing nodes. They are still
near 0 V when VDDA has reached full value (0.13 and 0.10 V at 0.3 us at tt), and they rise
only as fast as the difference of the currents into them charges them. Runs of the whole modulator's schematics at tt and
ff_cold (2 us from a 200 ns ramp, on the cells' views of commit 5a97fb9, 2026-12-21) showed
the summing nodes' common mode climbing at about 7 V/us from 0.6 us, reaching its final 2.0 V
(2.07 V at ff_cold) near 0.8 us and closing the last 90 mV with a time constant of about
33 ns. Until it arrives, the comparator chatters, and while it is still low the loop runs
fast: at tt fc was 7.7% high over 0.80 to 0.85 us, 0.55% over 0.90 to 0.95 us and 0.03% over
1.00 to 1.05 us, and at ff_cold 1.9%, 0.14% and under 0.01%. Every bias node had settled
within 1 mV by 0.6 us. From the DC operating point the same schematics read within 0.01% of
their settled frequency after 0.1 us.

The extracted netlist settles later still. In the sign-off run at commit d19f855 the loop
began its regular cycles only near 0.8 us at tt and near 0.85 us at ss_hot, so the startup
bench's record of 0.8 to 1.0 us holds the first cycles after the common mode's arrival and
reads fast against the idle bench from the operating point: 64.76 against 61.61 MHz at tt
(+5.1%), 51.24 against 46.60 MHz at ss_hot (+10.0%) and 81.22 against 79.78 MHz at ff_cold
(+1.8%). Its skew_ps reads nan at tt and ss_hot with the reason that pwm does not follow the
driver pair, because the drivers still chatter at the start of the record. The rows hold all
three within the window and within 15% of the prediction, ss_hot with the least room (8.4%).
A real VDDA that rises in a millisecond lifts the common mode with it, so this is a property of
the bench's 200 ns ramp. The idle bench starts from the operating point and is settled.

When cold, the loop starts later than the bench's record. On the extracted netlist its regular
cycles begin at 1.02 us at tt and -40 C, at 1.21 us with ss transistors at -40 C and at 1.03 us
with ss transistors at 27 C, so the stretch row reads no frequency at these three points
(crossings:startup_slow_cold). From a 10 us ramp they begin at 8.96 and 9.33 us at the two
points at -40 C, before VDDA reaches full value. These figures come from runs of the startup
deck lengthened to between 3 and 14 us, on the views of commit e905a7c (2026-12-22).

## Faults

| Fault | Patch | Must fail |
|---|---|---|
| comparator_input_shrunk | the views of current_comparator get one inverter unit on each input, 0.42 um (nfet) and 1.2 um (pfet) wide, where the sizing chose two of 0.63 and 1.8 um; netlist and layout agree, so LVS passes | spec:idle_frequency_prediction |
| comparator_input_shrunk_window | the same patch | spec:idle_frequency |
| integrating_cap_open | the metal5 straps of sump's integrating capacitor units left out of gmc_integrator's layout | lvs |
| degeneration_halved | vi_converter's netlist and layout get both degeneration chains at half the sized resistance at tt, while the sizing and the other cells, R_dac included, stay as sized | spec:sfdr |

degeneration_halved roughly doubles the converter's transconductance, so the real full scale
falls to about 0.54 V while the tone stays at -6 dBFS of the predicted one. The tone bench
fails through the converter's linearity, not through overload: in the CI run at commit
c490b5d the patched modulator read the tone at -0.73 dBFS at tt with a third harmonic of
-53.3 dBc, where the patched converter alone gives -53.4 dBc, and a run of the patched views
before the DAC's cascodes kept every pulse between 4.4% and 95.6% duty with no period lost.
Before the cascodes, the converter's compressive third harmonic and the loop's expansive one
cancelled at tt, to -82 dBc, which is why the fault entry came only with the loop's mend.

The shrunk inputs slow the forward path at every point. In the sign-off run at commit d19f855
comparator_input_shrunk read idle_frequency_prediction 21.7 to 24.4% off at the three corners.

## Mismatch

`make monte-carlo` runs the idle bench at tt over 200 mismatch samples outside CI and writes the
report *Idle frequency over mismatch* beside the sign-off's 40 samples. In its run on the views
of commit d19f855 (2026-12-21) the idle frequency read 61.39 MHz on average with a sigma of
2.47 MHz, from 55.29 to 68.89 MHz, every sample inside the window with at least 38% to spare.
The same run read skew_ps between -2.5 and +28.9 ps, 9.5 ps on average with a sigma of
5.1 ps, so 87 of the 200 samples lie beyond the plan's 10 ps. These figures come from the
cell before the cross-coupled pair between its buffers' outputs (the design note
*current_comparator*), and `make monte-carlo` was not run again after it. On the views of
commit a7382a0 the sign-off's 40 samples read skew_ps from -6.4 to -1.4 ps, and the tone
bench's 20 samples read SFDR from 67.3 to 81.5 dBc (sign-off run of 2026-12-22).

## Extraction and cost

The benches simulate the project's own extraction of each cell and of asdm1 (README, section
Extraction): Magic's flat extraction of the built GDS with the sign-off's capacitance, in which
parallel fingers of one model, w and l become one instance with m and mult equal to their
count, their diffusion areas and perimeters summed, and dummies with all four terminals on one
net dropped. asdm1's netlist holds 123 MOSFETs where Magic's holds 452, 77 of them dummies. The
netlists stay in build/merged and are remade by `make extracted`, which the fault builds call.

The merge keeps the circuit's devices, diffusion and capacitance, and the figures below hold it
against Magic's own extraction on the views of commit 0ba1068 (runs of 2026-12-21):

| Check | Magic's extraction | Merged | Tolerance |
|---|---|---|---|
| operating point, both in one run, inputs 20 mV apart | | every named net and the VDDA current alike to 7 digits | |
| idle at tt, one run, reltol=1e-5 (`make study-merged`) | 59.942 MHz, 0.852396 mA, 9.32 ps | 59.943 MHz, 0.852396 mA, 9.12 ps | 0.2%, 0.5%, 1 ps |
| tone at tt, reltol=1e-5 and 20 ps (`make study-merged`) | SNDR 65.14 dB, SFDR 74.44 dBc, 9.12 ps | 65.08 dB, 73.96 dBc, 9.07 ps | 0.5 dB, 0.5 dB, 1 ps |
| the same, each netlist's devices in reverse order | 65.15 dB, 74.45 dBc, 9.11 ps | 65.08 dB, 73.92 dBc, 9.08 ps | 0.5 dB, 0.5 dB, 1 ps |
| pwm's edges, both in one run at the bench's settings (`make study-merged`) | 22 edges in 200 ns | intervals within 0.15 ps, phase 0.86 ps early | 1 ps |
| drain current of the converter's input pair, one side, 16 fingers, 200 samples (`make study-merge-mismatch`) | sigma 0.508 uA | 0.517 uA with mult (+1.7%), 2.134 uA without (4.2 times) | 15% |

At the bench's own settings (reltol=1e-4, 200 ps) the tone bench read SFDR 74.08 dBc at tt on
Magic's extraction and 73.17 dBc on the merged one (CI run at commit 0ba1068), 0.91 dB apart,
but the same circuit written another way moves as much: 73.19 dBc for Magic's extraction with
its devices in reverse order, and 71.72 to 74.02 dBc over four writings of the merged netlist
(its lines in other orders, or its inner nets under other names). The bench's own scatter
stands as the listed miss miss:tone:accuracy. At the accuracy study's settings either netlist
reads the same in either order within 0.04 dB, so the switch was judged there. The merged
netlist then reads SFDR 0.49 dB below Magic's as written and 0.53 dB below it with both in
reverse order, at the edge of the 0.5 dB tolerance. The merged netlist does not move with
tighter settings (73.96, 73.98 and 73.99 dBc at reltol=1e-5, at reltol=1e-6 and with
chgtol=1e-20), Magic's was not run tighter, and the operating point and the shared run show no
difference in the circuit. The cause of the residue is not found, and the reverse-order case
stands as the listed miss miss:extraction:sfdr_residue. The long form at tt on the merged extraction (`make study-tone-long`) read
SNDR 64.86 dB and SFDR 72.67 dBc, so the short form (64.96 dB and 73.17 dBc in CI) reads no more
than 1 dB better, as the plan requires, and the long form took 487.8 s of analysis for 239,971
time points.

The merge cut each modulator run at ff_cold by a factor of 5.6 to 6.9. In the CI run at commit
0ba1068 the idle bench took 12.0 s of analysis time against its budget of 25 s, the startup
bench 10.9 s against 60 s and the tone bench 104.3 s against 200 s, where Magic's extraction
had taken 67.5, 75.1 and 655.8 s (CI run at commit c490b5d). That run's sign-off took 538 s
wall and 45.2 minutes of CPU, and all of CI 62.2 minutes of CPU, which projects to 31.1 minutes
on 2 cores, against 203.2 minutes before. The psrr bench is not in CI yet, so the 2-core
projection stays listed (miss:cost:two_core_projection). The six planted faults took 331 s together in
that run, because the sizing's ngspice runs are cached by their inputs and a patch to a view
generator reruns none of them.
