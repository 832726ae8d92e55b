ORTAF output noise, 1 kHz to 1 MHz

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
Vccd vccd 0 {vccd}
Vena ena_src 0 {vccd}

* The load gate's nfet is held off: the PDK gives a fully-on
* nfet_g5v0d10v5 negative thermal noise. Its pfet alone still ties the
* 2 pF to the output through a few kohm, a pole far above 1 MHz.
Vtgn tg_ngate 0 0

Vip inp_src 0 DC 1.65 AC 1
Vin inn_src 0 DC 1.65

* The range switches are fully on with no voltage across them in the 500 kHz
* range, where the PDK gives them negative thermal noise as well. The post script
* leaves out every device under the array cell's instance, which holds only the
* switches, so the figure holds the rest of the filter alone. Their real share is
* a few uV rms.
.control
set sqrnoise
noise v(outp,outn) Vip dec 20 1k 1meg 1
setplot noise2
write noise.raw
.endc
.end
