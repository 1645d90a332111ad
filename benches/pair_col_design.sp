shrike-spot column pair tanh width, body on VSS against body on the tail

* One pair of shrike_core_col's size on a 1 nA line's 5 nA tail, twice: with the
* bodies on VSS as drawn, and with the bodies on the tail as an isolated p-well
* would give. The A gate sits at VREF and the B gate is swept.
Vdd VDD 0 {vdd}
Vref VREF 0 1.2
Vb VB 0 1.2
Vda DA 0 {vdd-0.5}
Vdb DB 0 1.2
Vdc DC 0 {vdd-0.5}
Vdd2 DD 0 1.2
XMA DA VREF TAILS 0 sg13_hv_nmos w=20u l=10u
XMB DB VB TAILS 0 sg13_hv_nmos w=20u l=10u
It TAILS 0 5n
XMC DC VREF TAILW TAILW sg13_hv_nmos w=20u l=10u
XMD DD VB TAILW TAILW sg13_hv_nmos w=20u l=10u
Iw TAILW 0 5n

.control
set num_threads=1
save i(vdb) i(vdd2) v(TAILS) v(TAILW)
dc vb 1.11 1.29 0.5m

* B share against the gate difference, as the pair's tanh
let share_vss = -i(vdb)/5e-9
let share_well = -i(vdd2)/5e-9

* width 2nU_T from the slope at balance, and from the share at the end taps
let slope_vss = deriv(share_vss)
let slope_well = deriv(share_well)
meas dc slope0_vss find slope_vss at=1.2
meas dc slope0_well find slope_well at=1.2
meas dc end_vss find share_vss at=1.245
meas dc end_well find share_well at=1.245
let width_vss_mv = 1e3/(2*slope0_vss)
let width_well_mv = 1e3/(2*slope0_well)
let x_vss = 2*end_vss - 1
let x_well = 2*end_well - 1
let end_width_vss_mv = 45/(0.5*ln((1 + x_vss)/(1 - x_vss)))
let end_width_well_mv = 45/(0.5*ln((1 + x_well)/(1 - x_well)))
let narrowing = 1 - width_vss_mv/width_well_mv
print width_vss_mv width_well_mv end_width_vss_mv end_width_well_mv narrowing
.endc
.end
