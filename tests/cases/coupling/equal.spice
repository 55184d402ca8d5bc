* equal coupling, with the lines that are no capacitors
.subckt equal outp outn lop lon ap an t1 t2 tail vss
Xq1 outp lop t1 vss npn13g2
+ nx=10
Rb1 lop vss 1k
Cw0 vss outp 4.5e-15
Cw1 vss outn 4.5e-15

cw2 tail t1 3.2f
CW3 TAIL t2 3.2f
.ends equal
