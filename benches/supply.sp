ORTAF supply current, active and powered down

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

XDUT inp inn outp outn vcm iref ena trim4 trim3 trim2 trim1 trim0 range vccd vdda 0 ortaf
Vtgn tg_ngate 0 {vdd}

* Four phases: powered down from the start until 100 us, active from
* 100 us, powered down from 140 us, and from 170 us powered down with
* VCCD falling to 0 V.
Vccd vccd 0 PWL(0 {vccd} 170u {vccd} 171u 0)
Vena ena_src 0 PWL(0 0 100u 0 100.01u {vccd} 140u {vccd} 140.01u 0)

Vip inp_src 0 1.70
Vin inn_src 0 1.60

.save i(Vdda) i(Vccd)
.tran 20n 200u

.control
run
let isupply = -(i(Vdda) + i(Vccd))
meas tran istart avg isupply from=50u to=100u
meas tran iact avg isupply from=130u to=140u
meas tran ioff avg isupply from=160u to=170u
meas tran ioff_novccd avg isupply from=190u to=200u
let idd_ua = iact*1e6
let ipd_start_ua = istart*1e6
let ipd_ua = ioff*1e6
let ipd_novccd_ua = ioff_novccd*1e6
echo "idd_ua = $&idd_ua"
echo "* powered down from the start, where leakage sets every undriven node"
echo "ipd_ua = $&ipd_start_ua"
echo "* powered down after active, VCCD at its corner value"
echo "ipd_ua = $&ipd_ua"
echo "* powered down after active, VCCD at 0 V"
echo "ipd_ua = $&ipd_novccd_ua"
.endc
.end
