* SUPPLIES
* The dc values give the operating points. A transient from 0 V (uic) ramps both supplies
* over 10 us, because the cell stalled on its first steps with every supply up at once.
Vdd VDD 0 dc {vdd} PWL(0 0 10u {vdd})
Vddd VDDD 0 dc {vddd} PWL(0 0 10u {vddd})

* REFERENCE
Vref REFSRC 0 dc 1.2 PWL(0 0 10u 1.2)
Rref REFSRC VREF 1k
