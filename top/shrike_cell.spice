* shrike_cell top level

* CELL
* The loop-break nets (SENSER, SENSEC, FBX, FBY, GATEBX, GATEBY, RXS) are joined here.
* The loop benches instantiate shrike_cell_open and put their probe across one of them.
.subckt shrike_cell VDD VSS VDDD VREF VOUTX VOUTY
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7
+ TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4 TRIMY0 TRIMY1 TRIMY2 TRIMY3 TRIMY4
Xopen VDD VSS VDDD VREF VOUTX VOUTY
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7
+ TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4 TRIMY0 TRIMY1 TRIMY2 TRIMY3 TRIMY4
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ VOUTX VOUTY VOUTX VOUTY RXT RXT
+ shrike_cell_open
.ends shrike_cell

* CELL WITH OPEN LOOPS
.subckt shrike_cell_open VDD VSS VDDD VREF VOUTX VOUTY
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7
+ TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4 TRIMY0 TRIMY1 TRIMY2 TRIMY3 TRIMY4
+ SENSER0 SENSER1 SENSER2 SENSER3 SENSER4 SENSER5 SENSER6 SENSER7
+ SENSEC0 SENSEC1 SENSEC2 SENSEC3 SENSEC4 SENSEC5 SENSEC6 SENSEC7
+ FBX FBY GATEBX GATEBY RXT RXS

* SHARED BIAS
* One string-current reference serves both axes. The column outputs are mirrored
* from its gate line BG.
Xbias VDD VSS VREF RXT RXS STRHIY STRLOY
+ IBIN0 IBIN1 IBIN2 IBIN3 IBIN4 IBIN5 IBIN6 IBIN7 IBBUFY IBINJY BG
+ shrike_bias
Xbiasx VDD VSS BG STRHIX STRLOX
+ IBINX0 IBINX1 IBINX2 IBINX3 IBINX4 IBINX5 IBINX6 IBINX7 IBBUFX IBINJX IBHOLD IBKEEP
+ shrike_bias_col

* POWER-UP HOLD
* Every row and column, and both error nodes, sit at VREF until the bias has run for
* about 80 us.
Xhold VDD VSS VREF IBHOLD
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 VCX VCY
+ TAILY0 TAILY1 TAILY2 TAILY3 TAILY4 TAILY5 TAILY6 TAILY7
+ TAILX0 TAILX1 TAILX2 TAILX3 TAILX4 TAILX5 TAILX6 TAILX7 IBKEEP
+ shrike_hold

* LINE CAPACITANCE
* Most of a line's capacitance runs to the crossing lines through the pixels, so each
* input loop gets its own capacitance to ground here, and the row error node some more
* for the brighter rows of the cell.
Xcap VSS
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 VCY
+ shrike_linecap

* ROW CHANNEL (Y)
Xin0 VDD VSS VREF ROW0 SENSER0 TAILY0 IBIN0 shrike_input
Xin1 VDD VSS VREF ROW1 SENSER1 TAILY1 IBIN1 shrike_input
Xin2 VDD VSS VREF ROW2 SENSER2 TAILY2 IBIN2 shrike_input
Xin3 VDD VSS VREF ROW3 SENSER3 TAILY3 IBIN3 shrike_input
Xin4 VDD VSS VREF ROW4 SENSER4 TAILY4 IBIN4 shrike_input
Xin5 VDD VSS VREF ROW5 SENSER5 TAILY5 IBIN5 shrike_input
Xin6 VDD VSS VREF ROW6 SENSER6 TAILY6 IBIN6 shrike_input
Xin7 VDD VSS VREF ROW7 SENSER7 TAILY7 IBIN7 shrike_input
Xcore VDD VSS VREF VCY GATEBY STRHIY STRLOY
+ TAILY0 TAILY1 TAILY2 TAILY3 TAILY4 TAILY5 TAILY6 TAILY7
+ TRIMHY0 TRIMHY1 TRIMHY2 TRIMHY3 TRIMHY4 TRIMHYB0 TRIMHYB1 TRIMHYB2 TRIMHYB3 TRIMHYB4
+ shrike_core
Xbuf VDD VSS VCY FBY VOUTY IBBUFY shrike_buffer
Xinj VDD VSS IBINJY ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 shrike_inject

* COLUMN CHANNEL (X)
Xinx0 VDD VSS VREF COL0 SENSEC0 TAILX0 IBINX0 shrike_input_col
Xinx1 VDD VSS VREF COL1 SENSEC1 TAILX1 IBINX1 shrike_input_col
Xinx2 VDD VSS VREF COL2 SENSEC2 TAILX2 IBINX2 shrike_input_col
Xinx3 VDD VSS VREF COL3 SENSEC3 TAILX3 IBINX3 shrike_input_col
Xinx4 VDD VSS VREF COL4 SENSEC4 TAILX4 IBINX4 shrike_input_col
Xinx5 VDD VSS VREF COL5 SENSEC5 TAILX5 IBINX5 shrike_input_col
Xinx6 VDD VSS VREF COL6 SENSEC6 TAILX6 IBINX6 shrike_input_col
Xinx7 VDD VSS VREF COL7 SENSEC7 TAILX7 IBINX7 shrike_input_col
Xcorex VDD VSS VREF VCX GATEBX STRHIX STRLOX
+ TAILX0 TAILX1 TAILX2 TAILX3 TAILX4 TAILX5 TAILX6 TAILX7
+ TRIMHX0 TRIMHX1 TRIMHX2 TRIMHX3 TRIMHX4 TRIMHXB0 TRIMHXB1 TRIMHXB2 TRIMHXB3 TRIMHXB4
+ shrike_core_col
Xbufx VDD VSS VCX FBX VOUTX IBBUFX shrike_buffer
Xinjx VDD VSS IBINJX COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 shrike_inject_col

* LEVEL SHIFTERS
* INJn selects row n and column n together, which lights pixel (n, n).
Xls0 VDD VSS VDDD INJ0 SEL0 SELB0 shrike_shifter
Xls1 VDD VSS VDDD INJ1 SEL1 SELB1 shrike_shifter
Xls2 VDD VSS VDDD INJ2 SEL2 SELB2 shrike_shifter
Xls3 VDD VSS VDDD INJ3 SEL3 SELB3 shrike_shifter
Xls4 VDD VSS VDDD INJ4 SEL4 SELB4 shrike_shifter
Xls5 VDD VSS VDDD INJ5 SEL5 SELB5 shrike_shifter
Xls6 VDD VSS VDDD INJ6 SEL6 SELB6 shrike_shifter
Xls7 VDD VSS VDDD INJ7 SEL7 SELB7 shrike_shifter
Xltx0 VDD VSS VDDD TRIMX0 TRIMHX0 TRIMHXB0 shrike_shifter
Xltx1 VDD VSS VDDD TRIMX1 TRIMHX1 TRIMHXB1 shrike_shifter
Xltx2 VDD VSS VDDD TRIMX2 TRIMHX2 TRIMHXB2 shrike_shifter
Xltx3 VDD VSS VDDD TRIMX3 TRIMHX3 TRIMHXB3 shrike_shifter
Xltx4 VDD VSS VDDD TRIMX4 TRIMHX4 TRIMHXB4 shrike_shifter
Xlty0 VDD VSS VDDD TRIMY0 TRIMHY0 TRIMHYB0 shrike_shifter
Xlty1 VDD VSS VDDD TRIMY1 TRIMHY1 TRIMHYB1 shrike_shifter
Xlty2 VDD VSS VDDD TRIMY2 TRIMHY2 TRIMHYB2 shrike_shifter
Xlty3 VDD VSS VDDD TRIMY3 TRIMHY3 TRIMHYB3 shrike_shifter
Xlty4 VDD VSS VDDD TRIMY4 TRIMHY4 TRIMHYB4 shrike_shifter

* WIRE LOADS BETWEEN BLOCKS
XwGATEBY GATEBY VSS cparasitic c=150f
XwGATEBX GATEBX VSS cparasitic c=150f
XwVCY VCY VSS cparasitic c=30f
XwVCX VCX VSS cparasitic c=30f
XwSTRHIY STRHIY VSS cparasitic c=40f
XwSTRLOY STRLOY VSS cparasitic c=40f
XwSTRHIX STRHIX VSS cparasitic c=40f
XwSTRLOX STRLOX VSS cparasitic c=40f
XwBG BG VSS cparasitic c=80f
XwIBHOLD IBHOLD VSS cparasitic c=30f
XwIBKEEP IBKEEP VSS cparasitic c=30f
.ends shrike_cell_open
