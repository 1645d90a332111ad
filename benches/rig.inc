* TRIM CODE
* Each bit at VDDD levels through 100 Ohm, as the tester drives it, set by the
* voltage of CODE so that a dc sweep can step the code. The bits follow the VDDD net
* rather than the parameter, so they come up with VDDD in a power-up.
* Each edge of a bit is a ramp from 0.1 to 0.01 of a code below the code where it
* switches. A plain floor jumps, and a transient that steps the code stops on the jump.
* Within 0.01 of every integer code the bits are exact.
.param code=16
.func stair(c, n) {floor(c/n) + min(1, max(0, (c - n*floor(c/n) - n + 0.1)/0.09))}
Vcode CODE 0 {code}
Bt0 T0 0 V = v(VDDD)*(stair(v(CODE), 1) - 2*stair(v(CODE), 2))
Bt1 T1 0 V = v(VDDD)*(stair(v(CODE), 2) - 2*stair(v(CODE), 4))
Bt2 T2 0 V = v(VDDD)*(stair(v(CODE), 4) - 2*stair(v(CODE), 8))
Bt3 T3 0 V = v(VDDD)*(stair(v(CODE), 8) - 2*stair(v(CODE), 16))
Bt4 T4 0 V = v(VDDD)*(stair(v(CODE), 16) - 2*stair(v(CODE), 32))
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
