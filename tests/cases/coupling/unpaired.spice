.subckt unpaired outp outn tail vss
Cw0 tail vss 1.8f
.ends unpaired
