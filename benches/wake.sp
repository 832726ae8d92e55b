ORTAF wake-up from power-down, 100 mV DC input

.option num_threads=1
.include spice/ortaf_gm.spice
.include spice/ortaf.spice
.include benches/fixture.spice

XDUT inp inn outp outn vcm iref ena vccd vdda 0 ortaf
Vtgn tg_ngate 0 {vdd}
Vccd vccd 0 {vccd}

* enable at 2 us with a 10 ns edge
Vena ena_src 0 PWL(0 0 2u 0 2.01u {vccd})

Vip inp_src 0 1.70
Vin inn_src 0 1.60

.save v(outp) v(outn) v(vcm)
.tran 10n 40u

.control
run
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran cmerr avg vocm from=38u to=40u
let vcm_err_mv = abs(cmerr)*1000
echo "vcm_err_mv = $&vcm_err_mv"
write wake.raw vod
.endc
.end
