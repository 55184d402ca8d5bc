.subckt hand outp outn vss
Cw0 vss outp 2.2p
Cw1 vss outn 1900f
.ends hand
