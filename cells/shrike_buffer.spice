.subckt shrike_buffer VDD VSS VIN VFB VOUT IB

* BIAS
* unit 2u/10u at 100 nA, tail of two units, output sink of fifteen
XMB IB IB VSS VSS sg13_hv_nmos w=2u l=10u
XMT0 TAIL IB VSS VSS sg13_hv_nmos w=2u l=10u
XMT1 TAIL IB VSS VSS sg13_hv_nmos w=2u l=10u

* INPUT STAGE
* W/L 5 keeps 100 nA a side in weak inversion, gm 2.8 uS
XM1 LOAD VFB TAIL VSS sg13_hv_nmos w=10u l=2u
XM2 X1 VIN TAIL VSS sg13_hv_nmos w=10u l=2u
* 1/16 of the output device, so X1 rests where the output device carries 1.6 uA
XM3 LOAD LOAD VDD VDD sg13_hv_pmos w=2.5u l=1u
XM4 X1 LOAD VDD VDD sg13_hv_pmos w=2.5u l=1u

* OUTPUT STAGE
* 40u/1u keeps 1.6 uA in weak inversion, gm 33 uS against 13 pF of load
XM6 VOUT X1 VDD VDD sg13_hv_pmos w=40u l=1u
XM7 VOUT IB VSS VSS sg13_hv_nmos w=30u l=10u

* COMPENSATION
* 1.5 pF sets 250 kHz GBW with the input pair. The 193 kOhm in series, six string
* units, moves the zero into the left half plane and buys about 10 deg.
XRZ0 X1 Z1 VSS rppd w=0.5u l=63.02u
XRZ1 Z1 Z2 VSS rppd w=0.5u l=63.02u
XRZ2 Z2 Z3 VSS rppd w=0.5u l=63.02u
XRZ3 Z3 Z4 VSS rppd w=0.5u l=63.02u
XRZ4 Z4 Z5 VSS rppd w=0.5u l=63.02u
XRZ5 Z5 Z6 VSS rppd w=0.5u l=63.02u
XCC Z6 VOUT cap_cmim w=32u l=32u

* wire loads
XwX1 X1 VSS cparasitic c=20f
XwVOUT VOUT VSS cparasitic c=30f
.ends shrike_buffer
