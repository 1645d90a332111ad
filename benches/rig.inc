* TRIM CODE
* Each bit at VDDD levels through 100 Ohm, as the tester drives it, set by the
* voltage of CODE so that a dc sweep can step the code.
.param code=16
Vcode CODE 0 {code}
Bt0 T0 0 V = {vddd}*(floor(v(CODE)/1 + 1e-3) - 2*floor(v(CODE)/2 + 1e-3))
Bt1 T1 0 V = {vddd}*(floor(v(CODE)/2 + 1e-3) - 2*floor(v(CODE)/4 + 1e-3))
Bt2 T2 0 V = {vddd}*(floor(v(CODE)/4 + 1e-3) - 2*floor(v(CODE)/8 + 1e-3))
Bt3 T3 0 V = {vddd}*(floor(v(CODE)/8 + 1e-3) - 2*floor(v(CODE)/16 + 1e-3))
Bt4 T4 0 V = {vddd}*(floor(v(CODE)/16 + 1e-3) - 2*floor(v(CODE)/32 + 1e-3))
Rt0 T0 TRIM0 100
Rt1 T1 TRIM1 100
Rt2 T2 TRIM2 100
Rt3 T3 TRIM3 100
Rt4 T4 TRIM4 100

* PHOTODIODE CAPACITANCE
Cr0 ROW0 0 2p
Cr1 ROW1 0 2p
Cr2 ROW2 0 2p
Cr3 ROW3 0 2p
Cr4 ROW4 0 2p
Cr5 ROW5 0 2p
Cr6 ROW6 0 2p
Cr7 ROW7 0 2p

* OUTPUT LOAD
Cload VOUT 0 10p
