* small, the schematic of the merge's tests, written here
.subckt small in out vdda vss
.ends
