* COLUMN CENTROID LOOP
* shrike_bias and shrike_bias_col, the column core and shrike_buffer. The B gates are
* on GATEB and the buffer's inverting input on FB; a deck joins each to VOUT, through
* its probe where it opens that loop.
.include cells/shrike_bias.spice
.include cells/shrike_bias_col.spice
.include cells/shrike_core_col.spice
.include cells/shrike_buffer.spice

* SUPPLY AND REFERENCE
Vdd VDD 0 {vdd}
Vref REFSRC 0 1.2
Rref REFSRC VREF 1k

* BIASES
* The row bias's own outputs end on VSS and its string ends are left open.
Xbias VDD 0 VREF RXT RXT RSTRHI RSTRLO
+ 0 0 0 0 0 0 0 0 0 0 BG shrike_bias
Xbiascol VDD 0 BG STRHI STRLO
+ VDD VDD VDD VDD VDD VDD VDD VDD IBBUF VDD 0 shrike_bias_col

* COLUMN CORE AND BUFFER
* TRIMk and TRIMBk at VDD levels, as the shifters give them, from CODE
.param code=16
Vtr0 TRIM0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vtr1 TRIM1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtr2 TRIM2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtr3 TRIM3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtr4 TRIM4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vtb0 TRIMB0 0 {vdd*(1 - floor(code/1) + 2*floor(code/2))}
Vtb1 TRIMB1 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
Vtb2 TRIMB2 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
Vtb3 TRIMB3 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
Vtb4 TRIMB4 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
Xcore VDD 0 VREF VC GATEB STRHI STRLO
+ TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 TAIL6 TAIL7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4
+ shrike_core_col
Xbuf VDD 0 VC FB VOUT IBBUF shrike_buffer
Cload VOUT 0 10p

* TAILS
* Five times the column currents, as shrike_input_col sinks them: a 1 nA spot at the
* voltage of POS, split between its two neighbours, over 200 pA a line, all scaled by
* LIGHT. BRIGHT = 1 puts 2.4 nA on every input in its place.
.param pos=3.5 light=1 bright=0
Vpos POS 0 {pos}
Bt0 TAIL0 0 I = 5*(bright*2.4n + (1-bright)*light*(200p + 1n*max(0, 1-abs(v(POS)-0))))
Bt1 TAIL1 0 I = 5*(bright*2.4n + (1-bright)*light*(200p + 1n*max(0, 1-abs(v(POS)-1))))
Bt2 TAIL2 0 I = 5*(bright*2.4n + (1-bright)*light*(200p + 1n*max(0, 1-abs(v(POS)-2))))
Bt3 TAIL3 0 I = 5*(bright*2.4n + (1-bright)*light*(200p + 1n*max(0, 1-abs(v(POS)-3))))
Bt4 TAIL4 0 I = 5*(bright*2.4n + (1-bright)*light*(200p + 1n*max(0, 1-abs(v(POS)-4))))
Bt5 TAIL5 0 I = 5*(bright*2.4n + (1-bright)*light*(200p + 1n*max(0, 1-abs(v(POS)-5))))
Bt6 TAIL6 0 I = 5*(bright*2.4n + (1-bright)*light*(200p + 1n*max(0, 1-abs(v(POS)-6))))
Bt7 TAIL7 0 I = 5*(bright*2.4n + (1-bright)*light*(200p + 1n*max(0, 1-abs(v(POS)-7))))

* WIRE LOADS BETWEEN BLOCKS
XwGATEB GATEB 0 cparasitic c=150f
XwSTRHI STRHI 0 cparasitic c=40f
XwSTRLO STRLO 0 cparasitic c=40f


* STARTING POINT
.nodeset v(VOUT)=1.2 v(GATEB)=1.2 v(FB)=1.2 v(VC)=1.2 v(RXT)=1.2
.nodeset v(STRHI)=1.245 v(STRLO)=1.155 v(BG)={vdd-0.86} v(IBBUF)=0.65
.nodeset v(xcore.ia)={vdd-0.45} v(xbuf.x1)={vdd-0.63} v(xbuf.load)={vdd-0.63} v(xbuf.tail)=0.54
.nodeset v(xbuf.z1)={vdd-0.63} v(xbuf.z2)={vdd-0.63} v(xbuf.z3)={vdd-0.63}
.nodeset v(xbuf.z4)={vdd-0.63} v(xbuf.z5)={vdd-0.63} v(xbuf.z6)={vdd-0.63}
.nodeset v(TAIL0)=0.6 v(TAIL1)=0.6 v(TAIL2)=0.6 v(TAIL3)=0.6
.nodeset v(TAIL4)=0.6 v(TAIL5)=0.6 v(TAIL6)=0.6 v(TAIL7)=0.6
