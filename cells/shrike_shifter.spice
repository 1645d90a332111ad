.subckt shrike_shifter VDD VSS VDDD A Y YB

* INPUT INVERTER
* PMOS twice as wide, since it has only 0.4 V of overdrive at 1.08 V.
XMNI AB A VSS VSS sg13_hv_nmos w=0.5u l=1u
XMPI AB A VDDD VDDD sg13_hv_pmos w=1u l=1u

* LATCH
* The pull-downs see only VDDD, about 0.4 V over threshold at ss 0 C, so the pull-ups
* are about 50 times weaker in W/L. It still switches at VDDD = 0.9 V at ss, 0 C, 3.6 V.
XMN1 X1 A VSS VSS sg13_hv_nmos w=2u l=1u
XMN2 X2 AB VSS VSS sg13_hv_nmos w=2u l=1u
XMP1 X1 X2 VDD VDD sg13_hv_pmos w=0.3u l=8u
XMP2 X2 X1 VDD VDD sg13_hv_pmos w=0.3u l=8u

* POWER-UP STATE
* Without VDDD both latch nodes drift high and Y and YB both come up high. 37 fF
* pulling X1 up and X2 down sets Y low and YB high instead, for any VDD ramp.
XCUP X1 VDD cap_cmim w=5u l=5u
XCDN X2 VSS cap_cmim w=5u l=5u

* OUTPUT BUFFERS
* Each output is buffered from the latch node that falls when it must fall, so it falls
* through a pull-down and rises through a weak latch PMOS. Y and YB then break before
* they make, which keeps the SEL lines one-hot across a step.
* A PMOS whose drain sits low leaks to its well in proportion to width, about 1.6 pA
* each at ff_hot, so the pull-ups are minimum width with long L for channel leakage.
XMNZ2 Z2 X2 VSS VSS sg13_hv_nmos w=0.5u l=1u
XMPZ2 Z2 X2 VDD VDD sg13_hv_pmos w=0.3u l=1u
XMNY Y Z2 VSS VSS sg13_hv_nmos w=0.5u l=1u
XMPY Y Z2 VDD VDD sg13_hv_pmos w=0.3u l=2u
XMNZ1 Z1 X1 VSS VSS sg13_hv_nmos w=0.5u l=1u
XMPZ1 Z1 X1 VDD VDD sg13_hv_pmos w=0.3u l=1u
XMNYB YB Z1 VSS VSS sg13_hv_nmos w=0.5u l=1u
XMPYB YB Z1 VDD VDD sg13_hv_pmos w=0.3u l=2u
.ends shrike_shifter
