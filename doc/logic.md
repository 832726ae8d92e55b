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

The worst wake-up to 1 % of the final output in the corner matrix of doc/corners.md is 5.70 us in the 500 kHz range (ss_3v6_hot) and 7.23 us in the 1 MHz range (sf_3v6_cold), both at TRIM 16, and the mode bench's wake with RANGE asked high and TRIM 0 settles within 7.33 us at worst (tt). The specification allows 10 us. At 50 MHz the 512 cycles last 10.24 us, so ready holds for any part that meets the specification. A slower clock lengthens the wait for ready, and in the 1 MHz range it also delays the opening of the plates, as below. Never run the block above 50 MHz, because the count would then end before a slow part has settled.

RANGE is held low for the first 350 cycles of a wake because a range plate must only open while its node sits at VCM. A plate opened while X and Y are still parked at 0 V rides up to about 1.6 V, and closing it later shares charge that halves the node's voltage. The 1 MHz wake bench (wake_1m) times the common mode of X and of Y into 10 mV of VCM up to the rise of RANGE, and row range_open_1m holds RANGE after both at every locked corner. At code 16 and a 50 MHz clock the times from ENA, and the margin of the rise of RANGE after the later node, are these.

| corner | X within 10 mV | Y within 10 mV | margin of RANGE | output within 1 % |
|---|---|---|---|---|
| tt | 3.16 us | 3.77 us | 3.23 us | 7.12 us |
| ss_cold | 3.23 us | 3.82 us | 3.18 us | 4.87 us |
| ss_hot | 3.26 us | 3.64 us | 3.36 us | 4.51 us |
| ff_cold | 3.08 us | 3.85 us | 3.15 us | 7.22 us |
| ff_hot | 3.26 us | 3.78 us | 3.22 us | 5.07 us |

These come from the wake_1m runs of `make corners` of 2026-12-26 (every leaf block extracted), the run of doc/corners.md. Over its 29 corners the rise of RANGE comes at least 2.77 us after the later node (range_open_1m, ss_3v6_cold).

The output has settled in the 500 kHz range before the plates open. Where their opening moves the output by more than 1 %, as at tt and ff_cold, the 1 MHz wake ends just after RANGE rises; elsewhere it ends with the 500 kHz wake. ready comes at least 3.01 us after it over the 29 corners (ready_margin_1m, sf_3v6_cold). The wake at the lowest code in the 1 MHz range is the first segment of the mode bench below, which doesn't time X and Y.

The count is in cycles, and the wake benches run clk at 50 MHz alone. The 1 MHz range wakes within 10 us with that clock. At 35 MHz the wake fails, because RANGE itself rises 10.0 us after ENA, and at tt the opening of the plates moves the output by more than 1 %.

Holding RANGE low until ready instead would keep the filter in the 500 kHz range for the first 10.24 us, past the 10 us of a wake, and the change of RANGE at ready would then put ready another 512 cycles later.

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
| wake_us, 500 kHz | wake, at most 10 us | 4.94 | 4.86 | 4.50 | 4.57 | 5.07 |
| wake_us, 1 MHz | wake_1m, at most 10 us | 7.12 | 4.87 | 4.51 | 7.22 | 5.07 |
| vcm_err_mv, 500 kHz | startup, at most 50 mV | 0.60 | 2.88 | 2.58 | 3.50 | 0.15 |
| vcm_err_mv, 1 MHz | startup_1m, at most 50 mV | 0.68 | 5.75 | 4.25 | 5.11 | 0.75 |
| ready_margin_us, 500 kHz | ready_margin, at least 0 | 5.30 | 5.38 | 5.74 | 5.67 | 5.17 |
| ready_margin_us, 1 MHz | ready_margin_1m, at least 0 | 3.12 | 5.37 | 5.73 | 3.02 | 5.17 |
| open_margin_us, 1 MHz | range_open_1m, at least 0 | 3.23 | 3.18 | 3.36 | 3.15 | 3.22 |

These come from the wake and wake_1m runs of `make corners` of 2026-12-26, at TRIM 16 with every leaf block extracted; doc/corners.md gives all 29 corners. In the 1 MHz runs RANGE rose 7.00 us after ENA, as designed.

The mode bench starts powered down with range_in high and trim_in at 0, sets range_in low at 14.2 us (2 us after ready) and trim_in to 31 at 26.5 us (2 us after the next ready), and stops at 38 us, 1 us after its clock. The change times are the deck's parameters range_at, trim_at and stop. benches/scripts/mode_post.py takes each change where its pin crosses half of its swing (ENA rising, RANGE falling, TRIM0 rising). For each change it finds the later of the differential output within 1 % of its final value (the mean of the last 1 us before the next change) and the output common mode within 50 mV of VCM, and prints it as mode_us. mode_ready_margin_us is the time from that point to the last rise of ready before the next change, so a ready that stays high over a change gives a negative margin. A segment that ends outside its band, a ready that is low at the end of a segment, and a change vector without exactly one edge of its direction end the post script with an error.

| change | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| mode_us, wake with RANGE asked high and TRIM 0 | 7.33 | 6.21 | 7.17 | 7.28 | 7.12 |
| mode_us, RANGE low | 0 | 0 | 0 | 0 | 0 |
| mode_us, TRIM 31 | 0.31 | 0.08 | 0.44 | 0.20 | 0.36 |
| mode_ready_margin_us, wake | 2.91 | 4.03 | 3.07 | 2.96 | 3.12 |
| mode_ready_margin_us, RANGE low | 10.24 | 10.24 | 10.24 | 10.24 | 10.24 |
| mode_ready_margin_us, TRIM 31 | 9.93 | 10.16 | 9.80 | 10.04 | 9.88 |

These come from the mode runs of `make corners` of 2026-12-26, with every leaf block extracted; doc/corners.md gives the worst of the three changes at all 29 corners. At tt the run holds 40,697 time points for the 38 us.

The fall of RANGE leaves the output within 1 % at all five corners, so it gives 0 us. The change of TRIM to 31 moves the output out of its band, and it settles again within 0.44 us. A run cut short before the last ready (`signoff sim signoff/ortaf.toml mode --corner tt --at stop=30u`, made on an earlier netlist with only the core extracted) ended with the error "change 3 at 26.5682 us: ready is low at 30 us", so rows mode and mode_ready_margin fail on it, as they must. No run on the transistors has made a segment that does not settle before the next change; tests/test_mode_post.py makes that case from written waveforms.
