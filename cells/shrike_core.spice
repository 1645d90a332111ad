.subckt shrike_core VDD VSS VREF VC VOUT STRHI STRLO
+ TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 TAIL6 TAIL7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4

* STRING
* 14 units of 32.1 kOhm, so 0.2 uA gives 6.43 mV a unit and 90 mV end to end.
* The unit must stay the one that R_X in shrike_bias is built from.
* The end dummies of the drawn string are shorted to VSS and not listed here.
XRS0 STRLO S1 VSS rppd w=0.5u l=63.02u
XRS1 S1 P1 VSS rppd w=0.5u l=63.02u
XRS2 P1 S3 VSS rppd w=0.5u l=63.02u
XRS3 S3 P2 VSS rppd w=0.5u l=63.02u
XRS4 P2 S5 VSS rppd w=0.5u l=63.02u
XRS5 S5 P3 VSS rppd w=0.5u l=63.02u
XRS6 P3 VREF VSS rppd w=0.5u l=63.02u
XRS7 VREF P4 VSS rppd w=0.5u l=63.02u
XRS8 P4 S9 VSS rppd w=0.5u l=63.02u
XRS9 S9 P5 VSS rppd w=0.5u l=63.02u
XRS10 P5 S11 VSS rppd w=0.5u l=63.02u
XRS11 S11 P6 VSS rppd w=0.5u l=63.02u
XRS12 P6 S13 VSS rppd w=0.5u l=63.02u
XRS13 S13 STRHI VSS rppd w=0.5u l=63.02u

* PAIRS
* 85 um2 each for 0.7 mV pair sigma; W/L above 1 keeps 12 nA tails in weak inversion.
* Each pair sits in its own well tied to its tail, so body effect does not widen the tanh.
* Each device is drawn as two 5u halves in A B B A order, which LVS merges.
XMA0 IA STRLO TAIL0 TAIL0 sg13_hv_pmos w=10u l=8.5u
XMB0 VC VOUT TAIL0 TAIL0 sg13_hv_pmos w=10u l=8.5u
XMA1 IA P1 TAIL1 TAIL1 sg13_hv_pmos w=10u l=8.5u
XMB1 VC VOUT TAIL1 TAIL1 sg13_hv_pmos w=10u l=8.5u
XMA2 IA P2 TAIL2 TAIL2 sg13_hv_pmos w=10u l=8.5u
XMB2 VC VOUT TAIL2 TAIL2 sg13_hv_pmos w=10u l=8.5u
XMA3 IA P3 TAIL3 TAIL3 sg13_hv_pmos w=10u l=8.5u
XMB3 VC VOUT TAIL3 TAIL3 sg13_hv_pmos w=10u l=8.5u
XMA4 IA P4 TAIL4 TAIL4 sg13_hv_pmos w=10u l=8.5u
XMB4 VC VOUT TAIL4 TAIL4 sg13_hv_pmos w=10u l=8.5u
XMA5 IA P5 TAIL5 TAIL5 sg13_hv_pmos w=10u l=8.5u
XMB5 VC VOUT TAIL5 TAIL5 sg13_hv_pmos w=10u l=8.5u
XMA6 IA P6 TAIL6 TAIL6 sg13_hv_pmos w=10u l=8.5u
XMB6 VC VOUT TAIL6 TAIL6 sg13_hv_pmos w=10u l=8.5u
XMA7 IA STRHI TAIL7 TAIL7 sg13_hv_pmos w=10u l=8.5u
XMB7 VC VOUT TAIL7 TAIL7 sg13_hv_pmos w=10u l=8.5u

* SUBTRACTING MIRROR
* Unit 3u/10u, 30 um2: a 1.3 mV unit sigma keeps the code 15 to 16 step from reversing.
* Diode, output and leg units share one common-centroid array inside shorted dummies.
* 48 fixed units a side put the LSB near 1 mV, so the step holds 2.5 mV at 70 C.
* Diode side: 48 fixed units and the extra unit that makes code 16 a ratio of 1.
XMD0 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD1 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD2 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD3 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD4 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD5 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD6 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD7 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD8 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD9 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD10 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD11 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD12 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD13 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD14 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD15 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD16 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD17 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD18 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD19 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD20 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD21 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD22 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD23 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD24 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD25 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD26 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD27 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD28 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD29 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD30 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD31 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD32 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD33 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD34 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD35 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD36 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD37 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD38 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD39 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD40 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD41 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD42 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD43 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD44 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD45 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD46 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD47 IA IA VSS VSS sg13_hv_nmos w=3u l=10u
XMD48 IA IA VSS VSS sg13_hv_nmos w=3u l=10u

* output side: 48 fixed units
XMO0 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO1 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO2 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO3 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO4 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO5 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO6 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO7 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO8 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO9 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO10 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO11 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO12 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO13 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO14 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO15 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO16 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO17 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO18 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO19 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO20 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO21 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO22 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO23 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO24 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO25 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO26 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO27 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO28 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO29 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO30 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO31 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO32 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO33 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO34 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO35 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO36 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO37 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO38 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO39 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO40 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO41 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO42 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO43 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO44 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO45 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO46 VC IA VSS VSS sg13_hv_nmos w=3u l=10u
XMO47 VC IA VSS VSS sg13_hv_nmos w=3u l=10u

* TRIM LEGS
* Leg k holds 2^k units; TRIMk high steers it to VC, TRIMBk high to the diode.
* Switches carry under 4 nA, so 1u/1u leaves a drop far below the legs' 100 mV saturation.
* leg 0
XML0_0 LEG0 IA VSS VSS sg13_hv_nmos w=3u l=10u
XSO0 VC TRIM0 LEG0 VSS sg13_hv_nmos w=1u l=1u
XSD0 IA TRIMB0 LEG0 VSS sg13_hv_nmos w=1u l=1u
* leg 1
XML1_0 LEG1 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML1_1 LEG1 IA VSS VSS sg13_hv_nmos w=3u l=10u
XSO1 VC TRIM1 LEG1 VSS sg13_hv_nmos w=1u l=1u
XSD1 IA TRIMB1 LEG1 VSS sg13_hv_nmos w=1u l=1u
* leg 2
XML2_0 LEG2 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML2_1 LEG2 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML2_2 LEG2 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML2_3 LEG2 IA VSS VSS sg13_hv_nmos w=3u l=10u
XSO2 VC TRIM2 LEG2 VSS sg13_hv_nmos w=1u l=1u
XSD2 IA TRIMB2 LEG2 VSS sg13_hv_nmos w=1u l=1u
* leg 3
XML3_0 LEG3 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML3_1 LEG3 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML3_2 LEG3 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML3_3 LEG3 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML3_4 LEG3 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML3_5 LEG3 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML3_6 LEG3 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML3_7 LEG3 IA VSS VSS sg13_hv_nmos w=3u l=10u
XSO3 VC TRIM3 LEG3 VSS sg13_hv_nmos w=1u l=1u
XSD3 IA TRIMB3 LEG3 VSS sg13_hv_nmos w=1u l=1u
* leg 4
XML4_0 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML4_1 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML4_2 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML4_3 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML4_4 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML4_5 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML4_6 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML4_7 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML4_8 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML4_9 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML4_10 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML4_11 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML4_12 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML4_13 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML4_14 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XML4_15 LEG4 IA VSS VSS sg13_hv_nmos w=3u l=10u
XSO4 VC TRIM4 LEG4 VSS sg13_hv_nmos w=1u l=1u
XSD4 IA TRIMB4 LEG4 VSS sg13_hv_nmos w=1u l=1u

* ERROR NODE
* 0.34 pF plus 0.27 pF of wiring and the drains puts the centroid loop near 15 kHz, with the
* mirror pole at IA still far enough above it for 45 deg in the brightest field.
XCVC VC VSS cap_cmim w=15u l=15u

.ends shrike_core
