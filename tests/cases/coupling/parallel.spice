.subckt parallel outp outn vss
Cw0 vss outp 2f
Cw1 outp vss 1f
Cw2 vss outn 3f
.ends parallel
