* ORTAF common-mode feedback amplifier

.subckt ortaf_cmfb outp outn vcm cmc vbn vdda vssa

* tails, 7 uA each
XTA sa vbn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=56 l=8 nf=4 ad=28 as=28 pd=60 ps=60
XTB sb vbn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=56 l=8 nf=4 ad=28 as=28 pd=60 ps=60

* sensing pairs
* W/L near 1 keeps each pair sensing over +-0.25 V, at gm/Id about 7 per device
XA1 dd outp sa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=4 ad=2.25 as=2.25 pd=5.5 ps=5.5
XA2 cmc vcm sa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=4 ad=2.25 as=2.25 pd=5.5 ps=5.5
XB1 dd outn sb vssa sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=4 ad=2.25 as=2.25 pd=5.5 ps=5.5
XB2 cmc vcm sb vssa sky130_fd_pr__nfet_g5v0d10v5 w=4.5 l=4 ad=2.25 as=2.25 pd=5.5 ps=5.5

* output diode, 5 uA at balance
XD cmc cmc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=5 as=5 pd=11 ps=11

* output-side diode and its 2/7 copy into cmc
* The copy takes 2 uA of the 7 uA from the output diode and adds the output side's
* gm to it, so the diode sees 9/7 of one pair's gm at 5 uA instead of 7 uA.
XDD dd dd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=14 l=8 nf=2 ad=7 as=7 pd=16 ps=16
XK cmc dd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=5 ps=5

.ends ortaf_cmfb
