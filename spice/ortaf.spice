* ORTAF filter

* Filter with each common-mode loop brought out: cmfbN is the output of
* the CMFB amplifier of transconductor N, cmgN the gate line of its output
* sources. ortaf ties each pair; the cmfb testbench breaks them.
.subckt ortaf_loops inp inn outp outn vcm iref ena trim4 trim3 trim2 trim1 trim0 range vccd vdda vssa
+ cmfb1 cmfb2 cmfb3 cmfb4 cmg1 cmg2 cmg3 cmg4

* transconductors
XG1 inp inn xp xn cmg1 vbcp vbn vbc vbp pd pdb vdda vssa ortaf_gm
XG2 xp xn outp outn cmg2 vbcp vbn vbc vbp pd pdb vdda vssa ortaf_gm
XG3 outn outp outp outn cmg3 vbcp vbn vbc vbp pd pdb vdda vssa ortaf_gm
XG4 outn outp xp xn cmg4 vbcp vbn vbc vbp pd pdb vdda vssa ortaf_gm

* common-mode feedback, one per transconductor
* X's amplifiers keep their whole tails in both ranges, because with both nodes'
* loops cut to 0.45 a full-scale input can hold the filter in a second state in
* the 1 MHz range. X's loop has the margin for the higher crossover.
XF1 xp xn vcm cmfb1 vbn vdda vssa vdda vssa ortaf_cmfb
XF2 outp outn vcm cmfb2 vbn rlow rhigh vdda vssa ortaf_cmfb
XF3 outp outn vcm cmfb3 vbn rlow rhigh vdda vssa ortaf_cmfb
XF4 xp xn vcm cmfb4 vbn vdda vssa vdda vssa ortaf_cmfb

* bias and power-down
XB iref ena trim4 trim3 trim2 trim1 trim0 range vccd vbn vbc vbp vbcp pd pdb rlow rhigh
+ xp xn outp outn cmfb1 cmfb2 cmfb3 cmfb4 vdda vssa ortaf_bias

* integrating capacitors, Y is the output
XC xp xn outp outn rlow vssa ortaf_cint

* estimated wire loads
Cw_xp xp vssa 150f
Cw_xn xn vssa 150f
Cw_yp outp vssa 150f
Cw_yn outn vssa 150f
Cw_vbn vbn vssa 100f
Cw_vbc vbc vssa 100f
Cw_vbcp vbcp vssa 100f
Cw_pd pd vssa 100f
Cw_pdb pdb vssa 100f
Cw_rlow rlow vssa 100f
Cw_rhigh rhigh vssa 50f
Cw_cm1 cmg1 vssa 20f
Cw_cm2 cmg2 vssa 20f
Cw_cm3 cmg3 vssa 20f
Cw_cm4 cmg4 vssa 20f
.ends ortaf_loops

.subckt ortaf inp inn outp outn vcm iref ena trim4 trim3 trim2 trim1 trim0 range vccd vdda vssa
XL inp inn outp outn vcm iref ena trim4 trim3 trim2 trim1 trim0 range vccd vdda vssa
+ cmc1 cmc2 cmc3 cmc4 cmc1 cmc2 cmc3 cmc4 ortaf_loops
.ends ortaf
