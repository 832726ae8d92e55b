* ORTAF common-mode feedback amplifier

.subckt ortaf_cmfb outp outn vcm cmc vbn rlow rhigh vdda vssa

* tails, 7 uA each, in two parts of 0.45 and 0.55
* The 1 MHz range turns off the 0.55 part of each tail and its pair. The part
* left on keeps its current density, so the common-mode transconductance falls
* to 0.45 and Y's loop stays near its crossover of the 500 kHz range, below the
* output pole. Y's capacitance falls only to about 0.48, because the ADC load
* and the gates on Y don't switch, so a plain half left Y's loop 6 % higher and
* 2 degrees short of the 500 kHz range's margin at ff_cold. The filter holds
* X's amplifiers in the 500 kHz state.
XTA sa vbn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=25.2 l=8 nf=2 ad=12.6 as=12.6 pd=27 ps=27
XTAH ta vbn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=30.8 l=8 nf=2 ad=15.4 as=15.4 pd=33 ps=33
XSA sah rlow ta vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
XTB sb vbn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=25.2 l=8 nf=2 ad=12.6 as=12.6 pd=27 ps=27
XTBH tb vbn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=30.8 l=8 nf=2 ad=15.4 as=15.4 pd=33 ps=33
XSB sbh rlow tb vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3

* sensing pairs, each device in the same two parts
* W/L near 1 keeps each pair sensing over +-0.25 V, at gm/Id about 7 per device
XA1 dd outp sa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2.025 l=4 ad=1.01 as=1.01 pd=3.03 ps=3.03
XA2 cmc vcm sa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2.025 l=4 ad=1.01 as=1.01 pd=3.03 ps=3.03
XA1H dd outp sah vssa sky130_fd_pr__nfet_g5v0d10v5 w=2.475 l=4 ad=1.24 as=1.24 pd=3.48 ps=3.48
XA2H cmc vcm sah vssa sky130_fd_pr__nfet_g5v0d10v5 w=2.475 l=4 ad=1.24 as=1.24 pd=3.48 ps=3.48
XB1 dd outn sb vssa sky130_fd_pr__nfet_g5v0d10v5 w=2.025 l=4 ad=1.01 as=1.01 pd=3.03 ps=3.03
XB2 cmc vcm sb vssa sky130_fd_pr__nfet_g5v0d10v5 w=2.025 l=4 ad=1.01 as=1.01 pd=3.03 ps=3.03
XB1H dd outn sbh vssa sky130_fd_pr__nfet_g5v0d10v5 w=2.475 l=4 ad=1.24 as=1.24 pd=3.48 ps=3.48
XB2H cmc vcm sbh vssa sky130_fd_pr__nfet_g5v0d10v5 w=2.475 l=4 ad=1.24 as=1.24 pd=3.48 ps=3.48

* output diode, 5 uA at balance
XD cmc cmc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8 ad=5 as=5 pd=11 ps=11

* output-side diode and its 2/7 copy into cmc
* The copy takes 2 uA of the 7 uA from the output diode and adds the output side's
* gm to it, so the diode sees 9/7 of one pair's gm at 5 uA instead of 7 uA.
XDD dd dd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=14 l=8 nf=2 ad=7 as=7 pd=16 ps=16
XK cmc dd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=5 ps=5

* output diode's share of the parts turned off, 1 MHz range only
* With the 0.55 parts off the cmc side brings 3.15 uA and the copy takes 0.9 uA,
* so a 2.75 uA sink from vbn holds the output diode at 5 uA and the output sources
* at their current. It is on vbn like the tails, so it follows the trim with them.
XTM tm vbn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=22 l=8 ad=6.4 as=6.4 pd=22.6 ps=22.6
XSM cmc rhigh tm vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3

.ends ortaf_cmfb
