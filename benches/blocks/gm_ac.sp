ORTAF transconductor: small-signal G, excess phase and output resistance

.option num_threads=1
.include spice/ortaf_gm_core.spice
.include spice/ortaf_gm_out.spice
.include spice/ortaf_cmfb.spice
.include spice/ortaf_bias.spice
.include spice/ortaf_cint.spice
.include spice/ortaf_gm.spice

* supply, bias and common mode
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vena ena 0 {vccd}
Viref_supply iref_supply 0 3.3
Iref iref_supply iref 10u
Vcm cm 0 1.65
XB iref ena trim4 trim3 trim2 trim1 trim0 range vccd vbn vbc vbp vbcp pd pdb rlow rhigh cm cm cm cm cm cm cm cm vdda 0 ortaf_bias
.include benches/code.spice
.param trim=16 range=0

* input, 1 kohm per side, AC in antiphase
Vip inp_src 0 DC 1.65 AC 0.5
Vin inn_src 0 DC 1.65 AC 0.5 180
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* outputs held at the common mode; the CMFB sets the source gates as in the filter
XDUT inp inn outp outn cmc vbcp vbn vbc vbp pd pdb vdda 0 ortaf_gm
XF outp outn cm cmc vbn rlow rhigh vdda 0 ortaf_cmfb
Vop outp_hold 0 DC 1.65 AC 0
Von outn_hold 0 DC 1.65 AC 0
Rop outp_hold outp 1m
Ron outn_hold outn 1m

.save i(vop) i(von)
.ac dec 20 1k 1g

.control
* transconductance: current out into outp less that into outn, per volt of inp - inn
run
let iod = i(vop) - i(von)
let gmag = mag(iod)
let gph = ph(iod)
meas ac g10k find gmag at=10e3
meas ac ph485k find gph at=485e3
let g_uav = 1e6*g10k
let excess_deg = -180/pi*ph485k
echo "g_uav = $&g_uav"
echo "excess_deg = $&excess_deg"

* output resistance: inputs still, both outputs moved together and apart
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vop[acmag] = 0.5
alter @von[acmag] = 0.5
alter @von[acphase] = 180
run
let yod = (i(von) - i(vop))/2
let yreal = real(yod)
meas ac yout find yreal at=10e3
let rout_mohm = 1e-6/yout
echo "rout_mohm = $&rout_mohm"
.endc
.end
