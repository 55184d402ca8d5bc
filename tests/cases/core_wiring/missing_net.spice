.subckt kemiq_mixer_core outp outn t1_0 t2_0 t1_90 t2_90 tail_0 tail_90 vss
Cw0 outp vss 100f
Cw1 outp__label3 outn 10f
Cw2 outn vss 90f
Cw3 outp vss 0.5p
Cw4 t1_0 vss 15f
Cw5 t1_0 t2_0 2f
Cw6 t2_0 vss 9f
Cw9 t2_90 vss 10f
Cw10 tail_0 vss 6f
Cw11 tail_0 tail_90 1f
Cw12 tail_90 vss 4f
.ends kemiq_mixer_core
