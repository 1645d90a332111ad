.subckt shrike_input VDD VSS VREF ROW SENSE TAIL IB

* BIAS
XMB IB IB VSS VSS sg13_hv_nmos w=4u l=4u  ; 10 nA in
XMT COMMON IB VSS VSS sg13_hv_nmos w=96u l=4u  ; 240 nA tail, 120 nA a side, for a 20 kHz row loop

* AMPLIFIER
* SENSE sits on the diode side, so a rising row raises GATE.
XM1 LOAD SENSE COMMON VSS sg13_hv_nmos w=20u l=2u  ; weak inversion, 1.1 mV sigma
XM2 GATE VREF COMMON VSS sg13_hv_nmos w=20u l=2u
XMP1 LOAD LOAD VDD VDD sg13_hv_pmos w=10u l=2u
XMP2 GATE LOAD VDD VDD sg13_hv_pmos w=10u l=2u

* GATE CONDUCTANCE
* The output needs a defined conductance, and it must grow with the row current
* because the row crossover does. XMC carries 12 times the mirror current, which
* also clamps the mirror near 11 nA when the amplifier pulls GATE down hard.
XMC GATE GATE VDD VDD sg13_hv_pmos w=2.5u l=4u  ; 12x XMI at 4 um2
* XMX closes a translinear loop (XMI and XMX against XMS1 and XMS2), so it draws
* about 0.8 nA^2 over the mirror current. That holds the conductance up at low light,
* where XMC alone would put the gate pole under the row crossover.
XMS1 STACK STACK VDD VDD sg13_hv_pmos w=2.5u l=40u  ; same as XMI
XMS2 CLAMP CLAMP STACK VDD sg13_hv_pmos w=2u l=2u  ; same as XMX
XMSB CLAMP IB VSS VSS sg13_hv_nmos w=0.5u l=7u  ; 0.6 nA
XMX LIMIT CLAMP GATE VDD sg13_hv_pmos w=2u l=2u
* 20 nA limit, so a dark row can still lift GATE towards VDD
XML LIMIT IB VSS VSS sg13_hv_nmos w=8u l=4u
* A weak copy with no limit keeps the amplifier gain finite for a dark row.
XMX2 VSS CLAMP GATE VDD sg13_hv_pmos w=0.5u l=40u  ; 1/100 of XMX

* MIRROR
* 100 um2 units for 1.2% gain sigma. Narrow and long, because the drain leakage
* into ROW scales with width (1 pA at ff_hot for 2.5 um).
XMI ROW GATE VDD VDD sg13_hv_pmos w=2.5u l=40u
XMO1 TAIL GATE VDD VDD sg13_hv_pmos w=2.5u l=40u
XMO2 TAIL GATE VDD VDD sg13_hv_pmos w=2.5u l=40u
XMO3 TAIL GATE VDD VDD sg13_hv_pmos w=2.5u l=40u
XMO4 TAIL GATE VDD VDD sg13_hv_pmos w=2.5u l=40u
XMO5 TAIL GATE VDD VDD sg13_hv_pmos w=2.5u l=40u

* DARK-ROW PULL-DOWN
* XMD copies 90 times the mirror current against a 116 pA sink. The shortfall runs
* through the diode XMQ from VREF and is mirrored 1:15 by XMPD from the row, so the
* pull-down is smooth in the mirror current and rises steeply once the row is above VREF.
* A dark row settles near 1 pA in the mirror. A plain comparator in place of the
* diode made a limit cycle with the row capacitance.
XMD LIT GATE VDD VDD sg13_hv_pmos w=9u l=2u  ; 90x XMI
XMK LIT IB VSS VSS sg13_hv_nmos w=0.5u l=35u  ; 116 pA
XMQ LIT LIT VREF VDD sg13_hv_pmos w=7.5u l=2u  ; 15x XMPD
XMPD VSS LIT ROW VDD sg13_hv_pmos w=0.5u l=2u  ; narrowest, for the least edge leakage into ROW

* WIRE LOADS
XwTAIL TAIL VSS cparasitic c=50f
XwROW ROW VSS cparasitic c=30f
XwIB IB VSS cparasitic c=30f
XwVREF VREF VSS cparasitic c=20f
.ends shrike_input
