.subckt shrike_inject VDD VSS IB ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7

* BIAS
* Two stacked diodes put IB near 1 V, which is the gate of the dump switch.
XMBT IB IB MID VSS sg13_hv_nmos w=4u l=4u  ; IB at 1.06 V, 0.83 to 1.24 V over corners
XMBB MID MID VSS VSS sg13_hv_nmos w=10u l=10u  ; 10 nA
XMS SINK MID VSS VSS sg13_hv_nmos w=1.25u l=10u  ; 1 nA, narrow-width effect trimmed in

* DUMP
* A selected row holds SINK near 1.2 V, above the dump gate, so the dump is off. With no
* row selected SINK falls and the dump carries the sink from VDD.
XMD VDD IB SINK VSS sg13_hv_nmos w=4u l=2u  ; keeps SINK near 0.5 V, so XMS stays saturated

* ROW SWITCHES
* Small and 2 um long for fA off leakage (2 fA at ff_hot), and a 1.6 mV kick on the row.
XSW0 ROW0 SEL0 SINK VSS sg13_hv_nmos w=0.5u l=2u
XSW1 ROW1 SEL1 SINK VSS sg13_hv_nmos w=0.5u l=2u
XSW2 ROW2 SEL2 SINK VSS sg13_hv_nmos w=0.5u l=2u
XSW3 ROW3 SEL3 SINK VSS sg13_hv_nmos w=0.5u l=2u
XSW4 ROW4 SEL4 SINK VSS sg13_hv_nmos w=0.5u l=2u
XSW5 ROW5 SEL5 SINK VSS sg13_hv_nmos w=0.5u l=2u
XSW6 ROW6 SEL6 SINK VSS sg13_hv_nmos w=0.5u l=2u
XSW7 ROW7 SEL7 SINK VSS sg13_hv_nmos w=0.5u l=2u

* WIRE LOADS
XwSINK SINK VSS cparasitic c=80f
XwIB IB VSS cparasitic c=30f
.ends shrike_inject
