# Design failures

Each failure met while designing the first whole channel, with its cause and fix. All
figures are from schematic simulations in ngspice. Those marked (block run) come from short
runs of one block with its neighbours, made outside CI and not kept; the others name the
bench of `signoff run signoff/shrike.toml` that shows them.

## Dark-row pull-down as a comparator

- Failure: a sense node driving a switch from ROW to VSS, as first planned, made a slow limit
  cycle with the 2 pF row in the dark (about 1.5 ms period, the mirror swinging from 0 to
  0.4 pA, block run).
- Cause: the switch turned fully on and off around the threshold, with the row capacitance as
  the only memory.
- Fix: the shortfall of a 90x copy of the mirror current against a 116 pA sink runs through a
  diode from VREF and is mirrored 1:15 from the row, so the pull-down grows smoothly as the
  mirror current falls. A dark row now settles within about 20 mV of VREF (bench `dark`).

## Input amplifier gain at low light

- Failure: a diode at the mirror gate carrying a fixed multiple of the mirror current gives an
  amplifier conductance that falls with light, which put the gate pole under the row crossover
  at 0.1 nA (block run).
- Cause: both the conductance and the row crossover scale with current, but the gate pole must
  stay above a crossover set by the amplifier's transconductance.
- Fix: a translinear partner device draws about 0.8 nA^2 over the mirror current and holds the
  conductance up at low light; the worst input-loop margin is now at 1 nA (bench `loop_input`).
  A long triode resistor was weighed and not taken, because 16 MOhm costs about 1000 squares
  and 0.5 pF on the gate.

## String-current start-up overshoot

- Failure: without extra gate capacitance the string current overshot by 80% at ff_hot on a
  10 us supply ramp (block run).
- Cause: the start-up device pulls the output gate down hard while the amplifier's own tail
  is still starting.
- Fix: 1.9 pF from the output gate to VDD beside the 1 pF Miller capacitor. The overshoot is
  under 1.5% at every corner (block run).

## Level shifter outputs overlapping

- Failure: with one output inverter two SEL lines overlapped for about 10 ns at each step of
  the controller, so two rows were injected at once (block run).
- Cause: the output rose as fast as it fell.
- Fix: two inverters per output, fed so that each output falls fast and rises slowly. The
  static current rose from 8.6 pA to 12 pA at ff_hot (block run).

## Level shifter state at power-up

- Failure: with VDDD absent, Y and YB both came up high, so every trim leg and every row
  switch could be on during a supply ramp (block run).
- Cause: the cross-coupled pair has no preferred state without its inputs.
- Fix: 37 fF cap_cmim from one latch node to VDD and from the other to VSS, so Y comes up low.

## Operating points with dark rows

- Failure: an operating point with most rows dark does not converge at tt and ss_cold.
  ngspice falls back to a transient operating point that leaves the rows near 0 V and VOUT
  near VDD (run of the whole channel by hand).
- Cause: a dark row is held only by the slow pull-down loop, so gmin and source stepping find
  no path to it.
- Fix: every bench with dark rows (dark, error, inject) starts from a power-up in transient
  from 0 V node voltages and waits for the rows to settle. The session module counts a
  transient operating point as a failure.

## One co-simulation per process

- Failure: the controller in d_cosim gave all-zero outputs in a second analysis, and ngspice
  only warned.
- Cause: the Icarus simulation behind d_cosim runs once per process.
- Fix: the inject bench runs its trim search on a load of the channel with the tester's own
  select sources, and the controller's one transient on a second load. The header's seed
  draws the same mismatch sample at each load, and the bench compares threshold draws of four
  core devices to make sure.

## Operating point of a lit die at ss_cold

- Failure: in `error` at ss_cold, mismatch sample 9, the dc sweep of the 29 spot positions
  found no operating point after the trim search, and ngspice fell back to a transient one.
- Cause: as with dark rows, the slow regulation loops leave gmin and source stepping without
  a path on some dies.
- Fix: `error` takes the 29 positions from a staircase in transient, a quarter step every
  300 us after a 1 ms power-up. The same sample then gives 1.45 mV.

## Time step too small in a long transient

- Failure: in `error` at ff_hot, mismatch sample 4, ngspice stopped with a time step too small
  5 ms into the injection sequence at 27 C.
- Cause: not found; the step was at no edge of a source.
- Fix: a transient that stops this way is repeated once with a quarter of the largest time
  step, and the bench prints that it did. The same sample then gives 2.02 mV.
