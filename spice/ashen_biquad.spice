* ASHEN two-integrator-loop Gm-C biquad
* V1 (OUTP/OUTN) is the bandpass output; V2 is the second integrator node.
* Unit counts G1:G2:G3:G4 = 3:4:4:2. With gm/gout near 45 a unit, Q is about 1.7,
* set mostly by G4 rather than by the cells' loss, and the centre gain about +2 dB.
* Three G1 units rather than two cut the input-referred noise of each biquad by a
* third, at the cost of a larger swing in biquad 3.

.subckt ashen_biquad INP INN OUTP OUTN VP VPARK PDI PDBI D0 D1 D2 D3 VDD VSS

* G1 INPUT, 3 UNITS
xg1a INP INN OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor
xg1b INP INN OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor
xg1c INP INN OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor

* G2 V1 TO V2, 4 UNITS
xg2a OUTP OUTN v2p v2n VP PDI PDBI VDD VSS ashen_transconductor
xg2b OUTP OUTN v2p v2n VP PDI PDBI VDD VSS ashen_transconductor
xg2c OUTP OUTN v2p v2n VP PDI PDBI VDD VSS ashen_transconductor
xg2d OUTP OUTN v2p v2n VP PDI PDBI VDD VSS ashen_transconductor

* G3 V2 BACK TO V1, CROSSED, 4 UNITS
xg3a v2p v2n OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
xg3b v2p v2n OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
xg3c v2p v2n OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
xg3d v2p v2n OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor

* G4 DAMPING ON V1, CROSSED, 2 UNITS
xg4a OUTP OUTN OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
xg4b OUTP OUTN OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor

* INTEGRATING CAPACITORS
xca1 OUTP OUTN D0 D1 D2 D3 VSS ashen_cap_array
xca2 v2p v2n D0 D1 D2 D3 VSS ashen_cap_array

* POWER-DOWN PARKING
xhold OUTP OUTN v2p v2n VPARK PDI VSS ashen_hold

* WIRE LOAD ESTIMATES
* Each integrator net runs across thirteen units and one array, about 300 um of metal.
cw1p OUTP VSS 30f
cw1n OUTN VSS 30f
cw2p v2p VSS 30f
cw2n v2n VSS 30f

.ends ashen_biquad
