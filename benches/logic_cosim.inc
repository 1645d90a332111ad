.subckt shrike_logic_cosim CLK RSTN START TRIMRSTN TRIMSHIFT TRIMDATA TRIMUPDATE
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 BUSY DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* INPUTS
* Both thresholds sit at VDDD/2. A band between in_low and in_high reads as unknown,
* and a clock passing 0-X-1 gives the RTL two rising edges.
Ain [CLK RSTN START TRIMRSTN TRIMSHIFT TRIMDATA TRIMUPDATE]
+ [dclk drstn dstart dtrimrstn dshift ddata dupdate] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n

* LOGIC
* One vector each way, in = {trim_update, trim_data, trim_shift, trim_rst_n, start,
* rst_n, clk} and out = {trim, done, busy, inj}, listed from the top bit down. Icarus
* can start only once in a process, so the first analysis of a circuit holding this
* block (an op too) uses it up, and a later one finds the outputs stuck at 0.
Alogic [dupdate ddata dshift dtrimrstn dstart drstn dclk]
+ [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ddone dbusy dinj7 dinj6 dinj5 dinj4 dinj3 dinj2 dinj1 dinj0] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/shrike_logic_cosim.vvp"]

* OUTPUTS
* Logic levels from the logic supply parameter, 100 Ohm each.
Aout [dinj0 dinj1 dinj2 dinj3 dinj4 dinj5 dinj6 dinj7 dbusy ddone
+ dtrim0 dtrim1 dtrim2 dtrim3 dtrim4]
+ [oinj0 oinj1 oinj2 oinj3 oinj4 oinj5 oinj6 oinj7 obusy odone
+ otrim0 otrim1 otrim2 otrim3 otrim4] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
Rinj0 oinj0 INJ0 100
Rinj1 oinj1 INJ1 100
Rinj2 oinj2 INJ2 100
Rinj3 oinj3 INJ3 100
Rinj4 oinj4 INJ4 100
Rinj5 oinj5 INJ5 100
Rinj6 oinj6 INJ6 100
Rinj7 oinj7 INJ7 100
Rbusy obusy BUSY 100
Rdone odone DONE 100
Rtrim0 otrim0 TRIM0 100
Rtrim1 otrim1 TRIM1 100
Rtrim2 otrim2 TRIM2 100
Rtrim3 otrim3 TRIM3 100
Rtrim4 otrim4 TRIM4 100
.ends shrike_logic_cosim

* LOGIC ON ITS SUPPLY
* Each output of the logic leaves through two inverters on VDDD, so a pin stays near
* 0 V while VDDD is down, as on the chip, whatever the register holds.
.subckt shrike_logic_supplied VDDD CLK RSTN START TRIMRSTN TRIMSHIFT TRIMDATA TRIMUPDATE
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 BUSY DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Xlogic CLK RSTN START TRIMRSTN TRIMSHIFT TRIMDATA TRIMUPDATE
+ cinj0 cinj1 cinj2 cinj3 cinj4 cinj5 cinj6 cinj7 cbusy cdone ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 shrike_logic_cosim
Xdinj0 VDDD cinj0 binj0 shrike_logic_driver
Xdinj1 VDDD cinj1 binj1 shrike_logic_driver
Xdinj2 VDDD cinj2 binj2 shrike_logic_driver
Xdinj3 VDDD cinj3 binj3 shrike_logic_driver
Xdinj4 VDDD cinj4 binj4 shrike_logic_driver
Xdinj5 VDDD cinj5 binj5 shrike_logic_driver
Xdinj6 VDDD cinj6 binj6 shrike_logic_driver
Xdinj7 VDDD cinj7 binj7 shrike_logic_driver
Xdbusy VDDD cbusy bbusy shrike_logic_driver
Xddone VDDD cdone bdone shrike_logic_driver
Xdtrim0 VDDD ctrim0 btrim0 shrike_logic_driver
Xdtrim1 VDDD ctrim1 btrim1 shrike_logic_driver
Xdtrim2 VDDD ctrim2 btrim2 shrike_logic_driver
Xdtrim3 VDDD ctrim3 btrim3 shrike_logic_driver
Xdtrim4 VDDD ctrim4 btrim4 shrike_logic_driver
Rinj0 binj0 INJ0 100
Rinj1 binj1 INJ1 100
Rinj2 binj2 INJ2 100
Rinj3 binj3 INJ3 100
Rinj4 binj4 INJ4 100
Rinj5 binj5 INJ5 100
Rinj6 binj6 INJ6 100
Rinj7 binj7 INJ7 100
Rbusy bbusy BUSY 100
Rdone bdone DONE 100
Rtrim0 btrim0 TRIM0 100
Rtrim1 btrim1 TRIM1 100
Rtrim2 btrim2 TRIM2 100
Rtrim3 btrim3 TRIM3 100
Rtrim4 btrim4 TRIM4 100
.ends shrike_logic_supplied

* OUTPUT DRIVER
* Thin-oxide devices for the 1.2 V logic supply, PMOS twice as wide.
.subckt shrike_logic_driver VDDD A Y
XMN1 AB A 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMP1 AB A VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMN2 Y AB 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMP2 Y AB VDDD VDDD sg13_lv_pmos w=1u l=0.13u
.ends shrike_logic_driver
