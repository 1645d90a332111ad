.subckt shrike_hold VDD VSS VREF IB
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 VCX VCY
+ TAILY0 TAILY1 TAILY2 TAILY3 TAILY4 TAILY5 TAILY6 TAILY7
+ TAILX0 TAILX1 TAILX2 TAILX3 TAILX4 TAILX5 TAILX6 TAILX7 IBK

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

* TAIL KEEPERS
* With the lines at VREF the input mirrors are off, and the core tails fall by 0.8 V.
* At 100 pA a line the mirrors then take about 400 us to charge them again, and the
* subtracting mirror another 300 us, which kept start-up over 1 ms. Each tail therefore
* gets a follower during the hold, set by a replica to about the tail voltage of 100 pA
* a line. A follower only supplies current in one direction, so a brighter line's
* mirror simply lifts its tail off the keeper.
XMHB HOLDB HOLD VDD VDD sg13_hv_pmos w=0.5u l=10u
XMNB HOLDB HOLD VSS VSS sg13_hv_nmos w=0.5u l=10u

* keeper currents, 10 nA each, so KY and KX settle within 20 us of the bias
XMKD IBK IBK VSS VSS sg13_hv_nmos w=5u l=4u
XMKX KX IBK VSS VSS sg13_hv_nmos w=5u l=4u
XMKS KSRC IBK VSS VSS sg13_hv_nmos w=5u l=4u
XMKP KSRC KSRC VDD VDD sg13_hv_pmos w=2u l=4u
XMKY KY KSRC VDD VDD sg13_hv_pmos w=2u l=4u

* row replica: four row-core pair devices at 2.5 nA each. A keeper has 1/20 of the
* replica diode's W/L, so its tail sits about 50 mV lower, near 1 nA.
XRY KY KY RY VSS sg13_hv_nmos w=2u l=2u
XPY0 VSS VREF RY RY sg13_hv_pmos w=10u l=8.5u
XPY1 VSS VREF RY RY sg13_hv_pmos w=10u l=8.5u
XPY2 VSS VREF RY RY sg13_hv_pmos w=10u l=8.5u
XPY3 VSS VREF RY RY sg13_hv_pmos w=10u l=8.5u

* column replica, the same on four column-core pair devices
XPX0 VDD VREF RX VSS sg13_hv_nmos w=20u l=10u
XPX1 VDD VREF RX VSS sg13_hv_nmos w=20u l=10u
XPX2 VDD VREF RX VSS sg13_hv_nmos w=20u l=10u
XPX3 VDD VREF RX VSS sg13_hv_nmos w=20u l=10u
XRX KX KX RX RX sg13_hv_pmos w=2u l=2u  ; own well, as each column keeper, or KX would need to go below VSS

* released with the lines, keepers cut off hard
XGY KY HOLDB VSS VSS sg13_hv_nmos w=0.5u l=2u
XGX KX HOLD VDD VDD sg13_hv_pmos w=0.5u l=2u

XKY0 VDD KY TAILY0 VSS sg13_hv_nmos w=0.5u l=10u
XKY1 VDD KY TAILY1 VSS sg13_hv_nmos w=0.5u l=10u
XKY2 VDD KY TAILY2 VSS sg13_hv_nmos w=0.5u l=10u
XKY3 VDD KY TAILY3 VSS sg13_hv_nmos w=0.5u l=10u
XKY4 VDD KY TAILY4 VSS sg13_hv_nmos w=0.5u l=10u
XKY5 VDD KY TAILY5 VSS sg13_hv_nmos w=0.5u l=10u
XKY6 VDD KY TAILY6 VSS sg13_hv_nmos w=0.5u l=10u
XKY7 VDD KY TAILY7 VSS sg13_hv_nmos w=0.5u l=10u
XKX0 VSS KX TAILX0 TAILX0 sg13_hv_pmos w=0.5u l=10u
XKX1 VSS KX TAILX1 TAILX1 sg13_hv_pmos w=0.5u l=10u
XKX2 VSS KX TAILX2 TAILX2 sg13_hv_pmos w=0.5u l=10u
XKX3 VSS KX TAILX3 TAILX3 sg13_hv_pmos w=0.5u l=10u
XKX4 VSS KX TAILX4 TAILX4 sg13_hv_pmos w=0.5u l=10u
XKX5 VSS KX TAILX5 TAILX5 sg13_hv_pmos w=0.5u l=10u
XKX6 VSS KX TAILX6 TAILX6 sg13_hv_pmos w=0.5u l=10u
XKX7 VSS KX TAILX7 TAILX7 sg13_hv_pmos w=0.5u l=10u

* WIRE LOADS
XwKY KY VSS cparasitic c=60f
XwKX KX VSS cparasitic c=60f
XwHOLD HOLD VSS cparasitic c=120f
XwTIMER TIMER VSS cparasitic c=20f
.ends shrike_hold
