.subckt shrike_ctrl_cosim RSTN START INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 BUSY DONE

* TESTER CLOCK
* 100 kHz from a digital oscillator, rising at 2 us and every 10 us after, where the
* tester's analog clock crossed VDDD/2. The clock reaches no analog block, and an
* analog source put two breakpoints into the transient at each edge.
Vcntl CNTL 0 1
Aclk CNTL dclk tester_clock
.model tester_clock d_osc cntl_array=[0 1] freq_array=[100k 100k] duty_cycle=0.5 init_phase=108

* INPUTS
* Both thresholds sit at VDDD/2. A band between in_low and in_high reads as unknown.
Ain [RSTN START] [drstn dstart] ctrl_in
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
* Logic levels from the logic supply parameter, 100 Ohm each, with 5 ns edges. With
* 1 ns edges the transient stopped with a time step too small at INJ0's first rise.
Aout [dinj0 dinj1 dinj2 dinj3 dinj4 dinj5 dinj6 dinj7 dbusy ddone]
+ [oinj0 oinj1 oinj2 oinj3 oinj4 oinj5 oinj6 oinj7 obusy odone] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=5n t_fall=5n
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
