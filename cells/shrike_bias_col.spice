.subckt shrike_bias_col VDD VSS BG STRHI STRLO
+ IBIN0 IBIN1 IBIN2 IBIN3 IBIN4 IBIN5 IBIN6 IBIN7 IBBUF IBINJ IBHOLD IBKEEP

* STRING SOURCE
* Three of shrike_bias's 67 nA units, so the column string carries I_S = VREF/R_X x 3/5
* and spans 90 mV at every corner, as the row string does.
XMH0 STRHI BG VDD VDD sg13_hv_pmos w=2u l=20u
XMH1 STRHI BG VDD VDD sg13_hv_pmos w=2u l=20u
XMH2 STRHI BG VDD VDD sg13_hv_pmos w=2u l=20u

* STRING SINK
* Own reference and diode, so a mismatch here moves only the column string's centre.
* 80 um2, 0.7 % current sigma a unit
XMR NREF BG VDD VDD sg13_hv_pmos w=2u l=20u
XMN NREF NREF VSS VSS sg13_hv_nmos w=2u l=40u
XML0 STRLO NREF VSS VSS sg13_hv_nmos w=2u l=40u
XML1 STRLO NREF VSS VSS sg13_hv_nmos w=2u l=40u
XML2 STRLO NREF VSS VSS sg13_hv_nmos w=2u l=40u

* SINK OUTPUTS
* 10 nA reference into a diode of the sink unit's size; each output is one unit.
XMQ NSINK BG VDD VDD sg13_hv_pmos w=0.5u l=40u
XMK NSINK NSINK VSS VSS sg13_hv_nmos w=1u l=40u  ; 40 um2, 5 % current sigma is ample for a bias
XMI0 IBIN0 NSINK VSS VSS sg13_hv_nmos w=1u l=40u
XMI1 IBIN1 NSINK VSS VSS sg13_hv_nmos w=1u l=40u
XMI2 IBIN2 NSINK VSS VSS sg13_hv_nmos w=1u l=40u
XMI3 IBIN3 NSINK VSS VSS sg13_hv_nmos w=1u l=40u
XMI4 IBIN4 NSINK VSS VSS sg13_hv_nmos w=1u l=40u
XMI5 IBIN5 NSINK VSS VSS sg13_hv_nmos w=1u l=40u
XMI6 IBIN6 NSINK VSS VSS sg13_hv_nmos w=1u l=40u
XMI7 IBIN7 NSINK VSS VSS sg13_hv_nmos w=1u l=40u
XMJ IBINJ NSINK VSS VSS sg13_hv_nmos w=1u l=40u

* SOURCE OUTPUTS
XMB IBBUF BG VDD VDD sg13_hv_pmos w=3u l=20u  ; 100 nA
XMH IBHOLD BG VDD VDD sg13_hv_pmos w=0.5u l=40u  ; 10 nA
XMK2 IBKEEP BG VDD VDD sg13_hv_pmos w=0.5u l=40u  ; 10 nA

* WIRE LOADS
XwNREF NREF VSS cparasitic c=20f
XwNSINK NSINK VSS cparasitic c=40f
.ends shrike_bias_col
