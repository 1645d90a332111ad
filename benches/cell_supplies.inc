* SUPPLIES
* The dc values give the operating points. A transient from 0 V (uic) ramps both supplies
* and VREF over TRAMP, 10 us unless a bench sets it.
.param tramp=10u
Vdd VDD 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Vddd VDDD 0 dc {vddd} PWL(0 0 {tramp} {vddd})

* REFERENCE
Vref REFSRC 0 dc 1.2 PWL(0 0 {tramp} 1.2)
Rref REFSRC VREF 1k
