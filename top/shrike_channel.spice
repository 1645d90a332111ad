* shrike_channel top level

* CHANNEL
* The loop-break nets (SENSE, FB, GATEB, RXS) are joined here. The loop benches
* instantiate shrike_channel_open and put their probe across one of them.
.subckt shrike_channel VDD VSS VDDD VREF VOUT
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Xopen VDD VSS VDDD VREF VOUT
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ VOUT VOUT RXT RXT
+ shrike_channel_open
.ends shrike_channel

* CHANNEL WITH OPEN LOOPS
.subckt shrike_channel_open VDD VSS VDDD VREF VOUT
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ SENSE0 SENSE1 SENSE2 SENSE3 SENSE4 SENSE5 SENSE6 SENSE7
+ FB GATEB RXT RXS

* bias and string current
Xbias VDD VSS VREF RXT RXS STRHI STRLO
+ IBIN0 IBIN1 IBIN2 IBIN3 IBIN4 IBIN5 IBIN6 IBIN7 IBBUF IBINJ BG
+ shrike_bias

* input stages
Xin0 VDD VSS VREF ROW0 SENSE0 TAIL0 IBIN0 shrike_input
Xin1 VDD VSS VREF ROW1 SENSE1 TAIL1 IBIN1 shrike_input
Xin2 VDD VSS VREF ROW2 SENSE2 TAIL2 IBIN2 shrike_input
Xin3 VDD VSS VREF ROW3 SENSE3 TAIL3 IBIN3 shrike_input
Xin4 VDD VSS VREF ROW4 SENSE4 TAIL4 IBIN4 shrike_input
Xin5 VDD VSS VREF ROW5 SENSE5 TAIL5 IBIN5 shrike_input
Xin6 VDD VSS VREF ROW6 SENSE6 TAIL6 IBIN6 shrike_input
Xin7 VDD VSS VREF ROW7 SENSE7 TAIL7 IBIN7 shrike_input

* aggregation core
Xcore VDD VSS VREF VC GATEB STRHI STRLO
+ TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 TAIL6 TAIL7
+ TRIMH0 TRIMH1 TRIMH2 TRIMH3 TRIMH4 TRIMHB0 TRIMHB1 TRIMHB2 TRIMHB3 TRIMHB4
+ shrike_core

* output buffer
Xbuf VDD VSS VC FB VOUT IBBUF shrike_buffer

* injection source
Xinj VDD VSS IBINJ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 shrike_inject

* level shifters
Xls0 VDD VSS VDDD INJ0 SEL0 SELB0 shrike_shifter
Xls1 VDD VSS VDDD INJ1 SEL1 SELB1 shrike_shifter
Xls2 VDD VSS VDDD INJ2 SEL2 SELB2 shrike_shifter
Xls3 VDD VSS VDDD INJ3 SEL3 SELB3 shrike_shifter
Xls4 VDD VSS VDDD INJ4 SEL4 SELB4 shrike_shifter
Xls5 VDD VSS VDDD INJ5 SEL5 SELB5 shrike_shifter
Xls6 VDD VSS VDDD INJ6 SEL6 SELB6 shrike_shifter
Xls7 VDD VSS VDDD INJ7 SEL7 SELB7 shrike_shifter
Xlt0 VDD VSS VDDD TRIM0 TRIMH0 TRIMHB0 shrike_shifter
Xlt1 VDD VSS VDDD TRIM1 TRIMH1 TRIMHB1 shrike_shifter
Xlt2 VDD VSS VDDD TRIM2 TRIMH2 TRIMHB2 shrike_shifter
Xlt3 VDD VSS VDDD TRIM3 TRIMH3 TRIMHB3 shrike_shifter
Xlt4 VDD VSS VDDD TRIM4 TRIMH4 TRIMHB4 shrike_shifter

* wire loads between blocks
XwVOUT GATEB VSS cparasitic c=150f
XwVC VC VSS cparasitic c=30f
XwSTRHI STRHI VSS cparasitic c=40f
XwSTRLO STRLO VSS cparasitic c=40f
.ends shrike_channel_open
