ORTAF function: a pass-band tone against a stop-band tone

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

* enable 1 us after start
Vena ena_src 0 PWL(0 0 1u 0 1.01u {vccd})

* two tones of 0.25 Vppd each, in antiphase on the two inputs
* 50 kHz and 4 MHz in the 500 kHz range; the 1 MHz range doubles both.
.param fpass=50k fstop=4meg
.csparam fpass={fpass} fstop={fstop}
Vippass inp_src inp_hf SIN(1.65 0.0625 {fpass})
Vipstop inp_hf 0 SIN(0 0.0625 {fstop})
Vinpass inn_src inn_hf SIN(1.65 -0.0625 {fpass})
Vinstop inn_hf 0 SIN(0 -0.0625 {fstop})

.save v(outp) v(outn)
* The filter has settled 20 us after ENA, so the record starts there.
.tran 5n 61u 21u

.control
run
let vod = v(outp) - v(outn)
linearize vod
let n = length(time)
let last = n - 2
let t = time[0,last]
let v = vod[0,last]

* amplitude of each tone over the last 40 us, whole periods of both
let spass = mean(v * sin(2*pi*fpass*t))
let cpass = mean(v * cos(2*pi*fpass*t))
let apass = 2*sqrt(spass^2 + cpass^2)
let sstop = mean(v * sin(2*pi*fstop*t))
let cstop = mean(v * cos(2*pi*fstop*t))
let astop = 2*sqrt(sstop^2 + cstop^2)
if astop <= 0
  echo "error: no stop-band output measured"
  quit 1
end
let rejection = 20*log10(apass/astop)
let apass_mv = apass*1000
let astop_mv = astop*1000
echo "outpass_mv = $&apass_mv"
echo "outstop_mv = $&astop_mv"
echo "rejection_db = $&rejection"
.endc
.end
