.subckt suffixes outp outn lop lon ap an t1 t2 tail vss
Cw0 vss outp 1.5f
Cw1 vss outn 1.5e-15
Cw2 vss lop 0.0015p
Cw3 vss lon 1.5fF
Cw4 vss ap 1.5E-15
Cw5 vss an .0000015n
Cw6 vss t1 1.5e-9u
Cw7 vss t2 1.5e-12m
Cw8 tail outp +0.0015pF
Cw9 tail outn 15e-16
.ends suffixes
