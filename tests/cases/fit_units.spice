* Test input of tests/fit.tcl: four G1 units and three G4 units, and a cell that is no unit
.subckt fit_units INP INN OUTP OUTN VP PDI PDBI VDD VSS
xg1a INP INN OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor
xg1b INP INN OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor
xg1c INP INN OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor
xg1d INP INN OUTP OUTN VP PDI PDBI VDD VSS ashen_transconductor
xg1hold OUTP OUTN OUTP OUTN VP PDI VSS ashen_hold
xg4a OUTP OUTN OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
xg4b OUTP OUTN OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
* xg4z OUTP OUTN OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
xg4c OUTP OUTN OUTN OUTP VP PDI PDBI VDD VSS ashen_transconductor
.ends fit_units
