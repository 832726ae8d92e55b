ORTAF distortion: a tone at 1 Vppd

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

* vppd peak to peak differential at freq, at the input common mode vicm
* The post script takes the last 80 us, 4 periods at 50 kHz or 8 at 100 kHz, from
* 21 us, when the filter has settled after ENA.
.param vicm=1.65 vppd=1 freq=50k
Vip inp_src 0 SIN({vicm} {vppd/4} {freq})
Vin inn_src 0 SIN({vicm} {-vppd/4} {freq})

* A 20 ns step gave the THD of a 5 ns step within 0.003 dB at 50 and 100 kHz, at
* tt, ss_cold and ff_cold, in under half the time.
.save v(outp) v(outn)
.tran 20n 102u 21u

.control
run
let vod = v(outp) - v(outn)
write thd.raw vod
.endc
.end
