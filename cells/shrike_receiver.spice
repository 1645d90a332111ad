.subckt shrike_receiver VDDD VSS A Y

* SCHMITT TRIGGER
* Minimum hv lengths for speed. The hv thresholds are high against VDDD, so the source
* followers XMN3 and XMP3 put the upper threshold at 0.76 to 0.85 V and set 0.33 to 0.55 V
* of hysteresis over the corners, well above the 0.2 V of noise in the bench.
XMN1 XN A VSS VSS sg13_hv_nmos w=2u l=0.45u
XMN2 S A XN VSS sg13_hv_nmos w=2u l=0.45u
XMN3 VDDD S XN VSS sg13_hv_nmos w=1u l=0.45u     ; half the stack width
XMP1 XP A VDDD VDDD sg13_hv_pmos w=4u l=0.4u     ; twice the NMOS for mobility
XMP2 S A XP VDDD sg13_hv_pmos w=4u l=0.4u
XMP3 VSS S XP VDDD sg13_hv_pmos w=2u l=0.4u

* OUTPUT INVERTER
* Edges of about 0.5 ns into a cell input and 20 fF at ss, 0 C, 1.08 V, and 1.5 ns
* into 100 fF, below the 2.5 ns that the standard cells accept.
XMNY Y S VSS VSS sg13_hv_nmos w=4u l=0.45u
XMPY Y S VDDD VDDD sg13_hv_pmos w=8u l=0.4u
.ends shrike_receiver
