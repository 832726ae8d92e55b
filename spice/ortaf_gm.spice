* ORTAF transconductor

* Current flows out into outp when inp > inn.
.subckt ortaf_gm inp inn outp outn cmc vbcp vbn vbc vbp pd pdb vdda vssa
XCORE inp inn dp dn icopy vbn vbc vbp pd pdb vdda vssa ortaf_gm_core
XOUT outp outn dp dn icopy cmc vbcp vbc pdb vdda vssa ortaf_gm_out

* estimated wire loads, drawn core to output stage
Cw_dp dp vssa 20f
Cw_dn dn vssa 20f
Cw_icopy icopy vssa 20f
.ends ortaf_gm
