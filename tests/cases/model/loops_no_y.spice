* Filter level that lost its Y wire load

.subckt ortaf_loops inp inn outp outn vcm iref ena vccd vdda vssa
Cw_xp xp vssa 150f
Cw_xn xn vssa 150f
.ends ortaf_loops
