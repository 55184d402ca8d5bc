.subckt negative outp outn vss
Cw0 vss outp 2f
Cw1 vss outn -2f
.ends negative
