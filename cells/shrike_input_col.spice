.subckt shrike_input_col VDD VSS VREF COL SENSE TAIL IB

* BIAS
XMB IB IB VDD VDD sg13_hv_pmos w=4u l=4u  ; 10 nA out
XMT COMMON IB VDD VDD sg13_hv_pmos w=96u l=4u  ; 240 nA tail, 120 nA a side, as in shrike_input

* AMPLIFIER
* PMOS pair, because the mirror gate sits a few hundred mV above VSS. SENSE sits on the
* diode side, so a rising column raises GATE.
XM1 LOAD SENSE COMMON VDD sg13_hv_pmos w=20u l=2u  ; weak inversion, 0.7 mV sigma
XM2 GATE VREF COMMON VDD sg13_hv_pmos w=20u l=2u
XMN1 LOAD LOAD VSS VSS sg13_hv_nmos w=10u l=2u
XMN2 GATE LOAD VSS VSS sg13_hv_nmos w=10u l=2u

* GATE CONDUCTANCE
* As in shrike_input, with a translinear partner for low light. The gate node is 2.4 times
* the row stage's, so XMC is shorter for a higher gate pole.
XMC GATE GATE VSS VSS sg13_hv_nmos w=3u l=5u  ; 12x XMI, clamps the mirror near 17 nA
XMS1 STACK STACK VSS VSS sg13_hv_nmos w=3u l=80u  ; same as XMI
XMS2 CLAMP CLAMP STACK VSS sg13_hv_nmos w=2u l=2u  ; same as XMX
XMSB CLAMP IB VDD VDD sg13_hv_pmos w=0.5u l=12u  ; 0.56 nA
* about 0.5 nA^2 over the mirror current
XMX LIMIT CLAMP GATE VSS sg13_hv_nmos w=2u l=2u
XML LIMIT IB VDD VDD sg13_hv_pmos w=8u l=4u  ; 20 nA limit, so a dark column can still pull GATE down
XMX2 VDD CLAMP GATE VSS sg13_hv_nmos w=0.5u l=40u  ; 1/80 of XMX, no limit

* MIRROR
* 240 um2 units for 1.2 to 1.6% gain sigma, since NMOS A_VT is 7 against 4.5 mV um.
* Narrow and long, for the least drain leakage from COL.
XMI COL GATE VSS VSS sg13_hv_nmos w=3u l=80u
XMO1 TAIL GATE VSS VSS sg13_hv_nmos w=3u l=80u
XMO2 TAIL GATE VSS VSS sg13_hv_nmos w=3u l=80u
XMO3 TAIL GATE VSS VSS sg13_hv_nmos w=3u l=80u
XMO4 TAIL GATE VSS VSS sg13_hv_nmos w=3u l=80u
XMO5 TAIL GATE VSS VSS sg13_hv_nmos w=3u l=80u

* DARK-COLUMN PULL-UP
* The pull-down of shrike_input turned over. XMD sinks 90 times the mirror current against
* a 119 pA source, and the excess runs through XMQ into VREF and is mirrored 1:15 by XMPU
* into the column, so it conducts only once the mirror is cut off.
XMD LIT GATE VSS VSS sg13_hv_nmos w=6.75u l=2u  ; 90x XMI
XMK LIT IB VDD VDD sg13_hv_pmos w=0.5u l=55u  ; 119 pA
XMQ LIT LIT VREF VSS sg13_hv_nmos w=7.5u l=2u  ; 15x XMPU
XMPU VDD LIT COL VSS sg13_hv_nmos w=0.5u l=2u  ; narrowest, a few fA from COL at ff_hot

* WIRE LOADS
XwTAIL TAIL VSS cparasitic c=50f
XwCOL COL VSS cparasitic c=30f
XwIB IB VSS cparasitic c=30f
XwVREF VREF VSS cparasitic c=20f
.ends shrike_input_col
