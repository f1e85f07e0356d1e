# bias_reference

bias_reference feeds every cell of asdm1 with its bias current and gives the DAC its
reference voltage. It is a self-biased beta multiplier on res_high_po with a start-up
circuit, a PMOS mirror with one output for each cell's bias pin, and an NMOS diode that sets
vref. The DAC's current is vref over R_dac, a chain of the converter's degeneration segments,
so full scale, vref times the converter's effective resistance over R_dac, follows vref alone
(D2).

## Circuit

The core's diode mn, an nfet of 5/4 um like the cells' own bias devices, carries the unit
current at its gate voltage vbn. mk, four such devices in parallel, carries the same current
with its source on rs, five res_high_po segments of 18.05 um in series, about 22 kOhm at tt.
The PMOS diode mpd and its twin mpn close the loop, so the drop across rs is the difference
of the two gate voltages. In square-law terms the unit is 2 (1 - 1/sqrt 4)^2 / (mu Cox (W/L)
R^2), the constant-gm current, which makes the transconductance of a device at the unit's
density a function of R alone. The current rises with temperature, as 1/mu does, and the
cells' bias follows it.

| Port | Direction | Function |
|---|---|---|
| vdda | supply | 3.3 V |
| vss | ground | |
| ibv | output | 10 uA into vi_converter's bias pin |
| ibg | output | 10 uA into gmc_integrator's bias pin |
| ibc | output | 10 uA into current_comparator's bias pin |
| vref | output | the DAC's reference voltage, 0.955 V at tt, to current_comparator |

The PMOS mirror unit is 5/4 um and carries 5 uA. Each output is two units. One more unit feeds
the vref diode, an nfet of two fingers of 6.27 by 4 um, whose width is trimmed so that vref
equals the comparator's vref at tt. The diode runs below the current density at which its
gate voltage stands still with temperature, so vref falls by about 0.5 mV/K. The core's own
diode, at four times that density, held vbn within 1.075 +- 0.004 V from -40 to 125 C at tt
(operating points of the schematic of commit ba3c771, run on 2026-12-21 outside the make
targets). A vref taken
at that density would be about 1.07 V and flat, but would need R_dac 12% longer, which moves
current_comparator's views, so it is left to the assembly of asdm1.

The start-up is three devices. msp, a stack of four pfets of 0.42/5 um with their gates on
vss, pulls su up. mse, a unit nfet on vbn, pulls su down once the core carries current. While
su is high, msu joins vbp to vbn, so that current flows from vdda through mpd into mn, and the
loop regenerates from there. In operation su sits at 47 mV at tt, msu is off by about 1 V,
and the start-up branch draws 1.6 uA (2.0 uA at -40 C), in the same operating points.

## Start-up

Without msu, the core's zero-current state is a solution of the circuit. In runs of the
schematic without msu, made while the cell was designed (2026-12-21, before its first
commit), a 1 ms ramp of VDDA left every output at 3 pA at -40 and 27 C at every corner, while
at 125 C leakage started the core. With msu every point reached its current. Two benches hold
this on the extracted netlist at every corner and at -40, 27 and 125 C:

| Bench | Stimulus | Read |
|---|---|---|
| bias_ramp | VDDA from zero to full value in 1 ms | outputs over the last 20 us of 1.2 ms |
| bias_forced | VDDA at full value, vbp held at vdda and vbn at vss by switches for 1 us, then released | outputs over the last 1 us of 20 us |

The fault bias_startup_removed leaves msu out of the generated netlist and layout, and the
sign-off's faults check requires the row bias_startup_forced to fail on it. In the sign-off
run of 2026-12-21 04:57 UTC at commit 60fdd7a it did, with every output 100% low at all nine
points, 125 C included, while on the built cell both start-up rows held every output within
0.04% of its prediction (reports/bias_reference.md).

## Sizing

The tool solves the core from the device tables: for a trial current it finds mpd's gate
voltage, mn's current through mpn at mn's own drain voltage, and mk's current at mn's gate
voltage less the drop, with mk's body effect, and bisects until mk carries what mpd does.
The outputs are the mirror's current at each output's drain voltage into a diode like the
bias pin of its cell. The segment length for outputs of 10 uA and the vref diode's width
for the comparator's vref come from the tables, and two rounds of operating points of the
schematic at tt trim both within 0.2%. The predictions that the benches are held to are
operating points of the schematic at every corner and temperature. The tables, which exist
at each corner's own temperature only, stand beside them in reports/bias_reference.md, and
the tests hold the tables' vref at tt within 1% of the schematic's.

The tool checks that the output sources and mk keep 150 mV above their saturation voltage at
every corner, and predicts full scale at every corner and temperature from the point's vref,
R_dac and the DAC's mirror, over the converter's transconductance, with the converter's
effective resistance carried from the corner's temperature along its res_high_po segments.

## Rows

| Row | Figure | Bound |
|---|---|---|
| bias_currents | largest error of the three output currents against prediction, every corner at -40, 27 and 125 C | 5% |
| bias_vref | error of vref against prediction, same points | 2% |
| bias_supply | supply current with the outputs, at each corner's own temperature | 60 uA |
| bias_startup_ramp | largest output error at the end of bias_ramp, same points as bias_currents | 5% |
| bias_startup_forced | largest output error at the end of bias_forced, same points | 5% |

The plan's budget of 60 uA holds at the three corners at their own temperatures. The
constant-gm current rises with temperature, so at 125 C the reference draws more: 63.6 uA at
tt and 83.2 uA at ff (sizing run of commit ba3c771, and the bias bench of the sign-off run at
the same commit). The supply current of asdm1 is held to
its own limit at every corner and temperature by the idle bench.

## Layout

The core's mn and mk form one common-centroid array, the five resistor segments a second,
and the nine PMOS mirror units a third, each with a dummy at both ends of every row. The core
and the resistors stand beside each other below the mirror, and the vref diode and the
start-up devices fill the bands beside the arrays. Every port is labelled on metal.
