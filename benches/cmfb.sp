ORTAF common-mode loops: phase margin of X and Y

.option num_threads=1
.include spice/ortaf_gm.spice
.include spice/ortaf.spice
.include benches/fixture.spice

XDUT inp inn outp outn vcm iref ena vccd vdda 0
+ cmfb1 cmfb2 cmfb3 cmfb4 cmg1 cmg2 cmg3 cmg4 ortaf_loops
Vtgn tg_ngate 0 {vdd}
Vccd vccd 0 {vccd}
Vena ena_src 0 {vccd}
Vip inp_src 0 1.65
Vin inn_src 0 1.65

* Loop probes. Each node's loop is broken as a whole: one source drives the
* output-source gates of both transconductors on the node, and the two
* CMFB outputs return. The inductors close the loops for the operating
* point only, the capacitors carry the drive at AC only.
Lx1 cmfb1 cmg1 1e12
Lx4 cmfb4 cmg4 1e12
Cx1 cmg1 drive_x 1
Cx4 cmg4 drive_x 1
Vdrive_x drive_x 0 DC 0 AC 1
Ly2 cmfb2 cmg2 1e12
Ly3 cmfb3 cmg3 1e12
Cy2 cmg2 drive_y 1
Cy3 cmg3 drive_y 1
Vdrive_y drive_y 0 DC 0 AC 0

* Return loads: the output-source gates that each CMFB output drives in
* the closed loop (per transconductor two pfets W=20 L=8, drains at the
* cascode sources).
Vsrc_load src_load 0 {vdd - 0.6}
XLX1A src_load cmfb1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.6 ps=40.6
XLX1B src_load cmfb1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.6 ps=40.6
XLX4A src_load cmfb4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.6 ps=40.6
XLX4B src_load cmfb4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.6 ps=40.6
XLY2A src_load cmfb2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.6 ps=40.6
XLY2B src_load cmfb2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.6 ps=40.6
XLY3A src_load cmfb3 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.6 ps=40.6
XLY3B src_load cmfb3 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8 ad=5.8 as=5.8 pd=40.6 ps=40.6

.save v(cmfb1) v(cmfb2) v(cmfb3) v(cmfb4) v(drive_x) v(drive_y)
.ac dec 40 100 1g

.control
* node X
run
let lx = -(v(cmfb1) + v(cmfb4)) / (2*v(drive_x))
set xplot = $curplot

* node Y
alter @vdrive_x[acmag] = 0
alter @vdrive_y[acmag] = 1
run
let ly = -(v(cmfb2) + v(cmfb3)) / (2*v(drive_y))
let lx = {$xplot}.lx
write cmfb.raw lx ly
.endc
.end
