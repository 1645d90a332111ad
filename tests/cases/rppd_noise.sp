rppd unit against an ideal resistor of its typical value, output noise

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 27

Vin1 IN1 0 dc 0 ac 1
XR1 IN1 OUT1 0 rppd w=0.5u l=63.02u
C1 OUT1 0 1p

Vin2 IN2 0 dc 0 ac 1
R2 IN2 OUT2 32.14k
C2 OUT2 0 1p

.control
noise v(OUT1) Vin1 dec 10 1 1k
setplot noise2
let rppd_nv = onoise_total*1e9
echo rppd_nv = $&rppd_nv
noise v(OUT2) Vin2 dec 10 1 1k
setplot noise4
let ideal_nv = onoise_total*1e9
echo ideal_nv = $&ideal_nv
.endc
.end
