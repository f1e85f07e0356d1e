* a capacitor whose value does not read
.subckt asdm1 vdda vss
C0 outp vss twelve
.ends
