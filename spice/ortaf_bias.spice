* ORTAF bias and power-down

.subckt ortaf_bias iref ena trim4 trim3 trim2 trim1 trim0 range vccd vbn vbc vbp vbcp pd pdb rlow rhigh
+ xp xn yp yn cmc1 cmc2 cmc3 cmc4 vdda vssa

* enable input
* The pull-up, five minimum-width devices of L = 20 um (the model's longest) in series,
* holds pdx high, so power-down is the default. Only ENA with VCCD present
* releases it, which keeps the filter off when VCCD is missing.
XPU1 pdx vssa pu1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
XPU2 pu1 vssa pu2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
XPU3 pu2 vssa pu3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
XPU4 pu3 vssa pu4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
XPU5 pu4 vssa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
XEN pdx ena en1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
XCD en1 vccd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3

* pd and pdb at VDDA level
XI1P pdb pdx vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
XI1N pdb pdx vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=1.5 ps=1.5
XI2P pd pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5
XI2N pd pdb vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3

* range input
* rsel high selects the 500 kHz range, and is the default like pdx: the pull-up
* holds it, and only RANGE with VCCD present and the filter enabled pulls it down.
* In power-down pdb cuts the stack, the pfet on pdb parks rsel at VDDA and the
* park on r1 holds the stack at VSSA, so every range switch is on.
XRU1 rsel vssa ru1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
XRU2 ru1 vssa ru2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
XRU3 ru2 vssa ru3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
XRU4 ru3 vssa ru4 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
XRU5 ru4 vssa vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.42 ps=1.42
* The stack is of minimum devices, so that r1, parked at VSSA, takes little charge
* from rsel when pdb rises with RANGE low.
XRE rsel pdb r1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XRR r1 range r2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XRC r2 vccd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XRP rsel pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XRK r1 pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42

* rhigh and rlow at VDDA level
* rlow drives the gates of the four array switches and the four tail switches of Y's CMFBs.
XR1P rhigh rsel vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
XR1N rhigh rsel vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=2 ps=2
* XR2P is drawn in two fingers, no taller than the small devices beside it.
XR2P rlow rhigh vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=4 as=4 pd=10 ps=10
XR2N rlow rhigh vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=5 ps=5

* reference diode, 10 uA from IREF
* L = 4 um, as every mirror on iref, so the line carries a quarter of the gate
* area that L = 8 um would and comes up within a few hundred ns of ENA.
XN0 iref iref vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 nf=2 ad=20 as=20 pd=42 ps=42

* vbp diode, 20 uA at code 16, from the trim DAC
* Four times the first cut's 5 uA, because vbp slewed for 1.3 us at wake.
* Drawn as 14 fingers of 22.9 um, because 40 um fingers left p-diffusion more than
* 15 um from an n-tap (latch-up rule LU.3), and so is XP1. XNB takes 7 fingers of
* the same height, which makes the two mirror rows equal in width.
XP0 vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=320 l=4 nf=14 ad=160 as=160 pd=334 ps=334

* trim DAC
* It sinks the vbp diode's current, so vbn, the tails, the CMFB tails and the
* keepers all scale with the code. The whole tail must step by at most 3 % of
* itself from below 0.74 to above 1.5 of its untrimmed value, and no set of equal
* steps does that, so the three LSBs gain weight when TRIM3 or TRIM4 is set.
* Weights are shares of the untrimmed whole tail (20 uA of vbp current is about
* 1.0, W = 80 um at L = 4 um). The small segments take a longer L, so that none is
* narrower than about 4 um, because a 1.4 um segment gave 0.87 of its share at
* ss_cold against tt. Every W was then set from a fit of the whole tail at tt
* over the 32 codes.
* Each switch has some 40 times its segment's W/L, so it drops under a millivolt.

* base, 0.72, always on
XDB vbp iref vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=56.87 l=4 nf=4 ad=28.44 as=28.44 pd=60.87 ps=60.87

* binary segments, 0.0155, 0.031, 0.062, 0.129 and 0.305
XD0 vbp iref d0 vssa sky130_fd_pr__nfet_g5v0d10v5 w=4.91 l=16 ad=2.46 as=2.46 pd=5.91 ps=5.91
XW0 d0 trim0 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=7 ps=7
XD1 vbp iref d1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=4.9 l=8 ad=2.45 as=2.45 pd=5.9 ps=5.9
XW1 d1 trim1 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=13 ps=13
XD2 vbp iref d2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5.01 l=4 ad=2.5 as=2.5 pd=6.01 ps=6.01
XW2 d2 trim2 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=12 as=12 pd=26 ps=26
XD3 vbp iref d3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=10.04 l=4 ad=5.02 as=5.02 pd=11.04 ps=11.04
XW3 d3 trim3 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=48.6 l=0.5 nf=4 ad=24.3 as=24.3 pd=52.6 ps=52.6
XD4 vbp iref d4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=24.54 l=4 nf=2 ad=12.27 as=12.27 pd=26.54 ps=26.54
XW4 d4 trim4 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=8 ad=60 as=60 pd=128 ps=128

* segments on with TRIM4 too, 0.0137, 0.0274, 0.0548 and 0.111
* Each bit's switch sits on h4, which the TRIM4 switch holds within a millivolt
* of VSSA, so a 1.6 V gate still turns it fully on. With TRIM4 low the branch
* carries nothing whatever its bit.
XU0 vbp iref u0 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5.48 l=16 ad=2.74 as=2.74 pd=6.48 ps=6.48
XWU0 u0 trim0 h4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=13 ps=13
XU1 vbp iref u1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5.43 l=8 ad=2.72 as=2.72 pd=6.43 ps=6.43
XWU1 u1 trim1 h4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=12 as=12 pd=26 ps=26
XU2 vbp iref u2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5.56 l=4 ad=2.78 as=2.78 pd=6.56 ps=6.56
XWU2 u2 trim2 h4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=4 ad=24 as=24 pd=52 ps=52
XU3 vbp iref u3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=10.7 l=4 ad=5.35 as=5.35 pd=11.7 ps=11.7
XWU3 u3 trim3 h4 vssa sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=8 ad=50 as=50 pd=108 ps=108
* 12 fingers, so that the switch is no taller than XW4 beside it
XWH4 h4 trim4 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=184 l=0.5 nf=12 ad=92 as=92 pd=196 ps=196

* segments on with TRIM3 too, 0.0069, 0.0137 and 0.0274
* They steepen the second and fourth groups of eight codes, on h3 as above.
XV0 vbp iref v0 vssa sky130_fd_pr__nfet_g5v0d10v5 w=3.77 l=20 ad=1.88 as=1.88 pd=4.77 ps=4.77
XWV0 v0 trim0 h3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=7 ps=7
XV1 vbp iref v1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=4.48 l=12 ad=2.24 as=2.24 pd=5.48 ps=5.48
XWV1 v1 trim1 h3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=6 as=6 pd=13 ps=13
XV2 vbp iref v2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=5.62 l=8 ad=2.81 as=2.81 pd=6.62 ps=6.62
XWV2 v2 trim2 h3 vssa sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=12 as=12 pd=26 ps=26
XWH3 h3 trim3 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=41 l=0.5 nf=4 ad=20.5 as=20.5 pd=45 ps=45

* park the DAC's switched nodes
XSD0 d0 pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSD1 d1 pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSD2 d2 pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSD3 d3 pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSD4 d4 pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSU0 u0 pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSU1 u1 pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSU2 u2 pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSU3 u3 pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSH4 h4 pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSV0 v0 pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSV1 v1 pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSV2 v2 pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSH3 h3 pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42

* vbn diode, 20 uA at code 16
* The line carries some 20 pF of tail gates, so its diode runs at 8 times the unit
* current to slew and settle within the wake-up budget.
XP1 vbn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=320 l=4 nf=14 ad=160 as=160 pd=334 ps=334
XNB vbn vbn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 nf=7 ad=80 as=80 pd=167 ps=167

* fixed line for vbc, 10 uA
* vbc and vbcp keep their currents at every code, because the vbcp drop is an
* I*R that sets the output sources' headroom.
XN4 vbf iref vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 nf=2 ad=20 as=20 pd=42 ps=42
* XP4, XP2, XC2 and XC3 are drawn in 20 um fingers, no taller than the mirrors in
* the rows that they share.
XP4 vbf vbf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=2 ad=20 as=20 pd=42 ps=42

* vbc, cascode replica on a level diode, 20 uA
* The level diode runs near its zero-temperature-coefficient point, so the cascode
* sources stay at 1.2 V over process and temperature without a resistor. Twice the
* first cut's current and widths, because at 10 uA vbc took 1.7 us to charge the
* cascode gates at wake.
XP2 vbc vbf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=4 ad=40 as=40 pd=84 ps=84
XC2 vbc vbc lev vssa sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 nf=8 ad=80 as=80 pd=168 ps=168
XC1 lev lev vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=22 l=8 nf=2 ad=11 as=11 pd=24 ps=24

* vbcp, cascode replica under a 0.7 V drop, 15 uA
* The drop keeps the output sources saturated with low resistors at ss and
* 3.6 V (0.09 V to spare), and the cascodes with high resistors at 3.0 V.
XR1 vdda rm vssa sky130_fd_pr__res_high_po w=0.69 l=50
XR2 rm sp vssa sky130_fd_pr__res_high_po w=0.69 l=50
XC3 vbcp vbcp sp vdda sky130_fd_pr__pfet_g5v0d10v5 w=240 l=2 nf=12 ad=120 as=120 pd=252 ps=252
* from iref, so that vbcp falls while vbp and vbn come up rather than after them
XN3 vbcp iref vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=60 l=4 nf=3 ad=30 as=30 pd=63 ps=63

* park the bias lines
XSI iref pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
XSN vbn pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
XSC vbc pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
XSL lev pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSP vbp pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3
XSF vbf pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSQ vbcp pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=3 ps=3

* park the integrating nodes and the CMFB outputs
* Minimum devices, a fraction of a femtofarad of junction on each filter node.
XSXP xp pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSXN xn pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSYP yp pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSYN yn pd vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSM1 cmc1 pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSM2 cmc2 pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSM3 cmc3 pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42
XSM4 cmc4 pdb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.42 ps=1.42

.ends ortaf_bias
