.subckt not_a_number outp outn vss
Cw0 vss outp 2f
Cw1 vss outn two
.ends not_a_number
