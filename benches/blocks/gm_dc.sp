ORTAF transconductor core: added tail current and linearity against V1-V2

.option num_threads=1

* supply and bias from the product's own bias block, enabled
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vena ena 0 {vccd}
Viref_supply iref_supply 0 3.3
Iref iref_supply iref 10u
Vpark park 0 1.65
XB iref ena vccd vbn vbc vbp vbcp park park park park park park park park vdda 0 ortaf_bias

* differential input split evenly around 1.65 V, 1 kohm per side
Vcm cm 0 1.65
Vdp inp_src cm dc 0
Edn cm inn_src inp_src cm 1
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* core alone: pair drains held at the cascode source level, copy line at a PMOS diode level
XDUT inp inn dp dn icopy vbn vbc vbp vdda 0 ortaf_gm_core
Vdp_hold dp 0 1.2
Vdn_hold dn 0 1.2
Vcopy icopy 0 2.0

.control
set noaskquit
save i(vdp_hold) i(vdn_hold) i(vcopy) inp_src cm
* V1-V2 from -0.6 V to 0.6 V in 10 mV steps; index 60 is zero
dc vdp -0.3 0.3 0.005
let vd = 2*v(inp_src) - 2*v(cm)
let ip = -i(vdp_hold)
let in = -i(vdn_hold)
* inp > inn steers the tail into dn, which leaves outp the surplus of its source
let idiff = in - ip
let isum = ip + in
let icp = -i(vcopy)
if length(vd) <> 121
  echo "error: sweep has the wrong length"
  quit 1
end
let g0 = (idiff[61] - idiff[59])/(vd[61] - vd[59])
let it0 = isum[60]
if g0 <= 0 | it0 <= 0
  echo "error: no transconductance at zero input"
  quit 1
end
* the pair's K from its own G and tail, and the tail current that keeps G
let keff = g0^2/(2*it0)
let add = isum - it0
let want = keff/2*vd^2
let g0_uav = 1e6*g0
let it0_ua = 1e6*it0
let add_p25_ua = 1e6*add[85]
let add_p50_ua = 1e6*add[110]
let add_m50_ua = 1e6*add[10]
let want_p50_ua = 1e6*want[110]
let add_ratio_p50 = add[110]/want[110]
let add_ratio_m50 = add[10]/want[10]
let add_ratio_p25 = add[85]/want[85]
let copy_ratio_p50 = (icp[110] - icp[60])/add[110]
let copy_ratio_m50 = (icp[10] - icp[60])/add[10]
* linearity over +-0.5 V, in percent of full scale G0*0.5 V
let err = abs(idiff[10,110] - g0*vd[10,110])
let lin_err_pct = 100*vecmax(err)/(g0*0.5)
* same over +-0.25 V
let err2 = abs(idiff[35,85] - g0*vd[35,85])
let lin_err_p25_pct = 100*vecmax(err2)/(g0*0.25)
let gfs = (idiff[111] - idiff[109])/(vd[111] - vd[109])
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
echo "g_drop_p50_pct = $&g_drop_p50_pct"
echo "lin_err_p25_pct = $&lin_err_p25_pct"
echo "lin_err_pct = $&lin_err_pct"
.endc
.end
