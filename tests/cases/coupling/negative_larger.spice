.subckt negative_larger outp outn lop lon tail vss
Cw0 vss outp 5f
Cw1 vss outn 6f
Cw2 tail lop 3.5f
Cw3 tail lon 4f
.ends negative_larger
