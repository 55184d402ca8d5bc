.subckt one_sided outp outn lop lon tail vss
Cw0 vss outp 2f
Cw1 tail lop 1f
Cw2 tail lon 1f
.ends one_sided
