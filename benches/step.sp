ORTAF step response, 0.5 V differential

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

* step each input by 0.25 V at 20 us with a 10 ns edge
Vip inp_src 0 PWL(0 1.65 20u 1.65 20.01u 1.9)
Vin inn_src 0 PWL(0 1.65 20u 1.65 20.01u 1.4)

.save v(outp) v(outn)
.tran 5n 35u

.control
run
let vod = v(outp) - v(outn)
meas tran vstart avg vod from=18u to=20u
meas tran vfinal avg vod from=33u to=35u
let swing = vfinal - vstart
if abs(swing) < 0.1
  echo "error: the output did not follow the step"
  quit 1
end
let lo = vstart + 0.1*swing
let hi = vstart + 0.9*swing
meas tran t10 when vod=lo rise=1 from=20u
meas tran t90 when vod=hi rise=1 from=20u
meas tran vpeak max vod from=20u to=35u
let rise_ns = (t90 - t10)*1e9
let overshoot_pct = 100*(vpeak - vfinal)/swing
let step_gain = swing/0.5
echo "rise_ns = $&rise_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "step_gain = $&step_gain"
write step.raw vod
.endc
.end
