* ORTAF transconductor output stage

* Output stage: cascodes, the copy mirror and the output sources. Each side's
* source carries 10 uA from cmc plus half the cells' added tail current, so the
* sources follow the pair's drain currents and the CMFB corrects only mismatch.
.subckt ortaf_gm_out outp outn dp dn icopy cmc vbcp vbc pdb vdda vssa

* NMOS cascodes
* W/L = 80 at 10-14 uA leaves the outputs free down to 1.3 V.
XNCP outp vbc dp vssa sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 nf=8 ad=20 as=20 pd=172 ps=172
XNCN outn vbc dn vssa sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 nf=8 ad=20 as=20 pd=172 ps=172

* added tail current, half to each side
XPD icopy icopy vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=2 ad=5 as=5 pd=22 ps=22
XPQP sp icopy vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=5 as=5 pd=11 ps=11
XPQN sn icopy vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=5 as=5 pd=11 ps=11
* park the copy line in power-down
XPS icopy pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42

* output sources, 10 uA each
* Long for 1/f noise and matching; 0.5 V overdrive at tt.
XPSP sp cmc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=2 ad=5 as=5 pd=22 ps=22
XPSN sn cmc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=2 ad=5 as=5 pd=22 ps=22

* PMOS cascodes, sources 0.7 V below VDDA
* L = 4 um, because at L = 2 um and 1.3 V across (3.6 V supply) impact
* ionization gave each output about 0.6 uS, and DC gain fell to -0.2 dB at ss.
XPCP outp vbcp sp vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=8 ad=10 as=10 pd=176 ps=176
XPCN outn vbcp sn vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4 nf=8 ad=10 as=10 pd=176 ps=176

.ends ortaf_gm_out
