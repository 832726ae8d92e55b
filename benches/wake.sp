ORTAF wake-up from power-down, 100 mV DC input, ENA, TRIM and RANGE from ortaf_ctrl

.option num_threads=1
.include spice/ortaf_gm_core.spice
.include spice/ortaf_gm_out.spice
.include spice/ortaf_cmfb.spice
.include spice/ortaf_bias.spice
.include spice/ortaf_cint.spice
.include spice/ortaf_gm.spice
.include spice/ortaf.spice
.include benches/fixture.spice
.param trim=16 range=0

XDUT inp inn outp outn vcm iref ena trim4 trim3 trim2 trim1 trim0 range vccd vdda 0 ortaf
Vtgn tg_ngate 0 {vdd}
Vccd vccd 0 {vccd}

* logic inputs at VCCD with 1 ns edges: 50 MHz clock, reset released at 0.5 us, en at 1.9 us
* The clock stops low after 700 cycles (14 us), past ready at about 12.2 us, because
* its edges set the time step and would make the run some ten times longer.
Vclk clk_src 0 PULSE(0 {vccd} 5n 1n 1n 9n 20n 700)
Vrst rst_src 0 PWL(0 0 0.5u 0 0.501u {vccd})
Ven en_src 0 PWL(0 0 1.9u 0 1.901u {vccd})
Rclk clk_src clk 1k
Rrst rst_src rst_n 1k
Ren en_src en 1k

* trim_in and range_in held at the code trim and the range
Vtrim_in4 trim_in4_src 0 {vccd*(floor(trim/16) - 2*floor(trim/32))}
Vtrim_in3 trim_in3_src 0 {vccd*(floor(trim/8) - 2*floor(trim/16))}
Vtrim_in2 trim_in2_src 0 {vccd*(floor(trim/4) - 2*floor(trim/8))}
Vtrim_in1 trim_in1_src 0 {vccd*(floor(trim/2) - 2*floor(trim/4))}
Vtrim_in0 trim_in0_src 0 {vccd*(trim - 2*floor(trim/2))}
Vrange_in range_in_src 0 {vccd*range}
Rtrim_in4 trim_in4_src trim_in4 1k
Rtrim_in3 trim_in3_src trim_in3 1k
Rtrim_in2 trim_in2_src trim_in2 1k
Rtrim_in1 trim_in1_src trim_in1 1k
Rtrim_in0 trim_in0_src trim_in0 1k
Rrange_in range_in_src range_in 1k

* input threshold at half of VCCD
AIN [clk rst_n en trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 range_in]
+ [clk_d rst_d en_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d range_in_d] logic_in
.model logic_in adc_bridge in_low={vccd/2} in_high={vccd/2}

* ortaf_ctrl in Icarus, ports in declaration order and vectors MSB first
* The adc_bridge and d_cosim each add their default 1 ns delay, so the outputs
* leave about 2 ns after the clock edge; the figures take the edges from the
* waveforms.
ACTRL [clk_d rst_d en_d trim_in4_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d range_in_d]
+ [ena_d trim4_d trim3_d trim2_d trim1_d trim0_d range_d ready_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ortaf_ctrl.vvp"]

* outputs at VCCD with 1 ns edges, each through 1 kohm into its pin; ENA uses the fixture's
AOUT [ena_d trim4_d trim3_d trim2_d trim1_d trim0_d range_d ready_d]
+ [ena_src trim4_src trim3_src trim2_src trim1_src trim0_src range_src ready_src] logic_out
.model logic_out dac_bridge out_low=0 out_high={vccd} t_rise=1n t_fall=1n
Rtrim4 trim4_src trim4 1k
Rtrim3 trim3_src trim3 1k
Rtrim2 trim2_src trim2 1k
Rtrim1 trim1_src trim1 1k
Rtrim0 trim0_src trim0 1k
Rrange range_src range 1k
Rready ready_src ready 1k

Vip inp_src 0 1.70
Vin inn_src 0 1.60

.save v(outp) v(outn) v(vcm) v(ena) v(ready) v(range) v(trim4) v(trim0) v(xdut.xl.xp) v(xdut.xl.xn)
.tran 10n 40u

.control
run
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2 - v(vcm)
let xcm = (v(xdut.xl.xp) + v(xdut.xl.xn))/2 - v(vcm)
meas tran cmerr avg vocm from=38u to=40u
let vcm_err_mv = abs(cmerr)*1000
echo "vcm_err_mv = $&vcm_err_mv"
write wake.raw vod vocm xcm v(ena) v(ready) v(range) v(trim4) v(trim0)
.endc
.end
