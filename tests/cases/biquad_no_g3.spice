* biquad wiring with no unit driven from V2
.subckt ashen_biquad INP INN OUTP OUTN VP VPARK PDI PDBI D0 D1 D2 D3 VDD VSS
xg1a INP INN OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor
xg2a OUTP OUTN v2p v2n VP PDI PDBI VDD VSS ashen_transconductor
xg4a OUTP OUTN OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
xca1 OUTP OUTN D0 D1 D2 D3 VSS ashen_cap_array
.ends ashen_biquad
