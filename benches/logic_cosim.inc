.subckt shrike_logic_cosim CLK RSTN START TRIMRSTN TRIMSHIFT TRIMDATA TRIMUPDATE
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 BUSY DONE
+ TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4 TRIMY0 TRIMY1 TRIMY2 TRIMY3 TRIMY4 TRIMOUT

* INPUTS
* Both thresholds sit at VDDD/2. A band between in_low and in_high reads as unknown,
* and a clock passing 0-X-1 gives the RTL two rising edges.
Ain [CLK RSTN START TRIMRSTN TRIMSHIFT TRIMDATA TRIMUPDATE]
+ [dclk drstn dstart dtrimrstn dshift ddata dupdate] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n

* LOGIC
* One vector each way, in = {trim_update, trim_data, trim_shift, trim_rst_n, start,
* rst_n, clk} and out = {trim_out, trim_y, trim_x, done, busy, inj}, listed from the
* top bit down. Icarus can start only once in a process, so the first analysis of a
* circuit holding this block (an op too) uses it up, and a later one finds the outputs
* stuck at 0.
Alogic [dupdate ddata dshift dtrimrstn dstart drstn dclk]
+ [dtrimout dtrimy4 dtrimy3 dtrimy2 dtrimy1 dtrimy0 dtrimx4 dtrimx3 dtrimx2 dtrimx1 dtrimx0
+ ddone dbusy dinj7 dinj6 dinj5 dinj4 dinj3 dinj2 dinj1 dinj0] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/shrike_logic_cosim.vvp"]

* OUTPUTS
* Logic levels from the logic supply parameter, 100 Ohm each.
Aout [dinj0 dinj1 dinj2 dinj3 dinj4 dinj5 dinj6 dinj7 dbusy ddone
+ dtrimx0 dtrimx1 dtrimx2 dtrimx3 dtrimx4 dtrimy0 dtrimy1 dtrimy2 dtrimy3 dtrimy4 dtrimout]
+ [oinj0 oinj1 oinj2 oinj3 oinj4 oinj5 oinj6 oinj7 obusy odone
+ otrimx0 otrimx1 otrimx2 otrimx3 otrimx4 otrimy0 otrimy1 otrimy2 otrimy3 otrimy4 otrimout] logic_out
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
Rtrimx0 otrimx0 TRIMX0 100
Rtrimx1 otrimx1 TRIMX1 100
Rtrimx2 otrimx2 TRIMX2 100
Rtrimx3 otrimx3 TRIMX3 100
Rtrimx4 otrimx4 TRIMX4 100
Rtrimy0 otrimy0 TRIMY0 100
Rtrimy1 otrimy1 TRIMY1 100
Rtrimy2 otrimy2 TRIMY2 100
Rtrimy3 otrimy3 TRIMY3 100
Rtrimy4 otrimy4 TRIMY4 100
Rtrimout otrimout TRIMOUT 100
.ends shrike_logic_cosim

* LOGIC ON ITS SUPPLY
* Each output of the logic leaves through two inverters on VDDD, so a pin stays near
* 0 V while VDDD is down, as on the chip, whatever the register holds. The logic is
* shrike_logic_cosim with the tester clock from a digital oscillator inside, rising
* every 10 us from 10 us on. The clock reaches no analog block, and an analog source
* put two breakpoints into the transient at each edge. Both resets are asynchronous, so
* edges before their release change nothing. The outputs have 5 ns edges, because with
* 1 ns edges and no clock edge nearby the transient stopped with a time step too small.
.subckt shrike_logic_supplied VDDD RSTN START TRIMRSTN TRIMSHIFT TRIMDATA TRIMUPDATE
+ INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 BUSY DONE
+ TRIMX0 TRIMX1 TRIMX2 TRIMX3 TRIMX4 TRIMY0 TRIMY1 TRIMY2 TRIMY3 TRIMY4 TRIMOUT
Vcntl CNTL 0 1
Aclk CNTL dclk tester_clock
.model tester_clock d_osc cntl_array=[0 1] freq_array=[100k 100k] duty_cycle=0.5 init_phase=180
Ain [RSTN START TRIMRSTN TRIMSHIFT TRIMDATA TRIMUPDATE] [drstn dstart dtrimrstn dshift ddata dupdate] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
Alogic [dupdate ddata dshift dtrimrstn dstart drstn dclk]
+ [dtrimout dtrimy4 dtrimy3 dtrimy2 dtrimy1 dtrimy0 dtrimx4 dtrimx3 dtrimx2 dtrimx1 dtrimx0
+ ddone dbusy dinj7 dinj6 dinj5 dinj4 dinj3 dinj2 dinj1 dinj0] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/shrike_logic_cosim.vvp"]
Aout [dinj0 dinj1 dinj2 dinj3 dinj4 dinj5 dinj6 dinj7 dbusy ddone
+ dtrimx0 dtrimx1 dtrimx2 dtrimx3 dtrimx4 dtrimy0 dtrimy1 dtrimy2 dtrimy3 dtrimy4 dtrimout]
+ [oinj0 oinj1 oinj2 oinj3 oinj4 oinj5 oinj6 oinj7 obusy odone
+ otrimx0 otrimx1 otrimx2 otrimx3 otrimx4 otrimy0 otrimy1 otrimy2 otrimy3 otrimy4 otrimout] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=5n t_fall=5n
Rlinj0 oinj0 cinj0 100
Rlinj1 oinj1 cinj1 100
Rlinj2 oinj2 cinj2 100
Rlinj3 oinj3 cinj3 100
Rlinj4 oinj4 cinj4 100
Rlinj5 oinj5 cinj5 100
Rlinj6 oinj6 cinj6 100
Rlinj7 oinj7 cinj7 100
Rlbusy obusy cbusy 100
Rldone odone cdone 100
Rltrimx0 otrimx0 ctrimx0 100
Rltrimx1 otrimx1 ctrimx1 100
Rltrimx2 otrimx2 ctrimx2 100
Rltrimx3 otrimx3 ctrimx3 100
Rltrimx4 otrimx4 ctrimx4 100
Rltrimy0 otrimy0 ctrimy0 100
Rltrimy1 otrimy1 ctrimy1 100
Rltrimy2 otrimy2 ctrimy2 100
Rltrimy3 otrimy3 ctrimy3 100
Rltrimy4 otrimy4 ctrimy4 100
Rltrimout otrimout ctrimout 100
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
Xdtrimx0 VDDD ctrimx0 btrimx0 shrike_logic_driver
Xdtrimx1 VDDD ctrimx1 btrimx1 shrike_logic_driver
Xdtrimx2 VDDD ctrimx2 btrimx2 shrike_logic_driver
Xdtrimx3 VDDD ctrimx3 btrimx3 shrike_logic_driver
Xdtrimx4 VDDD ctrimx4 btrimx4 shrike_logic_driver
Xdtrimy0 VDDD ctrimy0 btrimy0 shrike_logic_driver
Xdtrimy1 VDDD ctrimy1 btrimy1 shrike_logic_driver
Xdtrimy2 VDDD ctrimy2 btrimy2 shrike_logic_driver
Xdtrimy3 VDDD ctrimy3 btrimy3 shrike_logic_driver
Xdtrimy4 VDDD ctrimy4 btrimy4 shrike_logic_driver
Xdtrimout VDDD ctrimout btrimout shrike_logic_driver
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
Rtrimx0 btrimx0 TRIMX0 100
Rtrimx1 btrimx1 TRIMX1 100
Rtrimx2 btrimx2 TRIMX2 100
Rtrimx3 btrimx3 TRIMX3 100
Rtrimx4 btrimx4 TRIMX4 100
Rtrimy0 btrimy0 TRIMY0 100
Rtrimy1 btrimy1 TRIMY1 100
Rtrimy2 btrimy2 TRIMY2 100
Rtrimy3 btrimy3 TRIMY3 100
Rtrimy4 btrimy4 TRIMY4 100
Rtrimout btrimout TRIMOUT 100
.ends shrike_logic_supplied

* OUTPUT DRIVER
* Thin-oxide devices for the 1.2 V logic supply, PMOS twice as wide.
.subckt shrike_logic_driver VDDD A Y
XMN1 AB A 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMP1 AB A VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMN2 Y AB 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMP2 Y AB VDDD VDDD sg13_lv_pmos w=1u l=0.13u
.ends shrike_logic_driver
