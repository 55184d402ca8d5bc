.subckt nameless_piece outp outn vss
Cw0 __label1 outp 1f
Cw1 vss outn 1f
.ends nameless_piece
