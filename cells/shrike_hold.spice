.subckt shrike_hold VDD VSS VREF IB
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 VCX VCY

* RELEASE TIMER
* IB flows only once the shared bias has started. It charges the timer cap through two
* PMOS, one a diode and one with its gate on VREF, so charging waits until IB, which
* follows VDD, stands VREF plus two PMOS thresholds high.
* Without that gate a 1 ms ramp released the lines at VDD = 1.5 V, where the loops did
* not run, and the rows settled 100 mV high. 10 nA into 0.5 pF then crosses the inverter
* near VDD/2 about 80 us later. A 1 pF timer held the lines 70 us longer, and start-up
* at 100 pA a line after a 10 us ramp then took 1050 us.
XMV1 LEVEL LEVEL IB VDD sg13_hv_pmos w=0.5u l=10u
XMV2 TIMER VREF LEVEL VDD sg13_hv_pmos w=0.5u l=10u
XCT TIMER VSS cap_cmim w=18u l=18u  ; 0.5 pF
* Long devices keep the crowbar current under 0.2 uA while TIMER passes the threshold
* at 20 mV/us. HOLD then falls over some tens of microseconds, and the loops take the
* lines over gradually as the switches open.
XMPH HOLD TIMER VDD VDD sg13_hv_pmos w=0.5u l=10u
XMNH HOLD TIMER VSS VSS sg13_hv_nmos w=0.5u l=10u

* LINE SWITCHES
* Small and 2 um long, as the test sources' switches, for fA off leakage at ff_hot.
* Off, each sees only the line's few mV against VREF.
XSR0 ROW0 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSR1 ROW1 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSR2 ROW2 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSR3 ROW3 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSR4 ROW4 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSR5 ROW5 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSR6 ROW6 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSR7 ROW7 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSC0 COL0 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSC1 COL1 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSC2 COL2 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSC3 COL3 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSC4 COL4 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSC5 COL5 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSC6 COL6 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSC7 COL7 HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u

* ERROR NODE SWITCHES
* Both error nodes sit at VREF until the release as well. Left alone, each falls to
* VSS while the tails are still off, and at 100 pA a line its tails then slew it back
* at about 2 mV/us, which took the row output 1.3 ms to settle.
XSX VCX HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u
XSY VCY HOLD VREF VSS sg13_hv_nmos w=0.5u l=2u

* WIRE LOADS
XwHOLD HOLD VSS cparasitic c=120f
XwTIMER TIMER VSS cparasitic c=20f
.ends shrike_hold
