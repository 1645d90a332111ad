.subckt shrike_ctrl_cosim CLK RSTN START INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 BUSY DONE

* INPUTS
* Both thresholds sit at VDDD/2. A band between in_low and in_high reads as unknown,
* and a clock passing 0-X-1 gives the RTL two rising edges.
Ain [CLK RSTN START] [dclk drstn dstart] ctrl_in
.model ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n

* CONTROLLER
* One vector each way, in = {start, rst_n, clk} and out = {done, busy, inj}, listed
* from the top bit down. Icarus can start only once in a process, so the first
* analysis of a circuit holding this block (an op too) uses it up, and a later one
* finds the outputs stuck at 0.
Actrl [dstart drstn dclk] [ddone dbusy dinj7 dinj6 dinj5 dinj4 dinj3 dinj2 dinj1 dinj0] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/shrike_ctrl_cosim.vvp"]

* OUTPUTS
* Logic levels from the logic supply parameter, 100 Ohm each.
Aout [dinj0 dinj1 dinj2 dinj3 dinj4 dinj5 dinj6 dinj7 dbusy ddone]
+ [oinj0 oinj1 oinj2 oinj3 oinj4 oinj5 oinj6 oinj7 obusy odone] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n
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
.ends shrike_ctrl_cosim
