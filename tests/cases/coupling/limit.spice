.subckt limit outp outn lop lon tail vss
Cw0 vss outp 10f
Cw1 vss outn 8.99f
Cw2 tail lop 10f
Cw3 tail lon 9.01f
.ends limit
