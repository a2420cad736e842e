* ASHEN two-integrator-loop Gm-C biquad
* V1 (OUTP/OUTN) is the bandpass output; V2 is the second integrator node.
* Unit counts G1:G2:G3:G4 = 6:6:6:5. With gm/gout near 45 a unit, Q is 1.15 to 1.3
* and the centre gain +0.5 to +1.1 dB. The low Q keeps the gain at the band edges,
* where biquad 3 sets the 10 to 20 MHz noise, close to the centre gain.

.subckt ashen_biquad INP INN OUTP OUTN VP VPARK PDI PDBI D0 D1 D2 D3 VDD VSS

* Units b, d and f of each group have inputs and outputs both swapped, as drawn, so
* that the pair members share the neighbours of the unit's stripes.

* G1 INPUT, 6 UNITS
xg1a INP INN OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor
xg1b INN INP OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
xg1c INP INN OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor
xg1d INN INP OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
xg1e INP INN OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor
xg1f INN INP OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor

* G2 V1 TO V2, 6 UNITS
xg2a OUTP OUTN v2p v2n VP PDI PDBI VDD VSS ashen_transconductor
xg2b OUTN OUTP v2n v2p VP PDI PDBI VDD VSS ashen_transconductor
xg2c OUTP OUTN v2p v2n VP PDI PDBI VDD VSS ashen_transconductor
xg2d OUTN OUTP v2n v2p VP PDI PDBI VDD VSS ashen_transconductor
xg2e OUTP OUTN v2p v2n VP PDI PDBI VDD VSS ashen_transconductor
xg2f OUTN OUTP v2n v2p VP PDI PDBI VDD VSS ashen_transconductor

* G3 V2 BACK TO V1, CROSSED, 6 UNITS
xg3a v2p v2n OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
xg3b v2n v2p OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor
xg3c v2p v2n OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
xg3d v2n v2p OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor
xg3e v2p v2n OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
xg3f v2n v2p OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor

* G4 DAMPING ON V1, CROSSED, 5 UNITS
xg4a OUTP OUTN OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
xg4b OUTN OUTP OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor
xg4c OUTP OUTN OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
xg4d OUTN OUTP OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor
xg4e OUTP OUTN OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor

* ROW-END DUMMIES
* Inputs, outputs and bias on VSS and PDI on VDD, so header and footer stay off.
xdummya VSS VSS VSS VSS VSS VDD VSS VDD VSS ashen_transconductor
xdummyb VSS VSS VSS VSS VSS VDD VSS VDD VSS ashen_transconductor

* INTEGRATING CAPACITORS
xca1 OUTP OUTN D0 D1 D2 D3 VSS ashen_cap_array
xca2 v2p v2n D0 D1 D2 D3 VSS ashen_cap_array

* POWER-DOWN PARKING
xhold OUTP OUTN v2p v2n VPARK PDI VSS ashen_hold

* WIRE LOAD ESTIMATES
* Taken from the extracted biquad: the met3 buses and their VSS shields over the row, the
* risers and the array straps, less the 2 fF a unit output that the unit's own schematic
* carries and less the met4-over-met3 term inside the C0 footprints. The P and N buses of
* a pair run side by side.
cw1p OUTP VSS 158f
cw1n OUTN VSS 158f
cw1 OUTP OUTN 43f
cw2p v2p VSS 122f
cw2n v2n VSS 122f
cw2 v2p v2n 32f

.ends ashen_biquad
