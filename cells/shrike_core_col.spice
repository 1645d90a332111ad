.subckt shrike_core_col VDD VSS VREF VC VOUT STRHI STRLO
+ TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 TAIL6 TAIL7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4

* STRING
* The same 14 units of 32.1 kOhm as shrike_core, so 0.2 uA from shrike_bias_col gives 90 mV.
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
* 200 um2 each, 2.4 times the row core's area, for its 0.7 mV pair sigma at 7 mV um.
* W/L 2 keeps the 12 nA tails deep in weak inversion.
* The bodies sit on VSS. That narrows the tanh (2nU_T 66 mV against 71 mV in an
* isolated p-well at 27 C) and adds about 0.1 mV of compression error, which does not
* pay for eight isolboxes.
XMA0 IA STRLO TAIL0 VSS sg13_hv_nmos w=20u l=10u
XMB0 VC VOUT TAIL0 VSS sg13_hv_nmos w=20u l=10u
XMA1 IA P1 TAIL1 VSS sg13_hv_nmos w=20u l=10u
XMB1 VC VOUT TAIL1 VSS sg13_hv_nmos w=20u l=10u
XMA2 IA P2 TAIL2 VSS sg13_hv_nmos w=20u l=10u
XMB2 VC VOUT TAIL2 VSS sg13_hv_nmos w=20u l=10u
XMA3 IA P3 TAIL3 VSS sg13_hv_nmos w=20u l=10u
XMB3 VC VOUT TAIL3 VSS sg13_hv_nmos w=20u l=10u
XMA4 IA P4 TAIL4 VSS sg13_hv_nmos w=20u l=10u
XMB4 VC VOUT TAIL4 VSS sg13_hv_nmos w=20u l=10u
XMA5 IA P5 TAIL5 VSS sg13_hv_nmos w=20u l=10u
XMB5 VC VOUT TAIL5 VSS sg13_hv_nmos w=20u l=10u
XMA6 IA P6 TAIL6 VSS sg13_hv_nmos w=20u l=10u
XMB6 VC VOUT TAIL6 VSS sg13_hv_nmos w=20u l=10u
XMA7 IA STRHI TAIL7 VSS sg13_hv_nmos w=20u l=10u
XMB7 VC VOUT TAIL7 VSS sg13_hv_nmos w=20u l=10u

* SUBTRACTING MIRROR
* PMOS unit 2u/6.5u, 13 um2: at 4.5 mV um it matches the row core's 3u/10u NMOS unit
* (1.25 mV), which keeps the trim step monotonic.
* Diode side: 48 fixed units
XMD0 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD1 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD2 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD3 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD4 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD5 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD6 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD7 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD8 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD9 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD10 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD11 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD12 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD13 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD14 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD15 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD16 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD17 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD18 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD19 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD20 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD21 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD22 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD23 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD24 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD25 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD26 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD27 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD28 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD29 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD30 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD31 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD32 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD33 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD34 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD35 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD36 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD37 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD38 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD39 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD40 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD41 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD42 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD43 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD44 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD45 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD46 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMD47 IA IA VDD VDD sg13_hv_pmos w=2u l=6.5u

* Output side: 48 fixed units and the extra unit that makes code 16 a ratio of 1
XMO0 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO1 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO2 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO3 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO4 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO5 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO6 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO7 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO8 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO9 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO10 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO11 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO12 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO13 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO14 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO15 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO16 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO17 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO18 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO19 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO20 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO21 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO22 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO23 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO24 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO25 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO26 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO27 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO28 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO29 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO30 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO31 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO32 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO33 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO34 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO35 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO36 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO37 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO38 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO39 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO40 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO41 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO42 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO43 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO44 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO45 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO46 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO47 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XMO48 VC IA VDD VDD sg13_hv_pmos w=2u l=6.5u

* TRIM LEGS
* This core moves VOUT by +nU_T ln M, so the legs steer the other way round from
* shrike_core: TRIMk high sends leg k to the diode, TRIMBk high to VC. The code then
* moves VOUT down as it rises, as on the row axis, with M = (80 - c)/(48 + c).
* The PMOS switches conduct with their gate low. Under 4 nA, 1u/1u drops far less
* than the legs' saturation margin.
* leg 0
XML0_0 LEG0 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XSD0 IA TRIMB0 LEG0 VDD sg13_hv_pmos w=1u l=1u
XSO0 VC TRIM0 LEG0 VDD sg13_hv_pmos w=1u l=1u
* leg 1
XML1_0 LEG1 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML1_1 LEG1 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XSD1 IA TRIMB1 LEG1 VDD sg13_hv_pmos w=1u l=1u
XSO1 VC TRIM1 LEG1 VDD sg13_hv_pmos w=1u l=1u
* leg 2
XML2_0 LEG2 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML2_1 LEG2 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML2_2 LEG2 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML2_3 LEG2 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XSD2 IA TRIMB2 LEG2 VDD sg13_hv_pmos w=1u l=1u
XSO2 VC TRIM2 LEG2 VDD sg13_hv_pmos w=1u l=1u
* leg 3
XML3_0 LEG3 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML3_1 LEG3 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML3_2 LEG3 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML3_3 LEG3 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML3_4 LEG3 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML3_5 LEG3 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML3_6 LEG3 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML3_7 LEG3 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XSD3 IA TRIMB3 LEG3 VDD sg13_hv_pmos w=1u l=1u
XSO3 VC TRIM3 LEG3 VDD sg13_hv_pmos w=1u l=1u
* leg 4
XML4_0 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML4_1 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML4_2 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML4_3 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML4_4 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML4_5 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML4_6 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML4_7 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML4_8 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML4_9 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML4_10 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML4_11 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML4_12 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML4_13 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML4_14 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XML4_15 LEG4 IA VDD VDD sg13_hv_pmos w=2u l=6.5u
XSD4 IA TRIMB4 LEG4 VDD sg13_hv_pmos w=1u l=1u
XSO4 VC TRIM4 LEG4 VDD sg13_hv_pmos w=1u l=1u

* TAIL CAPACITORS
* 0.3 pF on each tail puts the tail's pole below the mirror pole at IA. Above it a
* step of the B gates draws its A half from this capacitor rather than through the
* mirror, so the mirror's lag no longer sits at the loop crossover. With ideal tails the
* bright field at code 0 went from 38 to 72 deg at 27 C.
XCT0 TAIL0 VSS cap_cmim w=14u l=14u
XCT1 TAIL1 VSS cap_cmim w=14u l=14u
XCT2 TAIL2 VSS cap_cmim w=14u l=14u
XCT3 TAIL3 VSS cap_cmim w=14u l=14u
XCT4 TAIL4 VSS cap_cmim w=14u l=14u
XCT5 TAIL5 VSS cap_cmim w=14u l=14u
XCT6 TAIL6 VSS cap_cmim w=14u l=14u
XCT7 TAIL7 VSS cap_cmim w=14u l=14u

* ERROR NODE
* As on the row axis: 0.34 pF and about 0.27 pF of wiring and drains.
XCVC VC VSS cap_cmim w=15u l=15u

* WIRE LOADS
* VC at the drawn row core's figure. The mirror array is under half the row core's
* area, so IA and the legs take about half its wiring.
XwVC VC VSS cparasitic c=270f
XwIA IA VSS cparasitic c=150f
XwLEG0 LEG0 VSS cparasitic c=15f
XwLEG1 LEG1 VSS cparasitic c=25f
XwLEG2 LEG2 VSS cparasitic c=40f
XwLEG3 LEG3 VSS cparasitic c=70f
XwLEG4 LEG4 VSS cparasitic c=120f
XwTAIL0 TAIL0 VSS cparasitic c=20f
XwTAIL1 TAIL1 VSS cparasitic c=20f
XwTAIL2 TAIL2 VSS cparasitic c=20f
XwTAIL3 TAIL3 VSS cparasitic c=20f
XwTAIL4 TAIL4 VSS cparasitic c=20f
XwTAIL5 TAIL5 VSS cparasitic c=20f
XwTAIL6 TAIL6 VSS cparasitic c=20f
XwTAIL7 TAIL7 VSS cparasitic c=20f
.ends shrike_core_col
