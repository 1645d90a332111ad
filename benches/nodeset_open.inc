* STARTING POINT
* The start of nodeset.inc, for a deck whose Xchan is shrike_channel_open.
.option noopiter gminfactor=2
.nodeset v(VOUT)=1.2 v(RXT)=1.2 v(xchan.strhi)=1.245 v(xchan.strlo)=1.155
.nodeset v(ROW0)=1.2 v(ROW1)=1.2 v(ROW2)=1.2 v(ROW3)=1.2 v(ROW4)=1.2 v(ROW5)=1.2 v(ROW6)=1.2 v(ROW7)=1.2
.nodeset v(xchan.vc)=1.2
.nodeset v(xchan.tail0)=1.6 v(xchan.tail1)=1.6 v(xchan.tail2)=1.6 v(xchan.tail3)=1.6
.nodeset v(xchan.tail4)=1.6 v(xchan.tail5)=1.6 v(xchan.tail6)=1.6 v(xchan.tail7)=1.6
