.subckt shrike_linecap VSS ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 VCY

* LINE CAPACITORS
* Most of a line's pixel capacitance runs to the lines of the other axis, so it vanishes
* when rows and columns move together. 1.74 pF to ground on every line keeps that common
* mode near the 2 pF the input loops were designed for, and a row also has its well.
* Larger slows the line settling, because the spot's own modes see these and the pixels.
XCR0 ROW0 VSS cap_cmim w=34u l=34u
XCR1 ROW1 VSS cap_cmim w=34u l=34u
XCR2 ROW2 VSS cap_cmim w=34u l=34u
XCR3 ROW3 VSS cap_cmim w=34u l=34u
XCR4 ROW4 VSS cap_cmim w=34u l=34u
XCR5 ROW5 VSS cap_cmim w=34u l=34u
XCR6 ROW6 VSS cap_cmim w=34u l=34u
XCR7 ROW7 VSS cap_cmim w=34u l=34u
XCC0 COL0 VSS cap_cmim w=34u l=34u
XCC1 COL1 VSS cap_cmim w=34u l=34u
XCC2 COL2 VSS cap_cmim w=34u l=34u
XCC3 COL3 VSS cap_cmim w=34u l=34u
XCC4 COL4 VSS cap_cmim w=34u l=34u
XCC5 COL5 VSS cap_cmim w=34u l=34u
XCC6 COL6 VSS cap_cmim w=34u l=34u
XCC7 COL7 VSS cap_cmim w=34u l=34u

* ROW ERROR NODE
* A row carries up to 4.8 nA in the cell (k = 1), twice the channel's brightest, and the
* row centroid loop then crossed over near 200 kHz, under the buffer's 250 kHz GBW, with
* 35 deg at code 0. 1 pF beside the core's 0.6 pF at VCY brings the crossover to about
* 90 kHz. With 0.6 pF the margin was 48.5 deg at tt, too close to the 45 deg limit.
XCVY VCY VSS cap_cmim w=26u l=26u
.ends shrike_linecap
