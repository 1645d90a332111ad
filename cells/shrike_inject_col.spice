.subckt shrike_inject_col VDD VSS IB COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7

* BIAS
* Two stacked diodes put IB about two Vsg below VDD, which is the gate of the dump.
* Ten diode units and one source unit of the same shape set 1 nA by count alone, so
* the ratio holds at every corner.
XMBB0 MID MID VDD VDD sg13_hv_pmos w=2u l=10u
XMBB1 MID MID VDD VDD sg13_hv_pmos w=2u l=10u
XMBB2 MID MID VDD VDD sg13_hv_pmos w=2u l=10u
XMBB3 MID MID VDD VDD sg13_hv_pmos w=2u l=10u
XMBB4 MID MID VDD VDD sg13_hv_pmos w=2u l=10u
XMBB5 MID MID VDD VDD sg13_hv_pmos w=2u l=10u
XMBB6 MID MID VDD VDD sg13_hv_pmos w=2u l=10u
XMBB7 MID MID VDD VDD sg13_hv_pmos w=2u l=10u
XMBB8 MID MID VDD VDD sg13_hv_pmos w=2u l=10u
XMBB9 MID MID VDD VDD sg13_hv_pmos w=2u l=10u
XMBT IB IB MID VDD sg13_hv_pmos w=4u l=4u
XMS SOURCE MID VDD VDD sg13_hv_pmos w=2u l=10u  ; 1 nA, 1 mV sigma

* DUMP
* A selected column holds SOURCE near 1.2 V, below the dump's gate, so the dump is off.
* With no column selected SOURCE rises until the dump carries the 1 nA to VSS, one
* Vsg below VDD, where XMS stays saturated.
XMD VSS IB SOURCE VDD sg13_hv_pmos w=4u l=2u

* COLUMN SWITCHES
* SEL is high for the selected column, so the switches are NMOS. Each passes a column
* at 1.2 V with 1.8 V or more of gate drive. Small and 2 um long for fA off leakage.
XSW0 COL0 SEL0 SOURCE VSS sg13_hv_nmos w=0.5u l=2u
XSW1 COL1 SEL1 SOURCE VSS sg13_hv_nmos w=0.5u l=2u
XSW2 COL2 SEL2 SOURCE VSS sg13_hv_nmos w=0.5u l=2u
XSW3 COL3 SEL3 SOURCE VSS sg13_hv_nmos w=0.5u l=2u
XSW4 COL4 SEL4 SOURCE VSS sg13_hv_nmos w=0.5u l=2u
XSW5 COL5 SEL5 SOURCE VSS sg13_hv_nmos w=0.5u l=2u
XSW6 COL6 SEL6 SOURCE VSS sg13_hv_nmos w=0.5u l=2u
XSW7 COL7 SEL7 SOURCE VSS sg13_hv_nmos w=0.5u l=2u

* WIRE LOADS
XwSOURCE SOURCE VSS cparasitic c=80f
XwIB IB VSS cparasitic c=30f
.ends shrike_inject_col
