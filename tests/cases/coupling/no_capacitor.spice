* kemiq_gilbert without its parasitics
.subckt no_capacitor outp outn lop lon t1 vss
Xq1 outp lop t1 vss npn13g2 nx=10
Xq2 outn lon t1 vss npn13g2 nx=10
.ends no_capacitor
