* SUPPLIES
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
