ORTAF supply current, active and powered down

.option num_threads=1
.include spice/ortaf_gm.spice
.include spice/ortaf.spice
.include benches/fixture.spice

XDUT inp inn outp outn vcm iref ena vccd vdda 0 ortaf
Vtgn tg_ngate 0 {vdd}

* Three phases: active from 1 us, powered down from 40 us, and from
* 70 us powered down with VCCD falling to 0 V.
Vccd vccd 0 PWL(0 {vccd} 70u {vccd} 71u 0)
Vena ena_src 0 PWL(0 0 1u 0 1.01u {vccd} 40u {vccd} 40.01u 0)

Vip inp_src 0 1.70
Vin inn_src 0 1.60

.save i(Vdda) i(Vccd)
.tran 20n 100u

.control
run
let isupply = -(i(Vdda) + i(Vccd))
meas tran iact avg isupply from=30u to=40u
meas tran ioff avg isupply from=60u to=70u
meas tran ioff_novccd avg isupply from=90u to=100u
let idd_ua = iact*1e6
let ipd_ua = ioff*1e6
let ipd_novccd_ua = ioff_novccd*1e6
echo "idd_ua = $&idd_ua"
echo "* powered down, VCCD at its corner value"
echo "ipd_ua = $&ipd_ua"
echo "* powered down, VCCD at 0 V"
echo "ipd_ua = $&ipd_novccd_ua"
.endc
.end
