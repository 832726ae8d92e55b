ORTAF recovery from an overdrive and from a wake with RANGE high, full-scale DC input

.option num_threads=1
.include spice/ortaf_gm_core.spice
.include spice/ortaf_gm_out.spice
.include spice/ortaf_cmfb.spice
.include spice/ortaf_bias.spice
.include spice/ortaf_cint.spice
.include spice/ortaf_gm.spice
.include spice/ortaf.spice
.include benches/fixture.spice
.param trim=0 range=1

XDUT inp inn outp outn vcm iref ena trim4 trim3 trim2 trim1 trim0 range vccd vdda 0 ortaf
Vtgn tg_ngate 0 {vdd}
Vccd vccd 0 {vccd}

* TRIM at the code trim, at VCCD levels through 1 kohm
Vtrim4 trim4_src 0 {vccd*(floor(trim/16) - 2*floor(trim/32))}
Vtrim3 trim3_src 0 {vccd*(floor(trim/8) - 2*floor(trim/16))}
Vtrim2 trim2_src 0 {vccd*(floor(trim/4) - 2*floor(trim/8))}
Vtrim1 trim1_src 0 {vccd*(floor(trim/2) - 2*floor(trim/4))}
Vtrim0 trim0_src 0 {vccd*(trim - 2*floor(trim/2))}
Rtrim4 trim4_src trim4 1k
Rtrim3 trim3_src trim3 1k
Rtrim2 trim2_src trim2 1k
Rtrim1 trim1_src trim1 1k
Rtrim0 trim0_src trim0 1k

* ENA rising at 1 us, RANGE at range_at: 9 us in the first run, as the control
* logic raises it, and 0.5 us in the second, before the wake
.param range_at=9u kick=0.25
Vena ena_src 0 PWL(0 0 1u 0 1.01u {vccd})
Vrange range_src 0 PWL(0 0 {range_at} 0 {range_at + 10n} {vccd*range})
Rrange range_src range 1k

* 0.5 V differential about 1.65 V, each input kicked by a further kick volts from 16 to 18 us
Vip inp_src 0 PWL(0 1.9 16u 1.9 16.01u {1.9 + kick} 18u {1.9 + kick} 18.01u 1.9)
Vin inn_src 0 PWL(0 1.4 16u 1.4 16.01u {1.4 - kick} 18u {1.4 - kick} 18.01u 1.4)

.save v(outp) v(outn) v(vcm) v(ena) v(range)
.tran 5n 29u

.control
* settled, then 1.0 V differential for 2 us and back
run
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran vod_normal avg vod from=15.5u to=16u
meas tran cm_normal avg vocm from=15.5u to=16u
meas tran vod_after avg vod from=28u to=29u
meas tran cm_after avg vocm from=28u to=29u
write overdrive.raw vod vocm v(ena) v(range)
if abs(vod_normal) < 0.1
  echo "error: the settled output is not near the input"
  quit 1
end

* keep the first run's figures, which the next run's plot hides
let cm_start_mv = abs(cm_normal)*1000
let cm_overdrive_mv = abs(cm_after)*1000
let vod_overdrive_pct = 100*abs(vod_after/vod_normal - 1)
set vod_normal = "$&vod_normal"
set cm_start_mv = "$&cm_start_mv"
set cm_overdrive_mv = "$&cm_overdrive_mv"
set vod_overdrive_pct = "$&vod_overdrive_pct"

* power-down released with RANGE already high, no kick
alterparam range_at=0.5u
alterparam kick=0
reset
run
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2 - v(vcm)
meas tran vod_wake avg vod from=28u to=29u
meas tran cm_wake avg vocm from=28u to=29u
write wake.raw vod vocm v(ena) v(range)
let cm_wake_mv = abs(cm_wake)*1000
let vod_wake_pct = 100*abs(vod_wake/$vod_normal - 1)
echo "vod_normal = $vod_normal"
echo "cm_start_mv = $cm_start_mv"
echo "cm_overdrive_mv = $cm_overdrive_mv"
echo "vod_overdrive_pct = $vod_overdrive_pct"
echo "cm_wake_mv = $&cm_wake_mv"
echo "vod_wake_pct = $&vod_wake_pct"
.endc
.end
