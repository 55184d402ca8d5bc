.subckt kemiq_gilbert outp outn lop lon ap an t1 t2 tail vss
Cw0 outp vss 20f
Cw1 outp__label1 outn 5f
Cw2 outn vss 22f
Cw3 t1 vss 7f
Cw4 t1 t2 1f
Cw5 t2__label2 vss 8f
Cw6 tail vss 4f
Cw7 tail ap 1.5f
.ends kemiq_gilbert
