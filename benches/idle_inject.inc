* INJECTION SELECT
* One input selected by INJECT (0 to 7), none for any other value, through 100 Ohm.
.param inject=-1
Vj0 J0 0 {vddd*(inject==0)}
Vj1 J1 0 {vddd*(inject==1)}
Vj2 J2 0 {vddd*(inject==2)}
Vj3 J3 0 {vddd*(inject==3)}
Vj4 J4 0 {vddd*(inject==4)}
Vj5 J5 0 {vddd*(inject==5)}
Vj6 J6 0 {vddd*(inject==6)}
Vj7 J7 0 {vddd*(inject==7)}
Rj0 J0 INJ0 100
Rj1 J1 INJ1 100
Rj2 J2 INJ2 100
Rj3 J3 INJ3 100
Rj4 J4 INJ4 100
Rj5 J5 INJ5 100
Rj6 J6 INJ6 100
Rj7 J7 INJ7 100
