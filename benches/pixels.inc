* PIXEL
* A 16 x 16 um p+ island in its row's n-well, about 0.21 pF from column to row near zero
* bias. The shallow photocurrent leaves the row and enters the column, and the deep
* photocurrent, k times as much, leaves the row to the substrate.
.subckt shrike_pixel COL ROW POSX POSY column=0 row=0
Xjunction COL ROW dpantenna w=16u l=16u
Bshallow ROW COL I = light*(25p + 1n*max(0, 1 - abs(v(POSX) - column))*max(0, 1 - abs(v(POSY) - row)))
Bdeep ROW 0 I = k*light*(25p + 1n*max(0, 1 - abs(v(POSX) - column))*max(0, 1 - abs(v(POSY) - row)))
.ends shrike_pixel

* ROW WELLS
* ddnwpsub is the kit's n-well to p-substrate junction, the outer diode of isolbox.
* Each row is one n-well strip of 20 x 160 um under its eight pixels, about 0.25 pF to
* ground at VREF. One diode a row rather than a pixel, because ngspice puts gmin across
* each of its four junctions, 4.8 pA a diode at VREF against 0.02 pA of real leakage at tt.
Xwell0 ROW0 0 ddnwpsub w=20u l=160u
Xwell1 ROW1 0 ddnwpsub w=20u l=160u
Xwell2 ROW2 0 ddnwpsub w=20u l=160u
Xwell3 ROW3 0 ddnwpsub w=20u l=160u
Xwell4 ROW4 0 ddnwpsub w=20u l=160u
Xwell5 ROW5 0 ddnwpsub w=20u l=160u
Xwell6 ROW6 0 ddnwpsub w=20u l=160u
Xwell7 ROW7 0 ddnwpsub w=20u l=160u

* PIXELS
* Pixel (m, n) sits on column m and row n.
Xpixel00 COL0 ROW0 POSX POSY shrike_pixel column=0 row=0
Xpixel10 COL1 ROW0 POSX POSY shrike_pixel column=1 row=0
Xpixel20 COL2 ROW0 POSX POSY shrike_pixel column=2 row=0
Xpixel30 COL3 ROW0 POSX POSY shrike_pixel column=3 row=0
Xpixel40 COL4 ROW0 POSX POSY shrike_pixel column=4 row=0
Xpixel50 COL5 ROW0 POSX POSY shrike_pixel column=5 row=0
Xpixel60 COL6 ROW0 POSX POSY shrike_pixel column=6 row=0
Xpixel70 COL7 ROW0 POSX POSY shrike_pixel column=7 row=0
Xpixel01 COL0 ROW1 POSX POSY shrike_pixel column=0 row=1
Xpixel11 COL1 ROW1 POSX POSY shrike_pixel column=1 row=1
Xpixel21 COL2 ROW1 POSX POSY shrike_pixel column=2 row=1
Xpixel31 COL3 ROW1 POSX POSY shrike_pixel column=3 row=1
Xpixel41 COL4 ROW1 POSX POSY shrike_pixel column=4 row=1
Xpixel51 COL5 ROW1 POSX POSY shrike_pixel column=5 row=1
Xpixel61 COL6 ROW1 POSX POSY shrike_pixel column=6 row=1
Xpixel71 COL7 ROW1 POSX POSY shrike_pixel column=7 row=1
Xpixel02 COL0 ROW2 POSX POSY shrike_pixel column=0 row=2
Xpixel12 COL1 ROW2 POSX POSY shrike_pixel column=1 row=2
Xpixel22 COL2 ROW2 POSX POSY shrike_pixel column=2 row=2
Xpixel32 COL3 ROW2 POSX POSY shrike_pixel column=3 row=2
Xpixel42 COL4 ROW2 POSX POSY shrike_pixel column=4 row=2
Xpixel52 COL5 ROW2 POSX POSY shrike_pixel column=5 row=2
Xpixel62 COL6 ROW2 POSX POSY shrike_pixel column=6 row=2
Xpixel72 COL7 ROW2 POSX POSY shrike_pixel column=7 row=2
Xpixel03 COL0 ROW3 POSX POSY shrike_pixel column=0 row=3
Xpixel13 COL1 ROW3 POSX POSY shrike_pixel column=1 row=3
Xpixel23 COL2 ROW3 POSX POSY shrike_pixel column=2 row=3
Xpixel33 COL3 ROW3 POSX POSY shrike_pixel column=3 row=3
Xpixel43 COL4 ROW3 POSX POSY shrike_pixel column=4 row=3
Xpixel53 COL5 ROW3 POSX POSY shrike_pixel column=5 row=3
Xpixel63 COL6 ROW3 POSX POSY shrike_pixel column=6 row=3
Xpixel73 COL7 ROW3 POSX POSY shrike_pixel column=7 row=3
Xpixel04 COL0 ROW4 POSX POSY shrike_pixel column=0 row=4
Xpixel14 COL1 ROW4 POSX POSY shrike_pixel column=1 row=4
Xpixel24 COL2 ROW4 POSX POSY shrike_pixel column=2 row=4
Xpixel34 COL3 ROW4 POSX POSY shrike_pixel column=3 row=4
Xpixel44 COL4 ROW4 POSX POSY shrike_pixel column=4 row=4
Xpixel54 COL5 ROW4 POSX POSY shrike_pixel column=5 row=4
Xpixel64 COL6 ROW4 POSX POSY shrike_pixel column=6 row=4
Xpixel74 COL7 ROW4 POSX POSY shrike_pixel column=7 row=4
Xpixel05 COL0 ROW5 POSX POSY shrike_pixel column=0 row=5
Xpixel15 COL1 ROW5 POSX POSY shrike_pixel column=1 row=5
Xpixel25 COL2 ROW5 POSX POSY shrike_pixel column=2 row=5
Xpixel35 COL3 ROW5 POSX POSY shrike_pixel column=3 row=5
Xpixel45 COL4 ROW5 POSX POSY shrike_pixel column=4 row=5
Xpixel55 COL5 ROW5 POSX POSY shrike_pixel column=5 row=5
Xpixel65 COL6 ROW5 POSX POSY shrike_pixel column=6 row=5
Xpixel75 COL7 ROW5 POSX POSY shrike_pixel column=7 row=5
Xpixel06 COL0 ROW6 POSX POSY shrike_pixel column=0 row=6
Xpixel16 COL1 ROW6 POSX POSY shrike_pixel column=1 row=6
Xpixel26 COL2 ROW6 POSX POSY shrike_pixel column=2 row=6
Xpixel36 COL3 ROW6 POSX POSY shrike_pixel column=3 row=6
Xpixel46 COL4 ROW6 POSX POSY shrike_pixel column=4 row=6
Xpixel56 COL5 ROW6 POSX POSY shrike_pixel column=5 row=6
Xpixel66 COL6 ROW6 POSX POSY shrike_pixel column=6 row=6
Xpixel76 COL7 ROW6 POSX POSY shrike_pixel column=7 row=6
Xpixel07 COL0 ROW7 POSX POSY shrike_pixel column=0 row=7
Xpixel17 COL1 ROW7 POSX POSY shrike_pixel column=1 row=7
Xpixel27 COL2 ROW7 POSX POSY shrike_pixel column=2 row=7
Xpixel37 COL3 ROW7 POSX POSY shrike_pixel column=3 row=7
Xpixel47 COL4 ROW7 POSX POSY shrike_pixel column=4 row=7
Xpixel57 COL5 ROW7 POSX POSY shrike_pixel column=5 row=7
Xpixel67 COL6 ROW7 POSX POSY shrike_pixel column=6 row=7
Xpixel77 COL7 ROW7 POSX POSY shrike_pixel column=7 row=7
