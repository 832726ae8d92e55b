# ORTAF enable logic

ortaf_ctrl (rtl/ortaf_ctrl.sv) turns the system's enable into the filter's ENA and tells the system when the output can be used. It sits in the 1.8 V domain and is built from sky130hd cells. en is asynchronous to clk, so it passes two synchroniser flops before a third register drives ENA. A 9-bit counter runs while ENA is high, and ready is raised 512 clock cycles after ENA rises. Both outputs come straight from flops that the reset clears.

## Pins

| pin | direction | description |
|---|---|---|
| clk | input | clock, up to 50 MHz |
| rst_n | input | reset, active low, asserted asynchronously, released in step with clk |
| en | input | enable request, asynchronous to clk |
| ENA | output | to the filter's ENA pin, high for active, low keeps ORTAF powered down |
| ready | output | high once the filter output has settled after ENA rose |

## Timing

| event | result |
|---|---|
| en rises | ENA rises on the third rising clk edge, counted from the first that samples en high (40 to 60 ns after en at 50 MHz) |
| ENA rises | ready rises exactly 512 clk cycles later (10.24 us at 50 MHz) |
| en falls | ENA and ready fall together on the third rising edge, counted from the first that samples en low, and the count restarts from zero |
| rst_n falls | ENA, ready, the synchroniser and the count are cleared at once, without a clock |

The worst wake-up to 1 % of the final output in the corner matrix of doc/corners.md is 6.97 us (ss_3v6_hot), and the specification allows 10 us. At 50 MHz the 512 cycles last 10.24 us, so ready holds for any part that meets the specification. A slower clock only lengthens the wait. Never run the block above 50 MHz, because the count would then end before a slow part has settled.

An en pulse that no rising edge samples is ignored. A pulse that some edges sample gives an ENA pulse of the same number of cycles, and ready rises only if ENA stays high for the whole count.

## Verification

The logic bench `signoff sim signoff/ortaf.toml logic --corner tt` runs scripts/logic_bench.py, which compiles both testbenches from source with `iverilog -g2012` and runs them with vvp. A missing tool, a compile or simulation error, or a log without its counts ends the bench with an error.

| testbench | what it checks | figure | result |
|---|---|---|---|
| benches/logic/ortaf_ctrl_tb.sv | ENA and ready on every falling clk edge against a separate reference model (benches/logic/ortaf_ctrl_model.sv), and the ENA to ready delay counted on its own, over directed sequences (short en pulses, en dropped during the count and just after ready, reset during the count with en held high, reset while ready) and 400 random segments from a fixed seed | logic.failures | 0 in 101,309 checks |
| benches/logic/ortaf_ctrl_reset_tb.sv | ENA and ready for x or z from power-up with clk and en unknown, in reset, after release, during a count and in a second reset | logic.unknowns | 0 in 268 samples |

The planted fault tests/faults/ready_early.patch ends the count one cycle short. Applied to a copy of the project, it gives 98 failures in the same bench run, so row logic_bench fails.

## Flow

flow/run_flow.sh (also `make flow`) takes ortaf_ctrl through the stock OpenROAD flow in $FLOW_HOME on the sky130hd platform, in build/flow, with flow/config.mk and flow/constraint.sdc. It times two corners in one run: slow (sky130_fd_sc_hd__ss_100C_1v60) and fast (sky130_fd_sc_hd__ff_n40C_1v95), with a 20 ns clock and 5 % early and late derates. The SDC is read again after clock tree synthesis, so timing repair works on propagated clocks. en is bounded to one period into its synchroniser and has no hold check. After the final report, flow/corner_slack.tcl writes the worst slack of each path group at each corner, and scripts/flow_figures.py reads it together with the flow's metrics. NUM_CORES sets the flow's threads (default 2), and the detailed router's seed is fixed.

| figure | slow | fast | row |
|---|---|---|---|
| worst setup slack (including recovery and the en bound) | 14.06 ns | 15.34 ns | flow_setup, 14.06 ns |
| worst hold slack (including removal) | 0.68 ns | 0.21 ns | flow_hold, 0.21 ns |
| routing DRC, antenna nets and pins, slew, capacitance, fanout, setup and hold violations, flow errors | | | flow_violations, 0 |

The block holds 13 flops among 63 logic cells, and 93 cells with the tap cells (702 um² in a 50 × 50 um core). These figures come from `signoff sim signoff/ortaf.toml flow --corner tt`, which took about 100 s on two cores.

## Wake-up with the logic in the loop

The wake bench (benches/wake.sp) runs ortaf_ctrl in ngspice's d_cosim from build/logic/ortaf_ctrl.vvp, which `make logic-sim` compiles and `make check` builds before sign-off. clk (50 MHz), rst_n and en come from sources at VCCD with 1 ns edges, each through 1 kΩ into an adc_bridge that switches at half of VCCD. ENA leaves through a dac_bridge at VCCD with 1 ns edges and reaches the filter's ENA pin through the fixture's 1 kΩ, and ready leaves the same way onto its own node. Note that the adc_bridge and d_cosim each add their default 1 ns of delay. The clock stops after 700 cycles (14 us), once ready has risen, because its edges set the time step.

scripts/wake_post.py takes the start of the wake-up from the ENA waveform at the pin, where it crosses half of its final level, and ready's edge the same way. ready_margin_us is the time from the output settling to within 1 % to the rising edge of ready, and the project's own row ready_margin holds it at 0 or more at every corner.

The corner matrix (`make corners`, doc/corners.md, run on 2026-12-25) ran this bench at all 29 corners, with the extracted core in all four transconductors and the other blocks as schematics.

| figure | tt | least | greatest |
|---|---|---|---|
| wake_us | 6.22 | 5.16 (ff_3v0_hot) | 6.97 (ss_3v6_hot) |
| ready_margin_us | 4.02 | 3.27 (ss_3v6_hot) | 5.08 (ff_3v0_hot) |
| vcm_err_mv | 0.18 | 0.05 (sf_3v6_hot) | 4.29 (fs_3v6_hot) |
