ORTAF transconductor core: added tail current and linearity against V1-V2

.option num_threads=1
.include spice/ortaf_gm_core.spice
.include spice/ortaf_gm_out.spice
.include spice/ortaf_cmfb.spice
.include spice/ortaf_bias.spice
.include spice/ortaf_cint.spice
.include spice/ortaf_gm.spice

* supply and bias from the product's own bias block, enabled
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vena ena_src 0 {vccd}
Rena ena_src ena 1k
Viref_supply iref_supply 0 3.3
Iref iref_supply iref 10u
Vcm cm_src 0 1.65
Rcm cm_src vcm 1k
XB iref ena trim4 trim3 trim2 trim1 trim0 range vccd vbn vbc vbp vbcp pd pdb rlow rhigh outp outn outp outn cmc cmc cmc cmc vdda 0 ortaf_bias
.include benches/code.spice
.param trim=16 range=0

* differential input
* A floating source across two equal resistors from the common mode splits
* V1-V2 evenly, since the gates draw no current. 1 kohm per side after it.
Vdiff inp_src inn_src dc 0
Rcp vcm inp_src 1k
Rcn vcm inn_src 1k
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* core, loaded by its own output stage and CMFB as in the filter
* Vmp, Vmn and Vmc are 0 V ammeters in the drain and copy lines.
XDUT inp inn dp dn icopy vbn vbc vbp pd pdb vdda 0 ortaf_gm_core
Vmp dp dp_out 0
Vmn dn dn_out 0
Vmc icopy icopy_out 0
XOUT outp outn dp_out dn_out icopy_out cmc vbcp vbc pdb vdda 0 ortaf_gm_out
XF outp outn vcm cmc vbn rlow rhigh vdda 0 ortaf_cmfb

* outputs held at the common mode, as the integrating nodes sit at DC
Vop outp 0 1.65
Von outn 0 1.65

.control
set noaskquit
save i(vmp) i(vmn) i(vmc) i(vop) i(von) inp_src inn_src

* V1-V2 from -0.6 V to 0.6 V in 10 mV steps; index 60 is zero
dc vdiff -0.6 0.6 0.01
let vd = v(inp_src) - v(inn_src)
if length(vd) <> 121
  echo "error: sweep has the wrong length"
  quit 1
end

* drain currents into the core, and the output current out into outp less outn
let ip = -i(vmp)
let in = -i(vmn)
let icp = -i(vmc)
let isum = ip + in
let iod = i(vop) - i(von)
let iocm = (i(vop) + i(von))/2

* the pair's K from its own G and tail, and the tail current that keeps G
let g0 = (iod[61] - iod[59])/(vd[61] - vd[59])
let gcore = ((in[61] - ip[61]) - (in[59] - ip[59]))/(vd[61] - vd[59])
let it0 = isum[60]
if g0 <= 0 | gcore <= 0 | it0 <= 0
  echo "error: no transconductance at zero input"
  quit 1
end
let keff = gcore^2/(2*it0)
let add = isum - it0
let want = keff/2*vd^2
let g0_uav = 1e6*g0
let it0_ua = 1e6*it0
let add_p25_ua = 1e6*add[85]
let add_p50_ua = 1e6*add[110]
let add_m50_ua = 1e6*add[10]
let want_p50_ua = 1e6*want[110]
let add_ratio_p25 = add[85]/want[85]
let add_ratio_p50 = add[110]/want[110]
let add_ratio_m50 = add[10]/want[10]
let copy_ratio_p50 = (icp[110] - icp[60])/add[110]
let copy_ratio_m50 = (icp[10] - icp[60])/add[10]

* output common-mode current left for the CMFB at full scale
let cm_err_p50_na = 1e9*(iocm[110] - iocm[60])

* linearity of the output current over +-0.5 V and +-0.25 V, in percent of full scale
let err = abs(iod[10,110] - g0*vd[10,110])
let lin_err_pct = 100*vecmax(err)/(g0*0.5)
let err2 = abs(iod[35,85] - g0*vd[35,85])
let lin_err_p25_pct = 100*vecmax(err2)/(g0*0.25)
let gfs = (iod[111] - iod[109])/(vd[111] - vd[109])
let g_drop_p50_pct = 100*(g0 - gfs)/g0

echo "g0_uav = $&g0_uav"
echo "it0_ua = $&it0_ua"
echo "add_p25_ua = $&add_p25_ua"
echo "add_p50_ua = $&add_p50_ua"
echo "add_m50_ua = $&add_m50_ua"
echo "want_p50_ua = $&want_p50_ua"
echo "add_ratio_p25 = $&add_ratio_p25"
echo "add_ratio_p50 = $&add_ratio_p50"
echo "add_ratio_m50 = $&add_ratio_m50"
echo "copy_ratio_p50 = $&copy_ratio_p50"
echo "copy_ratio_m50 = $&copy_ratio_m50"
echo "cm_err_p50_na = $&cm_err_p50_na"
echo "g_drop_p50_pct = $&g_drop_p50_pct"
echo "lin_err_p25_pct = $&lin_err_p25_pct"
echo "lin_err_pct = $&lin_err_pct"
.endc
.end
