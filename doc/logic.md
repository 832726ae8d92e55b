# ORTAF enable and mode logic

ortaf_ctrl (rtl/ortaf_ctrl.sv) turns the system's enable and mode registers into the filter's ENA, TRIM[4:0] and RANGE, and tells the system when the output can be used. It sits in the 1.8 V domain and is built from sky130hd cells. en, trim_in and range_in are asynchronous to clk. en passes two synchroniser flops before a third register drives ENA. The six code bits pass two synchroniser flops each and a third stage, and a code is taken only when the second and third stages agree, so bits that change a few nanoseconds apart never reach TRIM or RANGE as a code that nobody asked for. A 9-bit counter runs while ENA is high, and ready is raised 512 clock cycles after ENA rises or after the last change of the code. Every output comes straight from a flop with a reset value.

## Pins

| pin | direction | description |
|---|---|---|
| clk | input | clock, up to 50 MHz |
| rst_n | input | reset, active low, asserted asynchronously, released in step with clk |
| en | input | enable request, asynchronous to clk |
| trim_in[4:0] | input | f0 trim code from the system's register, asynchronous to clk |
| range_in | input | range request, low for 500 kHz and high for 1 MHz, asynchronous to clk |
| ENA | output | to the filter's ENA pin, high for active, low keeps ORTAF powered down |
| TRIM[4:0] | output | to the filter's TRIM pins, 16 after reset |
| RANGE | output | to the filter's RANGE pin, low after reset |
| ready | output | high once the filter output has settled after a wake or a code change |

## Wake-up

| event | result |
|---|---|
| en rises | ENA rises on the third rising clk edge, counted from the first that samples en high (40 to 60 ns after en at 50 MHz) |
| ENA rises | the count starts, RANGE stays low |
| 350 cycles after ENA (7.0 us at 50 MHz) | RANGE takes the requested range |
| 512 cycles after ENA (10.24 us at 50 MHz) | ready rises |
| en falls | ENA, RANGE and ready fall together on the third rising edge, counted from the first that samples en low, and the count restarts from zero |
| rst_n falls | ENA, RANGE and ready low, TRIM at 16, the synchronisers and the count cleared at once, without a clock |

The worst wake-up to 1 % of the final output in the corner matrix of doc/corners.md is 6.97 us (ss_3v6_hot), and the specification allows 10 us. At 50 MHz the 512 cycles last 10.24 us, so ready holds for any part that meets the specification. A slower clock only lengthens the wait. Never run the block above 50 MHz, because the count would then end before a slow part has settled.

RANGE is held low for the first 350 cycles of a wake because a range plate must only open while its node sits at VCM. A plate opened while X and Y are still parked at 0 V rides up to about 1.6 V, and closing it later shares charge that halves the node's voltage. The 1 MHz wake bench (wake_1m) times the common mode of X and of Y into 10 mV of VCM up to the rise of RANGE, and row range_open_1m holds RANGE after both at every locked corner. At code 16 the times from ENA, and the margin of the rise of RANGE after the later node, are these.

| corner | X within 10 mV | Y within 10 mV | margin of RANGE | output within 1 % |
|---|---|---|---|---|
| tt | 4.42 us | 5.01 us | 1.99 us | 6.22 us |
| ss_cold | 4.76 us | 5.33 us | 1.67 us | 6.41 us |
| ss_hot | 4.63 us | 4.96 us | 2.04 us | 5.86 us |
| ff_cold | 4.25 us | 5.04 us | 1.96 us | 5.79 us |
| ff_hot | 4.21 us | 4.78 us | 2.22 us | 6.08 us |

The 7.0 us of the range count leave about a third more time than the latest of these (Y at ss_cold) for the slower wake at the lowest code, which `signoff sim signoff/ortaf.toml wake_1m --corner C --at trim=0` checks once the trim DAC acts. Note that the count is in cycles, so RANGE opens within the 10 us of a wake only with clk at 35 MHz or more. The output has also settled in the 500 kHz range before the plates open, so the 1 MHz wake ends at about the time of the 500 kHz wake and ready still comes after it. Holding RANGE low until ready instead would keep the filter in the 500 kHz range for the first 10.24 us, past the 10 us of a wake, and the change of RANGE at ready would then put ready another 512 cycles later.

## Mode changes

A new code is taken on the fourth rising clk edge, counted from the first that samples it, if the first two edges that sample it agree (60 to 80 ns after the change at 50 MHz). A code that changes again within one cycle is never taken.

| state | TRIM | RANGE | ready |
|---|---|---|---|
| disabled (ENA low) | follows the taken code, so a wake starts at the code asked for | low, so every plate is tied to VSSA while X and Y are parked | low |
| in the first 350 cycles after ENA | follows the taken code | low | low |
| later in the count, or ready | follows the taken code | the taken range | high 512 cycles after ENA or after the last change |

A change of the taken code while ENA is high drops ready on the edge that takes it, which also moves TRIM, and RANGE once the plates may open. ready rises again 512 cycles later, because the filter settles again after it. A change before RANGE has opened also restarts the 350-cycle range count, which only delays the plates. A change while disabled moves TRIM and nothing else, since the trim DAC is parked in power-down at any code.

## Verification

The logic bench `signoff sim signoff/ortaf.toml logic --corner tt` runs benches/scripts/logic_bench.py, which compiles both testbenches from source with `iverilog -g2012` and runs them with vvp. A missing tool, a compile or simulation error, or a log without its counts ends the bench with an error.

| testbench | what it checks | figure | result |
|---|---|---|---|
| benches/logic/ortaf_ctrl_tb.sv | ENA, TRIM, RANGE and ready on every falling clk edge against a separate reference model (benches/logic/ortaf_ctrl_model.sv), and on its own the delay of ready after ENA and after each TRIM change, of ready after each RANGE edge, and of RANGE after ENA. Directed sequences: short en pulses, en dropped during the count and just after ready, reset during the count and while ready, code changes while disabled, during the count before and after RANGE opens, while ready, on the edges around the rise of ENA and just before ready, together with the fall of en and during reset, a code glitch shorter than a cycle and bits changed a few ns apart. Then 600 random segments from a fixed seed | logic.failures | 0 in 155,174 checks |
| benches/logic/ortaf_ctrl_reset_tb.sv | ENA, TRIM, RANGE and ready for x or z from power-up with clk, en and the code unknown, in reset, after release, during a count and in a second reset | logic.unknowns | 0 in 1,736 samples |

The planted faults are applied to a copy of the project by signoff, and both make row logic_bench fail. The figures below come from `signoff sim signoff/ortaf.toml logic --corner tt` on a patched copy.

| fault | slip | logic.failures |
|---|---|---|
| tests/faults/ready_early.patch | the count ends one cycle short | 168 |
| tests/faults/ready_over_trim.patch | the change test looks at the range alone, so ready stays high over a TRIM change | 17,651 |

## Flow

flow/run_flow.sh (also `make flow`) takes ortaf_ctrl through the stock OpenROAD flow in $FLOW_HOME on the sky130hd platform, in build/flow, with flow/config.mk and flow/constraint.sdc. It times two corners in one run: slow (sky130_fd_sc_hd__ss_100C_1v60) and fast (sky130_fd_sc_hd__ff_n40C_1v95), with a 20 ns clock and 5 % early and late derates. The SDC is read again after clock tree synthesis, so timing repair works on propagated clocks. en, trim_in and range_in are bounded to one period into their synchronisers and have no hold check. After the final report, flow/corner_slack.tcl writes the worst slack of each path group at each corner, and benches/scripts/flow_figures.py reads it together with the flow's metrics. NUM_CORES sets the flow's threads (default 2), and the detailed router's seed is fixed.

| figure | slow | fast | row |
|---|---|---|---|
| worst setup slack (including recovery and the input bounds) | 13.60 ns | 15.20 ns | flow_setup, 13.60 ns |
| worst hold slack (including removal) | 0.68 ns | 0.21 ns | flow_hold, 0.21 ns |
| routing DRC, antenna nets and pins, slew, capacitance, fanout, setup and hold violations, flow errors | | | flow_violations, 0 |

The block holds 39 flops among 163 cells with the tap cells (1,868 um² in a 50 × 50 um core). These figures come from `signoff sim signoff/ortaf.toml flow --out /tmp/logic-runs/flow`, which took 92 s on two cores.

## Benches with the logic in the loop

The wake and mode benches (benches/wake.sp, benches/mode.sp) run ortaf_ctrl in ngspice's d_cosim from build/logic/ortaf_ctrl.vvp, which `make logic-sim` compiles and `make check` builds before sign-off. clk (50 MHz), rst_n, en, trim_in and range_in come from sources at VCCD with 1 ns edges, each through 1 kΩ into an adc_bridge that switches at half of VCCD. ENA, TRIM, RANGE and ready leave through a dac_bridge at VCCD with 1 ns edges and reach their pins through 1 kΩ each (ENA through the fixture's), and ready reaches its own node. d_cosim takes the module's ports in their declared order, with vectors MSB first. Note that the adc_bridge and d_cosim each add their default 1 ns of delay. The clock stops once the last ready has risen, because its edges set the time step.

The wake bench holds trim_in and range_in at the deck's `.param trim=16 range=0`, and bench wake_1m runs the same deck with its rows at range 1. benches/scripts/wake_post.py takes the start of the wake-up from the ENA waveform at the pin, where it crosses half of its final level, and ready's edge the same way. ready_margin_us is the time from the output settling to within 1 % to the rising edge of ready. In wake_1m it also prints vcm_us_x and vcm_us_y, the time from ENA after which the common mode of X and of Y stays within 10 mV of VCM up to the rise of RANGE, and open_margin_us, the time from the later of the two to that rise.

| figure | row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| wake_us, 500 kHz | wake, at most 10 us | 6.22 | | 5.86 | 5.79 | |
| wake_us, 1 MHz | wake_1m, at most 10 us | 6.22 | 6.41 | 5.86 | 5.79 | 6.08 |
| vcm_err_mv, 500 kHz | startup, at most 50 mV | 0.18 | | 2.40 | 1.84 | |
| vcm_err_mv, 1 MHz | startup_1m, at most 50 mV | 0.18 | 0.93 | 2.40 | 1.84 | 0.51 |
| ready_margin_us, 500 kHz | ready_margin, at least 0 | 4.02 | | 4.38 | 4.45 | |
| ready_margin_us, 1 MHz | ready_margin_1m, at least 0 | 4.02 | 3.83 | 4.38 | 4.45 | 4.16 |
| open_margin_us, 1 MHz | range_open_1m, at least 0 | 1.99 | 1.67 | 2.04 | 1.96 | 2.22 |

These come from `signoff sim signoff/ortaf.toml wake --corner C` and `signoff sim signoff/ortaf.toml wake_1m --corner C`, with the extracted core in all four transconductors and the other blocks as schematics. The wake_1m figures at ss_hot and ff_cold come from runs made before open_margin_us was added, whose raw files were read again by the present post script. The 500 kHz wake was not run at ss_cold and ff_hot with this deck. The TRIM and RANGE pins reach the bias block but do not act inside it yet, so both ranges give the same figures here. In the 1 MHz runs RANGE rose 7.00 us after ENA, as designed.

The mode bench starts powered down with range_in high and trim_in at 0, sets range_in low at 14.2 us (2 us after ready) and trim_in to 31 at 26.5 us (2 us after the next ready), and stops at 38 us, 1 us after its clock. The change times are the deck's parameters range_at, trim_at and stop. benches/scripts/mode_post.py takes each change where its pin crosses half of its swing (ENA rising, RANGE falling, TRIM0 rising). For each change it finds the later of the differential output within 1 % of its final value (the mean of the last 1 us before the next change) and the output common mode within 50 mV of VCM, and prints it as mode_us. mode_ready_margin_us is the time from that point to the last rise of ready before the next change, so a ready that stays high over a change gives a negative margin. A segment that ends outside its band, a ready that is low at the end of a segment, and a change vector without exactly one edge of its direction end the post script with an error.

| change | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| mode_us, wake with RANGE asked high and TRIM 0 | 6.22 | 6.41 | 5.86 | 5.79 | 6.08 |
| mode_us, RANGE low | 0 | 0 | 0 | 0 | 0 |
| mode_us, TRIM 31 | 0 | 0 | 0 | 0 | 0 |
| mode_ready_margin_us, wake | 4.02 | 3.83 | 4.38 | 4.45 | 4.16 |
| mode_ready_margin_us, RANGE low | 10.24 | 10.24 | 10.24 | 10.24 | 10.24 |
| mode_ready_margin_us, TRIM 31 | 10.24 | 10.24 | 10.24 | 10.24 | 10.24 |

These come from `signoff sim signoff/ortaf.toml mode --corner C` (extracted core, other blocks as schematics). At tt its ngspice run took 117 s for the 38 us, with 40,568 time points, while other runs shared the machine.

Until the trim DAC and the range switches act, a mode change does not move the output, so the two changes give 0 us and the mode rows can't fail on the filter yet. They must be run again once both blocks are in. A short run (`signoff sim signoff/ortaf.toml mode --corner tt --at stop=30u`) ends with the error "change 3 at 26.5682 us: ready is low at 30 us", so rows mode and mode_ready_margin fail on it, as they must. A segment that does not settle can't be made on the transistors here, because RANGE can't open before the wake has settled and the later changes move nothing. That case is covered by the post script's tests alone.
