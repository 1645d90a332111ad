* INPUT HARNESS
* Both axes' input stages on the pixel lines, with the ports of shrike_cell_open, so that
* a bench can swap this block for the whole cell. Biases are ideal copies of an rppd
* current, the cores are replaced by one pair each as their tail load, and both outputs
* are held at VREF, where a centred spot puts them.
.subckt input_harness VDD VSS VDDD VREF VOUTX VOUTY
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4 TRIMY0 TRIMY1 TRIMY2 TRIMY3 TRIMY4
+ SENSER0 SENSER1 SENSER2 SENSER3 SENSER4 SENSER5 SENSER6 SENSER7
+ SENSEC0 SENSEC1 SENSEC2 SENSEC3 SENSEC4 SENSEC5 SENSEC6 SENSEC7
+ FBX FBY GATEBX GATEBY RXT RXS

* BIASES
* Each 10 nA is 3% of the current that VREF/112 drives through one string unit, as in
* shrike_bias, so it follows the rppd corner.
Vunit UNIT VSS {1.2/112}
Xunit UNIT UNITS VSS rppd w=0.5u l=63.02u
Vsense UNITS VSS 0
Fbr0 VDD IBR0 Vsense 0.03
Fbr1 VDD IBR1 Vsense 0.03
Fbr2 VDD IBR2 Vsense 0.03
Fbr3 VDD IBR3 Vsense 0.03
Fbr4 VDD IBR4 Vsense 0.03
Fbr5 VDD IBR5 Vsense 0.03
Fbr6 VDD IBR6 Vsense 0.03
Fbr7 VDD IBR7 Vsense 0.03
Fbc0 IBC0 VSS Vsense 0.03
Fbc1 IBC1 VSS Vsense 0.03
Fbc2 IBC2 VSS Vsense 0.03
Fbc3 IBC3 VSS Vsense 0.03
Fbc4 IBC4 VSS Vsense 0.03
Fbc5 IBC5 VSS Vsense 0.03
Fbc6 IBC6 VSS Vsense 0.03
Fbc7 IBC7 VSS Vsense 0.03

* ROW STAGES
Xrow0 VDD VSS VREF ROW0 SENSER0 TAILR0 IBR0 shrike_input
Xrow1 VDD VSS VREF ROW1 SENSER1 TAILR1 IBR1 shrike_input
Xrow2 VDD VSS VREF ROW2 SENSER2 TAILR2 IBR2 shrike_input
Xrow3 VDD VSS VREF ROW3 SENSER3 TAILR3 IBR3 shrike_input
Xrow4 VDD VSS VREF ROW4 SENSER4 TAILR4 IBR4 shrike_input
Xrow5 VDD VSS VREF ROW5 SENSER5 TAILR5 IBR5 shrike_input
Xrow6 VDD VSS VREF ROW6 SENSER6 TAILR6 IBR6 shrike_input
Xrow7 VDD VSS VREF ROW7 SENSER7 TAILR7 IBR7 shrike_input

* COLUMN STAGES
Xcol0 VDD VSS VREF COL0 SENSEC0 TAILC0 IBC0 shrike_input_col
Xcol1 VDD VSS VREF COL1 SENSEC1 TAILC1 IBC1 shrike_input_col
Xcol2 VDD VSS VREF COL2 SENSEC2 TAILC2 IBC2 shrike_input_col
Xcol3 VDD VSS VREF COL3 SENSEC3 TAILC3 IBC3 shrike_input_col
Xcol4 VDD VSS VREF COL4 SENSEC4 TAILC4 IBC4 shrike_input_col
Xcol5 VDD VSS VREF COL5 SENSEC5 TAILC5 IBC5 shrike_input_col
Xcol6 VDD VSS VREF COL6 SENSEC6 TAILC6 IBC6 shrike_input_col
Xcol7 VDD VSS VREF COL7 SENSEC7 TAILC7 IBC7 shrike_input_col

* LINE CAPACITORS
Xlines VSS ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 shrike_linecap

* TAIL LOADS
* shrike_core's PMOS pairs for the rows, an NMOS pair of 2.4 times the area for the
* columns, with both gates at the output.
XpairA0 VSS VREF TAILR0 TAILR0 sg13_hv_pmos w=10u l=8.5u
XpairB0 VSS VOUTY TAILR0 TAILR0 sg13_hv_pmos w=10u l=8.5u
XpairA1 VSS VREF TAILR1 TAILR1 sg13_hv_pmos w=10u l=8.5u
XpairB1 VSS VOUTY TAILR1 TAILR1 sg13_hv_pmos w=10u l=8.5u
XpairA2 VSS VREF TAILR2 TAILR2 sg13_hv_pmos w=10u l=8.5u
XpairB2 VSS VOUTY TAILR2 TAILR2 sg13_hv_pmos w=10u l=8.5u
XpairA3 VSS VREF TAILR3 TAILR3 sg13_hv_pmos w=10u l=8.5u
XpairB3 VSS VOUTY TAILR3 TAILR3 sg13_hv_pmos w=10u l=8.5u
XpairA4 VSS VREF TAILR4 TAILR4 sg13_hv_pmos w=10u l=8.5u
XpairB4 VSS VOUTY TAILR4 TAILR4 sg13_hv_pmos w=10u l=8.5u
XpairA5 VSS VREF TAILR5 TAILR5 sg13_hv_pmos w=10u l=8.5u
XpairB5 VSS VOUTY TAILR5 TAILR5 sg13_hv_pmos w=10u l=8.5u
XpairA6 VSS VREF TAILR6 TAILR6 sg13_hv_pmos w=10u l=8.5u
XpairB6 VSS VOUTY TAILR6 TAILR6 sg13_hv_pmos w=10u l=8.5u
XpairA7 VSS VREF TAILR7 TAILR7 sg13_hv_pmos w=10u l=8.5u
XpairB7 VSS VOUTY TAILR7 TAILR7 sg13_hv_pmos w=10u l=8.5u
XnpairA0 VDD VREF TAILC0 VSS sg13_hv_nmos w=24u l=8.5u
XnpairB0 VDD VOUTX TAILC0 VSS sg13_hv_nmos w=24u l=8.5u
XnpairA1 VDD VREF TAILC1 VSS sg13_hv_nmos w=24u l=8.5u
XnpairB1 VDD VOUTX TAILC1 VSS sg13_hv_nmos w=24u l=8.5u
XnpairA2 VDD VREF TAILC2 VSS sg13_hv_nmos w=24u l=8.5u
XnpairB2 VDD VOUTX TAILC2 VSS sg13_hv_nmos w=24u l=8.5u
XnpairA3 VDD VREF TAILC3 VSS sg13_hv_nmos w=24u l=8.5u
XnpairB3 VDD VOUTX TAILC3 VSS sg13_hv_nmos w=24u l=8.5u
XnpairA4 VDD VREF TAILC4 VSS sg13_hv_nmos w=24u l=8.5u
XnpairB4 VDD VOUTX TAILC4 VSS sg13_hv_nmos w=24u l=8.5u
XnpairA5 VDD VREF TAILC5 VSS sg13_hv_nmos w=24u l=8.5u
XnpairB5 VDD VOUTX TAILC5 VSS sg13_hv_nmos w=24u l=8.5u
XnpairA6 VDD VREF TAILC6 VSS sg13_hv_nmos w=24u l=8.5u
XnpairB6 VDD VOUTX TAILC6 VSS sg13_hv_nmos w=24u l=8.5u
XnpairA7 VDD VREF TAILC7 VSS sg13_hv_nmos w=24u l=8.5u
XnpairB7 VDD VOUTX TAILC7 VSS sg13_hv_nmos w=24u l=8.5u

* OUTPUTS
Voutx VOUTX VREF 0
Vouty VOUTY VREF 0
.ends input_harness
