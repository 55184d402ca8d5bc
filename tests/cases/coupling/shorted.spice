.subckt shorted outp outn vss
Cw0 vss outp 2f
Cw1 vss outn 2f
Cw2 outp OUTP 1f
.ends shorted
