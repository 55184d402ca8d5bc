.subckt positive_larger outp outn lop lon tail vss
Cw0 vss outp 6f
Cw1 vss outn 5f
Cw2 tail lop 4f
Cw3 tail lon 3.5f
.ends positive_larger
