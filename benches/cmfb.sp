ORTAF common-mode loops: phase margin of X and Y

.option num_threads=1
.include spice/ortaf_gm_core.spice
.include spice/ortaf_gm_out.spice
.include spice/ortaf_cmfb.spice
.include spice/ortaf_bias.spice
.include spice/ortaf_cint.spice
.include spice/ortaf_gm.spice
.include spice/ortaf.spice
.include benches/fixture.spice
.include benches/code.spice
.param trim=16 range=0

XDUT inp inn outp outn vcm iref ena trim4 trim3 trim2 trim1 trim0 range vccd vdda 0
+ cmfb1 cmfb2 cmfb3 cmfb4 cmg1 cmg2 cmg3 cmg4 ortaf_loops
Vtgn tg_ngate 0 {vdd}
Vccd vccd 0 {vccd}
Vena ena_src 0 {vccd}
Vip inp_src 0 1.65
Vin inn_src 0 1.65

* Loop probes. Each node's loop is broken as a whole: one source drives the
* output-source gates of both transconductors on the node, and the two
* CMFB outputs return into copies of the gates they drive in the closed
* loop (per transconductor two pfets W=20 L=8, drains at the cascode
* sources). The other node's loop stays closed, since the X and Y common
* modes couple through the pairs' tails.
*
* Per CMFB output k: Lk closes the loop (1e-9 H) or holds it at DC only
* (1e12 H); Ck carries the probe at AC when open (1 uF) and nothing when
* closed (1e-18 F); Lrk and Crk hang the return load on the output only
* while the loop is open. The control block sets them for each node.
Vsrc_load src_load 0 {vdd - 0.6}
Vdrive drive 0 DC 0 AC 1
Lx1 cmfb1 cmg1 1e12
Lx4 cmfb4 cmg4 1e12
Ly2 cmfb2 cmg2 1e12
Ly3 cmfb3 cmg3 1e12
Cx1 cmg1 drive 1u
Cx4 cmg4 drive 1u
Cy2 cmg2 drive 1u
Cy3 cmg3 drive 1u
Lrx1 cmfb1 rl1 1e12
Lrx4 cmfb4 rl4 1e12
Lry2 cmfb2 rl2 1e12
Lry3 cmfb3 rl3 1e12
Crx1 cmfb1 rl1 1u
Crx4 cmfb4 rl4 1u
Cry2 cmfb2 rl2 1u
Cry3 cmfb3 rl3 1u
XLX1A src_load rl1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=2 ad=5 as=5 pd=22 ps=22
XLX1B src_load rl1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=2 ad=5 as=5 pd=22 ps=22
XLX4A src_load rl4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=2 ad=5 as=5 pd=22 ps=22
XLX4B src_load rl4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=2 ad=5 as=5 pd=22 ps=22
XLY2A src_load rl2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=2 ad=5 as=5 pd=22 ps=22
XLY2B src_load rl2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=2 ad=5 as=5 pd=22 ps=22
XLY3A src_load rl3 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=2 ad=5 as=5 pd=22 ps=22
XLY3B src_load rl3 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 nf=2 ad=5 as=5 pd=22 ps=22

.save v(cmfb1) v(cmfb2) v(cmfb3) v(cmfb4) v(drive)
* The operating point starts from X and Y at VCM, where the loops hold them,
* and from each CMFB output and gate line near the output diode's drop below
* VDDA. Without these, Newton's gmin and source stepping fail at some corners
* and codes, and ngspice's transient operating point, which cannot move the
* current in the 1e12 H inductors, ends with the CMFB outputs apart from the
* gates that they drive and with no loop gain.
.nodeset v(outp)={vcmref} v(outn)={vcmref} v(xdut.xp)={vcmref} v(xdut.xn)={vcmref}
.nodeset v(cmfb1)={vdd - 1.35} v(cmfb2)={vdd - 1.35} v(cmfb3)={vdd - 1.35} v(cmfb4)={vdd - 1.35}
.nodeset v(cmg1)={vdd - 1.35} v(cmg2)={vdd - 1.35} v(cmg3)={vdd - 1.35} v(cmg4)={vdd - 1.35}
* The sweep starts at 10 mHz, below every pole of the loops. With its own loop
* broken, X's common mode has a real right-half-plane pole near 30 Hz, from the
* positive path through Y, so the X loop starts at -|L|; the post script takes
* its phase from -180 degrees.
.ac dec 40 10m 1g

.control
* node X: X open, Y closed
alter @ly2[inductance] = 1e-9
alter @ly3[inductance] = 1e-9
alter @cy2[capacitance] = 1e-18
alter @cy3[capacitance] = 1e-18
alter @cry2[capacitance] = 1e-18
alter @cry3[capacitance] = 1e-18
run
let lx = -(v(cmfb1) + v(cmfb4)) / (2*v(drive))
set xplot = $curplot

* node Y: Y open, X closed
alter @ly2[inductance] = 1e12
alter @ly3[inductance] = 1e12
alter @cy2[capacitance] = 1u
alter @cy3[capacitance] = 1u
alter @cry2[capacitance] = 1u
alter @cry3[capacitance] = 1u
alter @lx1[inductance] = 1e-9
alter @lx4[inductance] = 1e-9
alter @cx1[capacitance] = 1e-18
alter @cx4[capacitance] = 1e-18
alter @crx1[capacitance] = 1e-18
alter @crx4[capacitance] = 1e-18
run
let ly = -(v(cmfb2) + v(cmfb3)) / (2*v(drive))
let lx = {$xplot}.lx
write cmfb.raw lx ly
.endc
.end
