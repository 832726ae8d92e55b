ORTAF output offset, inputs at the common mode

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
Vccd vccd 0 {vccd}
Vena ena_src 0 PWL(0 0 1u 0 1.01u {vccd})

* both inputs at the common mode
Vip inp_src 0 1.65
Vin inn_src 0 1.65

.save v(outp) v(outn)
.tran 20n 40u

.control
run
let vod = v(outp) - v(outn)
meas tran vos avg vod from=35u to=40u
let vos_mv = vos*1000
echo "vos_mv = $&vos_mv"
.endc
.end
