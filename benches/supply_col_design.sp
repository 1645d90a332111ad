shrike-spot column channel supply by block, 1 nA spot centred over 200 pA, code 16

.include cells/shrike_bias.spice
.include cells/shrike_bias_col.spice
.include cells/shrike_core_col.spice
.include cells/shrike_buffer.spice
.include cells/shrike_inject_col.spice

* SUPPLIES
* One source a block, each at vdd. The column bias's sink outputs draw from VDDS
* in place of the input stages and the test source that they bias.
Vdd VDD 0 {vdd}
Vbias VDD VB 0
Vbiascol VDD VBC 0
Vsinks VDD VDDS 0
Vcore VDD VCO 0
Vbuf VDD VBU 0
Vinj VDD VIN 0
Vref REFSRC 0 1.2
Rref REFSRC VREF 1k

* BLOCKS
Xbias VB 0 VREF RXT RXT RSTRHI RSTRLO
+ 0 0 0 0 0 0 0 0 0 0 BG shrike_bias
Xbiascol VBC 0 BG STRHI STRLO
+ VDDS VDDS VDDS VDDS VDDS VDDS VDDS VDDS IBBUF IBINJ 0 shrike_bias_col
Vt0 TRIM0 0 0
Vt1 TRIM1 0 0
Vt2 TRIM2 0 0
Vt3 TRIM3 0 0
Vt4 TRIM4 0 {vdd}
Vb0 TRIMB0 0 {vdd}
Vb1 TRIMB1 0 {vdd}
Vb2 TRIMB2 0 {vdd}
Vb3 TRIMB3 0 {vdd}
Vb4 TRIMB4 0 0
Xcore VCO 0 VREF VC VOUT STRHI STRLO
+ TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 TAIL6 TAIL7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4
+ shrike_core_col
Xbuf VBU 0 VC VOUT VOUT IBBUF shrike_buffer
Cload VOUT 0 10p
Xinj VIN 0 IBINJ COLS COLS COLS COLS COLS COLS COLS COLS
+ 0 0 0 0 0 0 0 0 shrike_inject_col
Vcols COLS 0 1.2

* TAILS
* Five times the column currents: 500 pA on columns 3 and 4 over 200 pA
It0 TAIL0 0 1n
It1 TAIL1 0 1n
It2 TAIL2 0 1n
It3 TAIL3 0 3.5n
It4 TAIL4 0 3.5n
It5 TAIL5 0 1n
It6 TAIL6 0 1n
It7 TAIL7 0 1n

.nodeset v(VOUT)=1.2 v(VC)=1.2 v(RXT)=1.2 v(STRHI)=1.245 v(STRLO)=1.155
.nodeset v(BG)={vdd-0.86} v(IBBUF)=0.65 v(xcore.ia)={vdd-0.45}
.nodeset v(xbuf.x1)={vdd-0.63} v(xbuf.load)={vdd-0.63} v(xbuf.tail)=0.54

.control
set num_threads=1
op
let bias_row_ua = i(vbias)*1e6
let bias_col_ua = i(vbiascol)*1e6
let bias_sinks_ua = i(vsinks)*1e6
let core_ua = i(vcore)*1e6
let buffer_ua = i(vbuf)*1e6
let inject_ua = i(vinj)*1e6
let column_ua = bias_col_ua + bias_sinks_ua + core_ua + buffer_ua + inject_ua
let vout_v = v(VOUT)
print bias_row_ua bias_col_ua bias_sinks_ua core_ua buffer_ua inject_ua column_ua vout_v
.endc
.end
