* SUPPLIES
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}

* REFERENCE
Vref REFSRC 0 1.2
Rref REFSRC VREF 1k
