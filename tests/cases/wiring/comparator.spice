* the comparator's own extraction
.subckt current_comparator vdda vss inp inn sump sumn drvp drvn ibias vref
C0 inp vss 21f
C1 drvp vss 8.7f
C2 dac vss 44f
.ends
