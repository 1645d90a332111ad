.subckt shrike_logic_cosim VDDD CLK RSTN START TRIMRSTN TRIMSHIFT TRIMDATA TRIMUPDATE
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
* Each output leaves through two inverters on VDDD, so a pin stays near 0 V while VDDD
* is down, as on the chip, whatever the register holds. 100 Ohm each to the pin.
Aout [dinj0 dinj1 dinj2 dinj3 dinj4 dinj5 dinj6 dinj7 dbusy ddone
+ dtrim0 dtrim1 dtrim2 dtrim3 dtrim4]
+ [binj0 binj1 binj2 binj3 binj4 binj5 binj6 binj7 bbusy bdone
+ btrim0 btrim1 btrim2 btrim3 btrim4] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
Xdinj0 VDDD binj0 oinj0 shrike_logic_driver
Xdinj1 VDDD binj1 oinj1 shrike_logic_driver
Xdinj2 VDDD binj2 oinj2 shrike_logic_driver
Xdinj3 VDDD binj3 oinj3 shrike_logic_driver
Xdinj4 VDDD binj4 oinj4 shrike_logic_driver
Xdinj5 VDDD binj5 oinj5 shrike_logic_driver
Xdinj6 VDDD binj6 oinj6 shrike_logic_driver
Xdinj7 VDDD binj7 oinj7 shrike_logic_driver
Xdbusy VDDD bbusy obusy shrike_logic_driver
Xddone VDDD bdone odone shrike_logic_driver
Xdtrim0 VDDD btrim0 otrim0 shrike_logic_driver
Xdtrim1 VDDD btrim1 otrim1 shrike_logic_driver
Xdtrim2 VDDD btrim2 otrim2 shrike_logic_driver
Xdtrim3 VDDD btrim3 otrim3 shrike_logic_driver
Xdtrim4 VDDD btrim4 otrim4 shrike_logic_driver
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

* OUTPUT DRIVER
* Thin-oxide devices for the 1.2 V logic supply, PMOS twice as wide.
.subckt shrike_logic_driver VDDD A Y
XMN1 AB A 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMP1 AB A VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMN2 Y AB 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMP2 Y AB VDDD VDDD sg13_lv_pmos w=1u l=0.13u
.ends shrike_logic_driver
