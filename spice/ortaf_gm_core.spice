* ORTAF transconductor core: long-tail pair with adaptive tail biasing
*
* Two square-law cells add to the pair's tail a current K/2*(V1-V2)^2, where K is
* the pair's W/L times the process factor, so that the differential current
* (ip - in) stays G*(V1-V2) with G = sqrt(2*K*IB) over +-0.5 V. Cell 1 is on for
* inp > inn, cell 2 for inn > inp. Each cell adds (1+r)*I_A to the tail with
*     I_A = (V1-V2)^2 / (1/sqrt(K_A) - sqrt(r/K_B))^2,  r = MP2/MP1 = 1,
* which depends on the process factor exactly as K/2 does. MA, MB and the pair
* share L = 10 um so that the ratio holds over process; the ratio was set from
* the gm_dc bench. Every body is at its source (isolated p-well, deep n-well).
*
* dp, dn: pair drains, to the output cascodes; icopy: a copy of the added tail
* current, for the output current sources; vbn: tail bias; vbc: cascode gate.

.subckt ortaf_gm_core inp inn dp dn icopy vbn vbc vdda vssa

* tail, 20 uA from the vbn diode (same W, L and nf)
* Long and wide: 0.14 V overdrive, works with 0.2 V across at ss_cold.
XM8 t vbn vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=160 l=8 nf=8 ad=10 as=10 pd=42 ps=42

* pair, K = 62.5 uA/V^2 (W/L = 1.25): 0.4 V overdrive at 10 uA per side,
* G = sqrt(2*K*20u) = 50 uA/V; L = 10 um for matching and low 1/f noise
XM9 dn inp t t sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=10 ad=6.25 as=6.25 pd=13.5 ps=13.5
XM12 dp inn t t sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=10 ad=6.25 as=6.25 pd=13.5 ps=13.5

* cell 1: V1 = inp, V2 = inn
* MA small (W/L = 0.18), MB large (W/L = 1.65): the gate difference V1-V2 splits
* into two unequal overdrives, so I_A grows as (V1-V2)^2. The square law puts MA
* at W = 1.5 um; the gm_dc bench at tt gave 74 % of the wanted tail current at
* 0.5 V with 1.5 um and 101 % with 1.8 um, so MA is 1.8 um.
XMA1 a1 inp s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=10 ad=0.9 as=0.9 pd=2.8 ps=2.8
XMB1 n1 inn s1 s1 sky130_fd_pr__nfet_g5v0d10v5 w=16.5 l=10 ad=8.25 as=8.25 pd=17.5 ps=17.5
* cascode keeps MA's drain at the 1.2 V of the pair's drains: body at VSSA like the output cascodes
XMC1 c1 vbc a1 vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=2 ad=10 as=10 pd=22 ps=22
* PMOS mirror, r = 1, returns I_A into n1; long for matching at a few uA
XMP1 c1 c1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=5 ps=5
XMP2 n1 c1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=5 ps=5
* cell tail, driven from n1: carries I_A + I_B = 2*I_A
* W/L = 7: 0.15 V overdrive at 8 uA, so the source node s1 keeps MB saturated.
XMT1 s1 n1 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=28 l=4 nf=2 ad=7 as=7 pd=16 ps=16
* transfer into the pair's tail and copy to the output sources, equal to MT
XMX1 t n1 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=28 l=4 nf=2 ad=7 as=7 pd=16 ps=16
XMY1 icopy n1 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=28 l=4 nf=2 ad=7 as=7 pd=16 ps=16

* cell 2: V1 = inn, V2 = inp, same sizes
XMA2 a2 inn s2 s2 sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=10 ad=0.9 as=0.9 pd=2.8 ps=2.8
XMB2 n2 inp s2 s2 sky130_fd_pr__nfet_g5v0d10v5 w=16.5 l=10 ad=8.25 as=8.25 pd=17.5 ps=17.5
XMC2 c2 vbc a2 vssa sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=2 ad=10 as=10 pd=22 ps=22
XMP3 c2 c2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=5 ps=5
XMP4 n2 c2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2 as=2 pd=5 ps=5
XMT2 s2 n2 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=28 l=4 nf=2 ad=7 as=7 pd=16 ps=16
XMX2 t n2 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=28 l=4 nf=2 ad=7 as=7 pd=16 ps=16
XMY2 icopy n2 vssa vssa sky130_fd_pr__nfet_g5v0d10v5 w=28 l=4 nf=2 ad=7 as=7 pd=16 ps=16

.ends ortaf_gm_core
