ORTAF AC response: f0 and DC gain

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
Vena ena_src 0 {vccd}

* 1 V differential AC, in antiphase, at the input common mode vicm
.param vicm=1.65
Vip inp_src 0 DC {vicm} AC 0.5
Vin inn_src 0 DC {vicm} AC 0.5 180

.save v(outp) v(outn)
.ac dec 40 10 100meg

.control
run
let vod = v(outp) - v(outn)
let gain = vdb(vod)

* gain at 10 Hz stands for DC
let dc_gain_db = gain[0]
let level = dc_gain_db - 3
let f0 = -1
meas ac f0 when gain=level fall=1
if f0 <= 0
  echo "error: no -3 dB point in the sweep"
  quit 1
end
let f0_khz = f0/1000

* natural frequency at -90 degrees, where |H| equals Q
let mag = mag(vod)
let phase = 180/pi*ph(vod)
meas ac fn when phase=-90
meas ac qpeak find mag at=fn
let fn_khz = fn/1000
echo "f0_khz = $&f0_khz"
echo "dc_gain_db = $&dc_gain_db"
echo "fn_khz = $&fn_khz"
echo "q = $&qpeak"
.endc
.end
