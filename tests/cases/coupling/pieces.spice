.subckt pieces outp outn t1 vss
Rw0 t1 t1__label1 1.5
Cw0 t1 outp 1f
Cw1 t1__label1 outp 2f
Cw2 t1__label2 outn 3f
Cw3 t1 t1__label1 5f
Cw4 vss outp 1f
.ends pieces
