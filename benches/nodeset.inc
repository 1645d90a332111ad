* STARTING POINT
* From 0 V the string-current loop can settle in its zero-current state (VOUT near VDD
* at ss, 70 C), and a plain first Newton step drives the string's inner nodes past the
* resistor's vmax or into a singular matrix. Each operating point starts from the sane
* state and goes by gentle gmin steps. The first point of a dc sweep still takes the
* plain step, and a transient from 0 V (uic) needs it: set option noopiter=0 first.
.option noopiter gminfactor=2
.nodeset v(VOUT)=1.2 v(xchan.rxt)=1.2 v(xchan.xopen.strhi)=1.245 v(xchan.xopen.strlo)=1.155
.nodeset v(ROW0)=1.2 v(ROW1)=1.2 v(ROW2)=1.2 v(ROW3)=1.2 v(ROW4)=1.2 v(ROW5)=1.2 v(ROW6)=1.2 v(ROW7)=1.2
* VC and the tails where the loops settle, so that the gmin steps start near the
* answer for the small VC cap and the doubled input tails.
.nodeset v(xchan.xopen.vc)=1.2
.nodeset v(xchan.xopen.tail0)=1.6 v(xchan.xopen.tail1)=1.6 v(xchan.xopen.tail2)=1.6 v(xchan.xopen.tail3)=1.6
.nodeset v(xchan.xopen.tail4)=1.6 v(xchan.xopen.tail5)=1.6 v(xchan.xopen.tail6)=1.6 v(xchan.xopen.tail7)=1.6
