* ORTAF transconductor: core, output cascodes and output current sources
*
* Sign: current flows out into outp when inp > inn. Each output side carries
* 10 uA from its cmc-controlled source plus half the cells' added tail current,
* copied from icopy, so the sources match the pair's drain currents at every
* input and the CMFB corrects only mismatch.

.subckt ortaf_gm inp inn outp outn cmc vbcp vbn vbc vdda vssa

XCORE inp inn dp dn icopy vbn vbc vdda vssa ortaf_gm_core

* NMOS cascodes, pair drains held near 1.2 V by vbc
* W/L = 80 at 10-14 uA: 0.05 V overdrive, leaves the output free down to 1.3 V.
XNCP outp vbc dp vssa sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 nf=8 ad=20 as=20 pd=172 ps=172
XNCN outn vbc dn vssa sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 nf=8 ad=20 as=20 pd=172 ps=172

* copy of the added tail current, halved for each side
* The diode is twice each mirror device, so each side gets icopy/2.
XPD icopy icopy vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=2 ad=5 as=5 pd=22 ps=22
XPQP sp icopy vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=5 as=5 pd=11 ps=11
XPQN sn icopy vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=5 as=5 pd=11 ps=11

* output sources, 10 uA each from the CMFB line cmc
* W/L = 2.5, long for low 1/f noise and good matching: 0.5 V overdrive at 10 uA.
XPSP sp cmc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=2 ad=5 as=5 pd=22 ps=22
XPSN sn cmc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=2 ad=5 as=5 pd=22 ps=22

* PMOS cascodes, sources held some 0.6 V below VDDA by vbcp
XPCP outp vbcp sp vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=4 ad=10 as=10 pd=88 ps=88
XPCN outn vbcp sn vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=4 ad=10 as=10 pd=88 ps=88

.ends ortaf_gm
