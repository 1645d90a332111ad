* rppd unit shared with the string in shrike_core: w=0.5u l=63.02u, 32.14 kOhm at typical
.subckt shrike_bias VDD VSS VREF RXT RXS STRHI STRLO
+ IBIN0 IBIN1 IBIN2 IBIN3 IBIN4 IBIN5 IBIN6 IBIN7 IBBUF IBINJ BG

* STRING CURRENT AMPLIFIER
* Its tail comes from its own output, so the start-up below is needed.
* 25 um2, 1.4 mV sigma is 0.1% of I_X
XMA1 LOAD RXS TAIL VSS sg13_hv_nmos w=5u l=5u
XMA2 BG VREF TAIL VSS sg13_hv_nmos w=5u l=5u
XMA3 LOAD LOAD VDD VDD sg13_hv_pmos w=2u l=10u
XMA4 BG LOAD VDD VDD sg13_hv_pmos w=2u l=10u
* half a unit, 30 nA tail
XMAT TAIL NREF VSS VSS sg13_hv_nmos w=1u l=40u

* Miller capacitor across the output device, 1 pF for 43 kHz crossover and 62 deg
XCC BG RXT cap_cmim w=26u l=26u
* BG held to VDD by 1.9 pF, so a 10 us supply ramp does not open the mirrors before
* the loop is running. Without it I_X overshoots by 80% at ff_hot.
XCG VDD BG cap_cmim w=36u l=36u

* OUTPUT DEVICE
* Mirror unit 2u/20u at 67 nA sits in moderate inversion, 0.6% current sigma a unit.
XMX0 RXT BG VDD VDD sg13_hv_pmos w=2u l=20u
XMX1 RXT BG VDD VDD sg13_hv_pmos w=2u l=20u
XMX2 RXT BG VDD VDD sg13_hv_pmos w=2u l=20u
XMX3 RXT BG VDD VDD sg13_hv_pmos w=2u l=20u
XMX4 RXT BG VDD VDD sg13_hv_pmos w=2u l=20u

* R_X
* 112 units carry I_X = VREF/112 units = 0.333 uA, and I_S = 3/5 of it, so the span
* is 14 x 3/5 x VREF/112 = 90 mV at every corner.
XRX0 RXT RX1 VSS rppd w=0.5u l=63.02u
XRX1 RX1 RX2 VSS rppd w=0.5u l=63.02u
XRX2 RX2 RX3 VSS rppd w=0.5u l=63.02u
XRX3 RX3 RX4 VSS rppd w=0.5u l=63.02u
XRX4 RX4 RX5 VSS rppd w=0.5u l=63.02u
XRX5 RX5 RX6 VSS rppd w=0.5u l=63.02u
XRX6 RX6 RX7 VSS rppd w=0.5u l=63.02u
XRX7 RX7 RX8 VSS rppd w=0.5u l=63.02u
XRX8 RX8 RX9 VSS rppd w=0.5u l=63.02u
XRX9 RX9 RX10 VSS rppd w=0.5u l=63.02u
XRX10 RX10 RX11 VSS rppd w=0.5u l=63.02u
XRX11 RX11 RX12 VSS rppd w=0.5u l=63.02u
XRX12 RX12 RX13 VSS rppd w=0.5u l=63.02u
XRX13 RX13 RX14 VSS rppd w=0.5u l=63.02u
XRX14 RX14 RX15 VSS rppd w=0.5u l=63.02u
XRX15 RX15 RX16 VSS rppd w=0.5u l=63.02u
XRX16 RX16 RX17 VSS rppd w=0.5u l=63.02u
XRX17 RX17 RX18 VSS rppd w=0.5u l=63.02u
XRX18 RX18 RX19 VSS rppd w=0.5u l=63.02u
XRX19 RX19 RX20 VSS rppd w=0.5u l=63.02u
XRX20 RX20 RX21 VSS rppd w=0.5u l=63.02u
XRX21 RX21 RX22 VSS rppd w=0.5u l=63.02u
XRX22 RX22 RX23 VSS rppd w=0.5u l=63.02u
XRX23 RX23 RX24 VSS rppd w=0.5u l=63.02u
XRX24 RX24 RX25 VSS rppd w=0.5u l=63.02u
XRX25 RX25 RX26 VSS rppd w=0.5u l=63.02u
XRX26 RX26 RX27 VSS rppd w=0.5u l=63.02u
XRX27 RX27 RX28 VSS rppd w=0.5u l=63.02u
XRX28 RX28 RX29 VSS rppd w=0.5u l=63.02u
XRX29 RX29 RX30 VSS rppd w=0.5u l=63.02u
XRX30 RX30 RX31 VSS rppd w=0.5u l=63.02u
XRX31 RX31 RX32 VSS rppd w=0.5u l=63.02u
XRX32 RX32 RX33 VSS rppd w=0.5u l=63.02u
XRX33 RX33 RX34 VSS rppd w=0.5u l=63.02u
XRX34 RX34 RX35 VSS rppd w=0.5u l=63.02u
XRX35 RX35 RX36 VSS rppd w=0.5u l=63.02u
XRX36 RX36 RX37 VSS rppd w=0.5u l=63.02u
XRX37 RX37 RX38 VSS rppd w=0.5u l=63.02u
XRX38 RX38 RX39 VSS rppd w=0.5u l=63.02u
XRX39 RX39 RX40 VSS rppd w=0.5u l=63.02u
XRX40 RX40 RX41 VSS rppd w=0.5u l=63.02u
XRX41 RX41 RX42 VSS rppd w=0.5u l=63.02u
XRX42 RX42 RX43 VSS rppd w=0.5u l=63.02u
XRX43 RX43 RX44 VSS rppd w=0.5u l=63.02u
XRX44 RX44 RX45 VSS rppd w=0.5u l=63.02u
XRX45 RX45 RX46 VSS rppd w=0.5u l=63.02u
XRX46 RX46 RX47 VSS rppd w=0.5u l=63.02u
XRX47 RX47 RX48 VSS rppd w=0.5u l=63.02u
XRX48 RX48 RX49 VSS rppd w=0.5u l=63.02u
XRX49 RX49 RX50 VSS rppd w=0.5u l=63.02u
XRX50 RX50 RX51 VSS rppd w=0.5u l=63.02u
XRX51 RX51 RX52 VSS rppd w=0.5u l=63.02u
XRX52 RX52 RX53 VSS rppd w=0.5u l=63.02u
XRX53 RX53 RX54 VSS rppd w=0.5u l=63.02u
XRX54 RX54 RX55 VSS rppd w=0.5u l=63.02u
XRX55 RX55 RX56 VSS rppd w=0.5u l=63.02u
XRX56 RX56 RX57 VSS rppd w=0.5u l=63.02u
XRX57 RX57 RX58 VSS rppd w=0.5u l=63.02u
XRX58 RX58 RX59 VSS rppd w=0.5u l=63.02u
XRX59 RX59 RX60 VSS rppd w=0.5u l=63.02u
XRX60 RX60 RX61 VSS rppd w=0.5u l=63.02u
XRX61 RX61 RX62 VSS rppd w=0.5u l=63.02u
XRX62 RX62 RX63 VSS rppd w=0.5u l=63.02u
XRX63 RX63 RX64 VSS rppd w=0.5u l=63.02u
XRX64 RX64 RX65 VSS rppd w=0.5u l=63.02u
XRX65 RX65 RX66 VSS rppd w=0.5u l=63.02u
XRX66 RX66 RX67 VSS rppd w=0.5u l=63.02u
XRX67 RX67 RX68 VSS rppd w=0.5u l=63.02u
XRX68 RX68 RX69 VSS rppd w=0.5u l=63.02u
XRX69 RX69 RX70 VSS rppd w=0.5u l=63.02u
XRX70 RX70 RX71 VSS rppd w=0.5u l=63.02u
XRX71 RX71 RX72 VSS rppd w=0.5u l=63.02u
XRX72 RX72 RX73 VSS rppd w=0.5u l=63.02u
XRX73 RX73 RX74 VSS rppd w=0.5u l=63.02u
XRX74 RX74 RX75 VSS rppd w=0.5u l=63.02u
XRX75 RX75 RX76 VSS rppd w=0.5u l=63.02u
XRX76 RX76 RX77 VSS rppd w=0.5u l=63.02u
XRX77 RX77 RX78 VSS rppd w=0.5u l=63.02u
XRX78 RX78 RX79 VSS rppd w=0.5u l=63.02u
XRX79 RX79 RX80 VSS rppd w=0.5u l=63.02u
XRX80 RX80 RX81 VSS rppd w=0.5u l=63.02u
XRX81 RX81 RX82 VSS rppd w=0.5u l=63.02u
XRX82 RX82 RX83 VSS rppd w=0.5u l=63.02u
XRX83 RX83 RX84 VSS rppd w=0.5u l=63.02u
XRX84 RX84 RX85 VSS rppd w=0.5u l=63.02u
XRX85 RX85 RX86 VSS rppd w=0.5u l=63.02u
XRX86 RX86 RX87 VSS rppd w=0.5u l=63.02u
XRX87 RX87 RX88 VSS rppd w=0.5u l=63.02u
XRX88 RX88 RX89 VSS rppd w=0.5u l=63.02u
XRX89 RX89 RX90 VSS rppd w=0.5u l=63.02u
XRX90 RX90 RX91 VSS rppd w=0.5u l=63.02u
XRX91 RX91 RX92 VSS rppd w=0.5u l=63.02u
XRX92 RX92 RX93 VSS rppd w=0.5u l=63.02u
XRX93 RX93 RX94 VSS rppd w=0.5u l=63.02u
XRX94 RX94 RX95 VSS rppd w=0.5u l=63.02u
XRX95 RX95 RX96 VSS rppd w=0.5u l=63.02u
XRX96 RX96 RX97 VSS rppd w=0.5u l=63.02u
XRX97 RX97 RX98 VSS rppd w=0.5u l=63.02u
XRX98 RX98 RX99 VSS rppd w=0.5u l=63.02u
XRX99 RX99 RX100 VSS rppd w=0.5u l=63.02u
XRX100 RX100 RX101 VSS rppd w=0.5u l=63.02u
XRX101 RX101 RX102 VSS rppd w=0.5u l=63.02u
XRX102 RX102 RX103 VSS rppd w=0.5u l=63.02u
XRX103 RX103 RX104 VSS rppd w=0.5u l=63.02u
XRX104 RX104 RX105 VSS rppd w=0.5u l=63.02u
XRX105 RX105 RX106 VSS rppd w=0.5u l=63.02u
XRX106 RX106 RX107 VSS rppd w=0.5u l=63.02u
XRX107 RX107 RX108 VSS rppd w=0.5u l=63.02u
XRX108 RX108 RX109 VSS rppd w=0.5u l=63.02u
XRX109 RX109 RX110 VSS rppd w=0.5u l=63.02u
XRX110 RX110 RX111 VSS rppd w=0.5u l=63.02u
XRX111 RX111 VSS VSS rppd w=0.5u l=63.02u

* STRING SOURCE AND SINK
XMH0 STRHI BG VDD VDD sg13_hv_pmos w=2u l=20u
XMH1 STRHI BG VDD VDD sg13_hv_pmos w=2u l=20u
XMH2 STRHI BG VDD VDD sg13_hv_pmos w=2u l=20u
XMR NREF BG VDD VDD sg13_hv_pmos w=2u l=20u
* 80 um2, 0.7% current sigma a unit
XMN NREF NREF VSS VSS sg13_hv_nmos w=2u l=40u
XML0 STRLO NREF VSS VSS sg13_hv_nmos w=2u l=40u
XML1 STRLO NREF VSS VSS sg13_hv_nmos w=2u l=40u
XML2 STRLO NREF VSS VSS sg13_hv_nmos w=2u l=40u

* BIAS OUTPUTS
* 10 nA
XMI0 IBIN0 BG VDD VDD sg13_hv_pmos w=0.5u l=40u
XMI1 IBIN1 BG VDD VDD sg13_hv_pmos w=0.5u l=40u
XMI2 IBIN2 BG VDD VDD sg13_hv_pmos w=0.5u l=40u
XMI3 IBIN3 BG VDD VDD sg13_hv_pmos w=0.5u l=40u
XMI4 IBIN4 BG VDD VDD sg13_hv_pmos w=0.5u l=40u
XMI5 IBIN5 BG VDD VDD sg13_hv_pmos w=0.5u l=40u
XMI6 IBIN6 BG VDD VDD sg13_hv_pmos w=0.5u l=40u
XMI7 IBIN7 BG VDD VDD sg13_hv_pmos w=0.5u l=40u
* 100 nA
XMB IBBUF BG VDD VDD sg13_hv_pmos w=3u l=20u
* 10 nA
XMJ IBINJ BG VDD VDD sg13_hv_pmos w=0.5u l=40u

* START-UP
* Conducts only while RXT is a threshold below VREF, pulling BG down out of the
* zero-current state. In operation its Vgs is the amplifier offset, so it leaks fA.
* Long enough to limit the pull to 0.4 uA, which keeps start-up free of overshoot.
XMS BG VREF RXT VSS sg13_hv_nmos w=0.5u l=20u

* wire loads
XwBG BG VSS cparasitic c=60f
XwNREF NREF VSS cparasitic c=20f
XwRXT RXT VSS cparasitic c=20f
.ends shrike_bias
