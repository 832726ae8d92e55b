# ORTAF design notes

Each entry is a failure met while designing, with its cause and the fix that went in. Figures are from schematic runs of `signoff sim signoff/ortaf.toml BENCH --corner CORNER` on 2026-12-24.

## Pull-up length outside the model range

The power-down pull-up in ortaf_bias was drawn as four pfets of L = 25 um. The kit's g5v0d10v5 models are binned up to L = 20 um, so ngspice found no model and every bench stopped. The pull-up is now five devices of L = 20 um in series, which keeps it as weak as before.

## Square-law cell short of current

With MA at its square-law width of 1.5 um, the gm_dc bench at tt gave 74 % of the wanted added tail current at V1−V2 = 0.5 V and 44 % at 0.25 V, and G fell by 11 % at full scale. The square law ignores mobility degradation and the cell's weak-inversion start. MA was widened until the added current matched at 0.5 V (1.8 um, later 1.7 um with the keeper below).

## Cell cascode with its body at the source

The cell cascode first had its body tied to its source. Without body effect its source rose to 1.75 V, well above the 1.2 V of the pair's drains, so MA saw a different drain voltage from the pair. Its body is now at VSSA, like the output cascodes on the same vbc line.

## Common-mode loop read with the other loop open

The first cmfb bench broke X's loop while Y's probe held Y's source gates at AC ground, so both common-mode loops were open at once. The X and Y common modes couple through the pairs' tails (X up lowers Y through G2, Y down raises X through G4), and with both loops open this positive loop has gain above one. The X loop then started at −177° and the post script rejected it. The bench now keeps the other node's loop closed while it measures one node, and then gave 74° on X and 64° on Y at tt.

## Q of 0.77 with arrays counted alone

The first arrays were counted from the ideal biquad with C1 = 2·C2 on the array values. The ac bench gave Q = 0.77 and a natural frequency of 449 kHz. The Y node carries the 2 pF ADC load through its gate and the gates of G3, G4 and two CMFBs, so its capacitance is well above the array's. The arrays were recounted from the measured Q and natural frequency (now 105 units on X and 33 on Y per side), which gives Q = 0.71 and f0 = 485 kHz at tt.

## Late turn-on of the square-law cells at ss_cold

THD at ss_cold was −35.5 dBc, with the 3rd to 9th harmonics all near −42 dBc. The output showed a 50 mV step each half period near 0.3 V differential. An off cell lets n1 fall to its source, and n1 carries about 1 pF of gates (cell tail, transfer and copy devices). When V1−V2 rises again, the cell's turn-on current is a few nA, so n1 takes microseconds to reach the cell tail's threshold and the cell then snaps on. A fixed 0.5 uA sink on the cell's source helped only to −44 dBc. A 0.5 uA keeper from vbp into n1 keeps every cell conducting, which gives −56 dBc at ss_cold and −61 dBc at tt, with MA narrowed to 1.7 um for the keeper's share of the tail.

## Transconductor bench sign

The gm_dc bench first took G as d(ip − in)/dVd and stopped on a negative value. inp drives the pair device on dn, so a positive V1−V2 raises in, and G is d(in − ip)/dVd.

## Power-down current set by leakage

With ENA low from t = 0, the filter drew 492 uA at tt, from `signoff sim signoff/ortaf.toml supply --corner tt` on a copy of the supply bench that held ENA low for the first 100 us. The inputs of G2 to G4 are parked at VSSA, so nothing drove the square-law cells' tail gates n1 and n2. PMOS leakage lifted them until the cell tail, transfer and copy devices conducted fully. The supply bench had disabled an active filter and measured 30 us later, while n1 still held its active charge, so it read 0.45 uA. Each cell now has an NMOS park on n and a PMOS park on c, and each transconductor parks its copy line at VDDA, all driven by pd and pdb from the bias block. The supply bench starts powered down, and row ipd judges the three powered-down states. At tt the powered-down start now reads 0.25 nA, and at ff_hot 1.2 nA from the start and 3.5 nA after an active phase (schematic, same bench). With the park of n1 left out, ff_hot reads 563 uA.

## Square-law cancellation drifting with temperature

The gm_dc sweep, now with the core loaded by its own output stage and CMFB, gave an added tail current at V1−V2 = 0.5 V of 0.70 to 0.84 of the wanted K/4·(V1−V2)² at the hot corners of make corners and 1.04 to 1.09 at the cold ones, and 0.43 to 0.52 at 0.25 V when hot. The operating point at ss_hot showed the cause. Near zero input, MB's drain n1 sat only 30 mV above its source s1, because at 85 °C the cell tail's threshold is low and MB's gate-source voltage at 0.8 uA is small. MB ran in the linear region, so the cell turned on late and the square law was lost at small inputs. A 0.1 uA keeper made it worse (0.37 at 0.25 V at sf_lv_hot), and a narrower cell tail raised n1 too little (0.46 at 0.25 V).

The keeper was raised from 0.5 uA to 4 uA, which keeps MB saturated at every corner. The keeper is drawn at the vbp diode's L of 4 um, since at L = 8 um its current moved against the diode's over the corners. With the keeper at 4 uA, MA was set to 1.6 um from THD at all 29 corners (worst −55.0 dBc at ss_lv_cold_rclow, against −54.4 dBc at 1.55 um and −52.5 dBc at 1.5 um at the five corners of the lock).

The keepers' standing current also flows in the transfer devices, so the pair's tail at zero input rose from 22 to 30 uA and f0 at tt from 485 to 578 kHz. Cutting IB to hold G instead cost the pair its range (−44.5 dBc at ss_cold with IB at 12.5 uA), so IB stays at 20 uA and the arrays were recounted to 126 units per side on X and 45 on Y, which gives f0 of 484.7 kHz and Q of 0.707 at tt. Figures are from the schematic, `signoff sim` of gm_dc, thd and ac on a matrix configuration with the 29 corners.

## Finger width of the kit's device generator

The first drawing of the core was 257 µm tall. The kit's Magic generator takes w as the width of one finger, so the tail M8 (160 µm in 8 fingers) and the cell cascodes MC1 and MC2 (40 µm in 2) came out with 160 µm and 40 µm fingers, eight and two times too wide. The drawing script now passes W/nf to the generator, and LVS compares the total width with the schematic.

## Deep n-wells too close

The three isolated p-wells were first placed 5.4 µm apart, measured between their deep n-wells. KLayout's deck (dnwell.2) and Magic's full rules (dnwell.3) both require 6.3 µm, and `signoff run signoff/ortaf_gm_core.toml --only drc` failed on both gaps. The wells are now 6.5 µm apart.

## Power-down current taken for a missing prefix

Once the cells' gates were parked, the supply bench gave 1 to 4 nA in power-down at tt and ff_hot, on the schematic and on the extracted core alike. signoff read 0.0019 µA against the 2 µA limit as a figure printed without its prefix, so row ipd failed on a sound design and the park fault could not be caught. The supply bench now lists ipd_ua as printed, which `signoff run signoff/ortaf.toml --only faults` then confirmed: row ipd met at 0.0019 µA on the clean copy, and 237 µA with the park of n1 left out.

## DC gain lost to impact ionization at 3.6 V

The corner matrix gave a DC gain of −0.17 to −0.20 dB at ss with a 3.6 V supply and about −0.01 dB at 3.0 V. The gm_ac bench put each transconductor's output resistance at 3.6 MΩ at ss_3v6_hot_rclow, against 584 MΩ at tt. Two causes were found. The output sources had only 10 mV beyond their saturation voltage with the low resistor corner, and the PMOS cascodes, at L = 2 µm with 1.3 V across them, drew 147 nA of substrate current that changed by 0.6 µS per volt of output. The vbcp resistors went from L = 42 to 50 µm, which raises the drop to about 0.7 V, and the PMOS cascodes from 80/2 to 160/4 µm. The output resistance is now 784 MΩ at that corner, and the DC gain −0.002 dB (schematic, `signoff sim matrix/ortaf_matrix.toml ac gm_ac --corner ss_3v6_hot_rclow`).

## Common-mode loop of X starting at −|L|

After the PMOS cascodes were lengthened, the cmfb post script stopped at fs_3v0_hot and fs_3v6_hot of the corner matrix: the X loop started at −153° at 100 Hz, which it takes for an inverted feedback sign. Swept from 10 mHz, the X loop starts at −180° at every corner (83 dB at tt), rises to −90° above about 30 Hz and crosses unity near 800 kHz at −104°. With its own loop broken, X has almost no common-mode conductance, and the path X to Y to X (through G2, the Y loop and G4) is a positive loop with a DC gain above one. The broken loop therefore has a real right-half-plane pole, and the closed loop is stable because L encircles −1 once counter-clockwise, which it does at every corner since the margin at crossover is positive. An inverted sign would lead by 90° where |L| falls to 1, while this loop lags by 90°. The post script now tells the two apart in that band and takes the phase from −180°, and the bench sweeps from 10 mHz. X then gives 75.5° at tt and 66.8° at fs_3v0_hot (extracted core, `signoff sim matrix/ortaf_matrix.toml cmfb`).

## Cell ratio at each corner

These are the added tail current over K/4·(V1−V2)² at 0.25 V and 0.5 V, the core's linearity error over ±0.5 V in percent of full scale (gm_dc), and the filter's THD at 50 kHz and 1 Vppd (thd), at code 16 and each corner of `make corners` on 2026-12-25 (the run on the final netlist, with the trim DAC and the 56/2 µm cell tails), with the extracted core in all four transconductors. They were copied from that run's values, which doc/corners.md also holds. K is the pair's own, from its G and tail current at zero input. The cells add between 0.84 and 1.11 of what the square law asks for at 0.5 V: more than one at the cold corners and less at the hot sf, ff and tt corners. The sizes were chosen for the best worst-case THD over the corners, not for a ratio of one, and THD at the five corners of the lock was worse with MA at 1.5 µm (worst −52.5 dBc, an earlier run), which adds less. The plan's budget of ±1 % for the linearity is missed at 7 of the 29 corners (worst 1.80 % at sf_3v0_hot), and the ratio's band of 0.9 to 1.1 at 6, while THD meets −50 dBc at all of them (worst −54.3 dBc at sf_3v0_hot).

| corner | ratio at 0.25 V | ratio at 0.5 V | linearity over ±0.5 V | THD |
|---|---|---|---|---|
| tt | 1.166 | 1.089 | 0.69 % | -64.2 dBc |
| ss_cold | 1.127 | 1.025 | 0.34 % | -59.7 dBc |
| ss_hot | 1.003 | 1.010 | 0.22 % | -67.8 dBc |
| ff_cold | 1.216 | 1.111 | 1.56 % | -62.3 dBc |
| ff_hot | 0.871 | 0.968 | 0.67 % | -67.3 dBc |
| tt_3v0_cold | 1.169 | 1.063 | 0.81 % | -64.2 dBc |
| tt_3v0_hot | 0.936 | 0.992 | 0.43 % | -70.4 dBc |
| tt_3v6_cold | 1.175 | 1.074 | 0.98 % | -65.2 dBc |
| tt_3v6_hot | 0.946 | 0.999 | 0.35 % | -72.5 dBc |
| ss_3v6_cold | 1.132 | 1.038 | 0.41 % | -62.3 dBc |
| ss_3v6_hot | 1.012 | 1.016 | 0.15 % | -69.3 dBc |
| ff_3v0_cold | 1.210 | 1.102 | 1.43 % | -62.7 dBc |
| ff_3v0_hot | 0.861 | 0.961 | 0.77 % | -65.7 dBc |
| sf_3v0_cold | 1.169 | 1.054 | 0.67 % | -62.6 dBc |
| sf_3v0_hot | 0.722 | 0.844 | 1.80 % | -54.3 dBc |
| sf_3v6_cold | 1.174 | 1.075 | 0.92 % | -64.1 dBc |
| sf_3v6_hot | 0.731 | 0.852 | 1.67 % | -55.1 dBc |
| fs_3v0_cold | 1.157 | 1.069 | 0.93 % | -65.5 dBc |
| fs_3v0_hot | 1.132 | 1.086 | 0.43 % | -66.7 dBc |
| fs_3v6_cold | 1.162 | 1.077 | 1.06 % | -65.8 dBc |
| fs_3v6_hot | 1.138 | 1.091 | 0.48 % | -66.8 dBc |
| ss_cold_rclow | 1.127 | 1.025 | 0.34 % | -61.9 dBc |
| ss_hot_rclow | 1.003 | 1.010 | 0.22 % | -69.1 dBc |
| ss_3v6_cold_rclow | 1.132 | 1.038 | 0.41 % | -64.1 dBc |
| ss_3v6_hot_rclow | 1.012 | 1.016 | 0.15 % | -69.8 dBc |
| ff_cold_rchigh | 1.216 | 1.111 | 1.56 % | -59.9 dBc |
| ff_hot_rchigh | 0.871 | 0.968 | 0.67 % | -64.7 dBc |
| ff_3v0_cold_rchigh | 1.210 | 1.102 | 1.43 % | -60.3 dBc |
| ff_3v0_hot_rchigh | 0.861 | 0.961 | 0.77 % | -63.0 dBc |

## CMFB probe too large for some mismatch samples

With the sweep from 10 mHz, two of the 20 mismatch samples of `make mc` (3 and 6) gave an X loop whose phase jumped by up to 180° from one point to the next above 30 kHz, and the post script refused them. The probe drove the source gates through 1 F and returned into copies of the gates through 1 F, whose admittance of about 6·10⁶ S at 1 MHz stood beside gate nodes of a few fF, so the AC solution lost its precision in some samples. The probe now uses 1 uF, still some seven orders of magnitude below the impedance of the gate nodes at 10 mHz, and every sample gives a smooth loop (63.4° to 75.7°, `signoff sim matrix/ortaf_mc.toml cmfb --corner tt --samples 20`). The nominal margins did not move (75.5° and 63.7° at tt).

## Wake bench slowed by the logic clock

With ENA taken from ortaf_ctrl in d_cosim, the wake bench at tt took 125 s against 10 s with the former ENA source (`signoff sim signoff/ortaf.toml wake --corner tt`). Every clock edge is a breakpoint of its source and an event at the adc_bridge, so the 50 MHz clock set the time step over the whole 40 us run. The clock now stops low after 700 cycles (14 us), about 90 cycles after ready rises, and the run takes 45 s with the same figures (6.2216 us, 4.0184 us and 0.175 mV).

## Model's static curve past the pair's range

The model bench first fitted one odd polynomial to the transconductor's DC sweep over ±0.7 V, the peak of the largest THD amplitude (1.4 Vppd). At tt the 9th order still departed from the sweep by 0.19 % of G·0.7 V, and at ff_cold the 11th order by 0.6 %, so the bench stopped (`signoff sim signoff/ortaf.toml model --corner ff_cold`). The incremental G at ff_cold is flat to 2 % up to 0.45 V but 4.8 times its small-signal value at 0.7 V, where the pair leaves its range and the cells go on adding tail current, and no single polynomial follows both. The small-signal G now comes from a fit over ±0.12 V, and each THD amplitude gets its own fit over 1.1 times its peak, of the lowest order that stays within 0.05 % of G times the span, or within 2 % of the curve's own departure from a straight line. An amplitude that no order up to 13 can follow is listed as not solved, and the 1 Vppd figure of the bench is an error exit instead.

## Model's static curve with mismatch

In the first mismatch run of the model bench (`signoff sim signoff/ortaf.toml model --corner tt --samples 2`), sample 2 stopped because the odd polynomial departed by 0.057 % over ±0.6 V. Mismatch between the pair and the cells makes the curve asymmetric about its offset (1.3 mV and 0.23 mV in the two samples), which odd terms can't follow. The fit now holds every power up to its order, so even terms appear with mismatch and stay near zero otherwise.

## Model bench's DC sweep under signoff

The block deck took 2.5 s when ngspice ran it alone and 35 s inside `signoff sim`, whose ngspice start-up file sets HSPICE compatibility (`set ngbehavior=hsa`). There every point of the 361-point DC sweep of the transconductor needed dynamic gmin stepping. With the netlist of the trim and the 1 MHz range, the sweep alone took 233 s at tt (ngspice on a copy of the deck, with signoff's start-up lines), and the planted fault vbn_diode_short, which runs the model bench at five corners, made up most of the 825 s of the faults check in CI. Raising the DC iteration limit (`option itl2=500`) made it worse: the whole bench took 11 minutes at tt on one core (`signoff sim signoff/ortaf.toml model --corner tt -j 1`), as each point spent 500 iterations before the gmin stepping.

The cause was found by taking parts out of a copy of the sweep, run by ngspice with the same start-up lines. Without the noise copy (a third transconductor whose outputs are held only by 1 Mohm loads), 153 of the 361 points needed gmin stepping instead of all of them; without the HSPICE mode, 3 did. The deck now lowers the noise copy's loads to 1 kohm for the sweep and restores them after it; the noise run comes before and reads nothing of the sweep. The sweep of that copy took 34 s against 233 s, and its currents moved by at most 4 pA of 42 uA. The whole model bench at tt now takes 46 s, with f0_err_pct 0.1526 % (was 0.1528 %), THD −66.50 dBc (was −66.55 dBc) and G unchanged at 57.81 uA/V. doc/model.md and doc/model.json come from `make model` on the bench before this change, and the datasheet quotes them; the tt figures above are the size of the difference.

## Planted model fault that moved nothing

The model's planted fault was first a pair of PMOS output cascodes drawn at L = 0.5 µm, meant to lower the output resistance until the model's DC gain left ±0.3 dB. On a patched copy at ff_cold (`signoff sim signoff/ortaf.toml model --corner ff_cold`), the fitted output conductance rose from 0.94 to 5.6 nS per side, and the model's DC gain moved only from −0.0002 to −0.0014 dB, because G is still over 6000 times the conductance on each node. The DC gain falls by 0.3 dB only at about 1 µS per side, which no single mis-sized device of the output stage gives while its cascodes still work. A level diode of the bias block drawn ten times too wide was tried next: it took the model's THD at ss_hot from −71.9 to −51.7 dBc, still within the −40 dBc limit, and changed nothing at ss_cold. The fault is now the vbn diode at L = 4 µm, which brought the model's f0 at ss_hot to 300.5 kHz (transistors 300.8 kHz) before the trim was added, out of the 330 to 760 kHz window, and row model_f0_range catches it (305.6 kHz in the clean-clone CI run of 2026-12-25).

## Input common-mode floor set by the cell tails

With the input common mode and VCM both at 1.55 V, THD at 50 kHz and 1 Vppd was −44.0 dBc at ss_cold, and with the input alone at 1.5 V it was −27.7 dBc (`signoff sim signoff/ortaf.toml thd --corner ss_cold --schematic --at vicm=1.55 --at vcmref=1.55`, and `--at vicm=1.5`). An operating point of G1 at ss_cold with a DC input of 0.5 V about 1.5 V, the peak of the tone, showed the cause. Near balance every device is saturated, with the common source t at 0.20 V against 0.10 V of saturation voltage on the tail M8. At the peak the active cell's MA carries 5.8 uA with 0.57 V of overdrive (MA takes about 1.45 times V1−V2 of overdrive, from the cell's ratio of MB to MA), so its source s1 falls to 0.07 V. The cell tail MT1, then 28/4 µm at 0.21 V of saturation voltage, ran deep in its linear region. The cell loop raised n1 until MT1 passed its current, so the transfer device MX1 on the same gate carried 25.8 uA against MT1's 15.7 uA, the added tail current overshot, and G rose at the peaks. t itself fell to 0.14 V, where M8 and MX1 were at the edge of saturation.

The cell tail, transfer and copy devices are now 56/2 µm (W/L four times larger, the same gate area and so the same load on n1). Their saturation voltage at 16 uA is 0.09 V. THD with both common modes at 1.55 V is now −63.5, −53.0, −69.2, −56.7 and −69.6 dBc at tt, ss_cold, ss_hot, ff_cold and ff_hot, on the extracted core (`signoff sim signoff/ortaf.toml thd --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vicm=1.55 --at vcmref=1.55`), and own row thd_cm_low holds it to −40 dBc at every locked corner. At 1.65 V, THD on the schematic moved from −62.8, −62.3, −66.4, −59.5 and −64.6 dBc to −64.3, −58.6, −66.2, −61.7 and −67.6 dBc at the same corners. With the input alone at 1.5 V, ss_cold still gives −32.2 dBc (schematic), because s1 at the peak stays near 0.07 V whatever the tail's size: the low edge moves with MA's peak overdrive, which only a larger ratio of MB to MA would reduce.

The high edge is set by the pair and the cells' drains, which the cascodes hold near 1.2 V. At tt with the input at 2.0 V and the same 0.5 V peak, the pair device that carries 33 uA has 0.49 V across it against 0.61 V of saturation voltage, and the active cell's MA 0.56 V against 0.62 V (operating point on the schematic).

The shorter devices brought the stubs of one net from both sides of the tail row's channel to 0.115 µm apart on one metal3 track, which both DRC decks counted as a metal2 spacing violation. scripts/draw_core.py now closes gaps of less than the spacing within each net's metal2 before it checks the clearance between nets.

## Range plates opened on an estimate

The first range count of ortaf_ctrl was 300 cycles (6.0 us), from an estimate that X and Y reach VCM about 4.5 us after ENA. The wake bench with the common mode of X and Y saved (`signoff sim signoff/ortaf.toml wake --corner C` at the five locked corners, extracted core, other blocks as schematics) put Y within 10 mV of VCM only 5.32 us after ENA at ss_cold, and X at 4.76 us. That left 0.7 us at code 16 and nothing for the slower wake at the lowest code. The count is now 350 cycles (7.0 us), and the 1 MHz wake bench times both nodes against the rise of RANGE in row range_open_1m.

## Icarus warning on part-selects in always_comb

`iverilog -g2012 -Wall` printed "sorry: constant selects in always_* processes are not fully supported" for code_last[4:0] and code_last[5] inside an always_comb block, and made the block sensitive to the whole vector. The simulation was right, but the warning filled every compile log. The next-state terms of ortaf_ctrl are now continuous assignments.

## Mode post script reading into the next segment

In the first run of its tests, 8 of the 18 cases of benches/scripts/mode_post.py failed with "record ends outside the band" on the wake. Each segment was cut at the next change and ended on a value interpolated there, which already belongs to the next segment when the output steps at the change. Each segment now ends on its last sample before the next change. The test signals also began their response at the start of the logic ramp, 0.5 ns before the half-level crossing that the script reads, and now begin at that crossing.

## Slow drift read as settled

The final value of a mode segment is the mean of its last 1 us, so a segment that still drifts slowly at the next change settles into the band around that mean and gives a mode_us close to the segment's length instead of an error. In the mode bench every segment is at least 12 us long, so such a segment gives more than 10 us and row mode fails on it. The case is kept as a test of the post script (a 4 us time constant gives 10 to 12 us).

## Logic bench test tied to a line layout

The logic bench's test for a missing reset removed the line `ENA     <= 1'b0;` by its exact spacing, and failed once the reset block of ortaf_ctrl was realigned for the new registers. It now finds an output's reset line by its target, and runs for ENA, TRIM and RANGE.

## Range switch fingers outside the model's bins

The range switches were first drawn as 20 µm in four fingers at L = 0.5 µm. A one-device deck with the kit's binned ss models at 85 °C stopped with "Fatal: Pclm = -0.587632 is not positive", because the BSIM4 bin of a 5 µm finger at that length gives a negative channel-length modulation parameter there. The continuous models that signoff loads were not tried with 5 µm fingers. The switches now have fingers of 10 µm (X at 20 µm in two, Y at 10 µm in one), which in the same deck gave 96 Ω at tt and 112 Ω at ss and 85 °C on X with the gate at VDDA, against the 235 Ω that keeps ω·R·C below 0.01 at 500 kHz. With them the 500 kHz range moved from f0 = 483.8 kHz and Q = 0.711 to 482.3 kHz and 0.708 at tt, and a copy with switches a hundred times wider gave 483.8 kHz and 0.711 again, so the shift is the switches' own resistance (`signoff sim signoff/ortaf.toml ac --corner tt`, extracted core).

## Q of the 1 MHz range with the planned unit counts

With 66 of the 126 units per side switched on X and 32 of the 45 on Y, the ac bench in the 1 MHz range gave f0 = 997.8 kHz, a natural frequency of 965.7 kHz and Q = 0.730 at tt, against Q = 0.708 in the 500 kHz range (`signoff sim signoff/ortaf.toml ac --corner tt --at range=1`, extracted core). Q follows √(C2/C1), so the switched arrays left C2/C1 about 6 % above its value in the 500 kHz range. The counts had come from the capacitance budget and not from the measured nodes. X now keeps two more units per side and Y switches one more (64 of 126 and 33 of 45), which raises C1 and lowers C2 by about 3 % each and keeps their product. The same run then gave f0 = 964.9 kHz and Q = 0.707 at tt, twice the 482.3 kHz of the 500 kHz range, so the 1 MHz range keeps the same margin at both ends of its window.

## Planted faults after the CMFB lines changed

Once the CMFB instances of ortaf_loops carried the range lines, tests/faults/swapped_feedback.patch applied only with fuzz 1, and tests/faults/vbn_diode_short.patch with an offset of 24 lines after the range input stage went into the bias block (`patch -p1 --dry-run`). Both were regenerated against the new files with the same deliberate bug, and every patch in tests/faults now applies cleanly.

## CMFB margin of the 1 MHz range with half of each CMFB

The first CMFB for the 1 MHz range turned off exactly half of each tail and its pair, which halved the common-mode transconductance (33.5 to 16.8 µA/V at tt, `signoff sim signoff/ortaf.toml cmfb_gm --corner tt --at range=1`). At ff_cold Y's loop then crossed at 2.31 MHz against 2.19 MHz in the 500 kHz range, with 57.2° against 59.3° (cmfb_1m and cmfb, extracted core). Y's capacitance falls only to about 0.48 of its value in the 500 kHz range, because the 2 pF ADC load and the gates on Y don't switch. Each tail and pair is now split 0.45 and 0.55, and the 1 MHz range keeps the 0.45 part, which gives 0.45 of the transconductance (15.1 µA/V at tt) and 59.9° on Y at ff_cold with its crossover at 2.10 MHz. At each of the five corners of the lock, both margins of the 1 MHz range are now at or above those of the 500 kHz range at code 16. The 2.75 µA sink from vbn that holds the output diode at 5 µA was resized with it.

## f0 trim DAC

The trim DAC sits in ortaf_bias and sinks the current of the vbp diode, so vbn, the tail devices, the CMFB tails and the keepers of the square-law cells all follow the code. vbc and vbcp are now fed from iref through their own mirrors and keep fixed currents. Every figure in this section and the sections below it comes from runs on 2026-12-25 with the extracted core in all four transconductors and the other blocks as schematics.

The requirement was read as follows. The whole tail must span at least 0.74 to 1.5 of its untrimmed value (30.47 uA at tt, from `signoff sim signoff/ortaf.toml gm_dc --corner tt` before the change), code 16 must lie within one step of the untrimmed value, and each step may be at most 3 % of the whole tail at the code that it steps from. With steps of at most 3 % of the untrimmed value, code 16 at most one step above it and 15 steps above code 16, code 31 could reach only 1 + 16 x 0.03 = 1.48, so the reading against the untrimmed value can't be met by any DAC. Equal steps can't meet the other reading either, because a step of 0.735 uA is 3.3 % of the 22.5 uA at code 0. Note that the upper half alone must grow by 1.5/1.03 = 1.46 in 15 steps, which is an average of 2.54 % a step, so the steps there must stay close to 3 % all the way up.

The DAC therefore has an always-on base and three kinds of segment. TRIM[4:0] switch binary segments as usual, while the three LSBs and TRIM3 switch extra segments through a second switch on a node held at VSSA by the TRIM4 switch, and the three LSBs switch a third set on a node held by the TRIM3 switch. The LSB weight thus grows by group of eight codes, from 2.0 % of the whole tail at code 0 to 2.9 % at codes 16 and 24. Every switch has its source at VSSA or on such a node, which sits within a millivolt of VSSA while its switch conducts, so the VCCD-level code needs no level shifter. At ss_cold and code 31 (VCCD at 1.6 V, the operating point of the gm_dc deck run by hand), the shared nodes sit 0.10 and 0.11 mV above VSSA and every segment source less than 0.22 mV above it. Every switched node has a park device on pd.

The step table below is the whole tail at zero input, `it0_ua` of `signoff sim signoff/ortaf.toml gm_dc --corner tt --at trim=0,1,...,31`. The largest step is 2.94 % (code 16 to 17), the span is 0.723 to 1.511, and code 16 sits 2.1 % above the untrimmed value, within its 2.94 % step to code 17.

| code | whole tail (uA) | of untrimmed | step to next | code | whole tail (uA) | of untrimmed | step to next |
|---|---|---|---|---|---|---|---|
| 0 | 22.03 | 0.723 | 1.99 % | 16 | 31.12 | 1.021 | 2.94 % |
| 1 | 22.47 | 0.737 | 1.98 % | 17 | 32.04 | 1.052 | 2.87 % |
| 2 | 22.91 | 0.752 | 1.91 % | 18 | 32.96 | 1.082 | 2.75 % |
| 3 | 23.35 | 0.766 | 2.02 % | 19 | 33.87 | 1.111 | 2.83 % |
| 4 | 23.82 | 0.782 | 1.83 % | 20 | 34.83 | 1.143 | 2.58 % |
| 5 | 24.26 | 0.796 | 1.83 % | 21 | 35.72 | 1.172 | 2.52 % |
| 6 | 24.70 | 0.811 | 1.77 % | 22 | 36.62 | 1.202 | 2.42 % |
| 7 | 25.14 | 0.825 | 2.55 % | 23 | 37.51 | 1.231 | 2.81 % |
| 8 | 25.78 | 0.846 | 2.70 % | 24 | 38.56 | 1.266 | 2.88 % |
| 9 | 26.47 | 0.869 | 2.67 % | 25 | 39.68 | 1.302 | 2.80 % |
| 10 | 27.18 | 0.892 | 2.55 % | 26 | 40.79 | 1.339 | 2.65 % |
| 11 | 27.88 | 0.915 | 2.54 % | 27 | 41.87 | 1.374 | 2.63 % |
| 12 | 28.58 | 0.938 | 2.41 % | 28 | 42.97 | 1.410 | 2.43 % |
| 13 | 29.27 | 0.961 | 2.40 % | 29 | 44.01 | 1.444 | 2.35 % |
| 14 | 29.97 | 0.984 | 2.29 % | 30 | 45.05 | 1.478 | 2.21 % |
| 15 | 30.66 | 1.006 | 1.51 % | 31 | 46.04 | 1.511 |  |

The margins are thin: 0.06 % on the largest step and 0.7 % on the top of the span. The same sweep at ss_cold and ff_hot (`--corner ss_cold` and `--corner ff_hot`) gives a largest step of 3.12 % (code 23 to 24) and 2.90 % (code 19 to 20), and a span of 21.44 to 45.40 uA and 23.17 to 46.66 uA. So the step limit is met at tt and ff_hot and missed by 0.12 % at ss_cold. A fit of the segments at those corners puts the segments that only conduct at the upper codes at 1.06 to 1.13 of their share at tt at ss_cold and 0.82 to 0.89 at ff_hot, so the whole tail bends against the DAC current differently at each corner, and the DAC's fixed weights can't follow that. These steps are 1.5 to 1.6 % of f0, which the trim rows hold within +-3 % at every locked corner.

## Trim segments short of their W/L

In the first cut every segment had W in proportion to its weight at L = 4 um. The step table then gave 0.732 to 1.467 with steps up to 3.96 % (code 23 to 24) and 3.54 % (15 to 16). A least-squares fit of the 32 codes to the segments showed that the narrow segments gave 0.85 to 0.93 of their W/L, and the stacked segments, which only conduct at the higher codes, gave 0.63 to 0.85. The shortfall of the stacked ones comes mostly from the whole tail growing less than the DAC current at the top of the range. Every W was scaled by the ratio of its wanted weight to its fitted one, and a second fit and scaling brought the errors under 1 %.

The same sweep at ss_cold and ff_hot then gave largest steps of 3.62 % (code 23 to 24) and 3.07 % (code 16 to 17). The narrowest binary segment (W = 1.4 um) gave 0.87 of its share at tt at ss_cold and 1.07 at ff_hot, and the loss shrank steadily with W up to about 10 um. The small segments now have L from 8 to 20 um and W of 3.8 um or more, refitted at tt, which gave the 3.12 % and 2.90 % above. A further try that made the carry step at code 23 smaller brought ss_cold to 3.05 % but tt to 2.99 % with the top of the span at 1.504, and was not kept.

## Trim step over 3 % at code 16

After the first rescaling the steps from code 16 and from code 24 were 3.22 % and 3.07 %, because the upper groups had been laid out with a 2.95 % slope at their first code, which left nothing for the tail's own curvature. The upper groups now start at 2.85 %, code 16 sits at 1.02 instead of 1.0, and the carry steps at codes 15 and 23 take what is left. With the longer L described above, that gave the table above.

## Slow wake through the bias chain

The first cut woke in 6.22 us at tt because its bias lines came up one after the other. vbp was charged by the 5 uA of its diode, vbn only started once vbp had come down to about 2.4 V, vbc and vbcp waited on vbn (XP2 sat on vbp and XN3 on vbn), and the CMFB outputs left VDDA only at 4.5 us. The fix has three parts:

- the vbp diode runs at 20 uA instead of 5 uA, with XP0 four times as wide,
- vbcp (XN3) and a new fixed PMOS line vbf for vbc hang on iref, so they start with vbp instead of after vbn,
- vbc runs at 20 uA instead of 10 uA, with the level diodes twice as wide, and every mirror on iref has L = 4 um to keep the iref line light.

At tt with the extracted core, ENA from ortaf_ctrl rising at 1.95 us (a copy of the wake deck with the bias lines saved, voltages in V). This trace was taken before the DAC's small segments got their longer L, when the wake at code 16 was 4.74 us against 4.78 us now.

| t (us) | iref | vbp | vbn | vbc | vbcp | cmc1 | X cm | Y cm |
|---|---|---|---|---|---|---|---|---|
| 2.00 | 0.35 | 3.306 | 0.00 | 0.00 | 3.302 | 3.302 | 0.00 | 0.00 |
| 2.20 | 0.91 | 3.017 | 0.00 | 0.17 | 3.123 | 3.300 | 0.00 | 0.00 |
| 2.40 | 0.91 | 2.259 | 0.00 | 0.79 | 2.579 | 3.297 | 0.02 | 0.05 |
| 2.60 | 0.91 | 2.184 | 0.26 | 1.30 | 1.983 | 3.291 | 0.06 | 0.11 |
| 3.00 | 0.91 | 2.182 | 0.71 | 2.43 | 1.602 | 3.293 | 0.34 | 1.09 |
| 3.30 | 0.91 | 2.183 | 0.89 | 2.39 | 1.425 | 1.673 | 0.38 | 1.98 |
| 4.00 | 0.91 | 2.180 | 0.92 | 2.41 | 1.497 | 1.409 | 1.02 | 2.99 |
| 4.50 | 0.91 | 2.182 | 0.92 | 2.38 | 1.224 | 1.530 | 1.51 | 2.74 |
| 5.00 | 0.91 | 2.181 | 0.92 | 2.38 | 1.182 | 1.777 | 1.65 | 1.99 |
| 6.00 | 0.91 | 2.181 | 0.92 | 2.38 | 1.309 | 1.785 | 1.65 | 1.65 |

The bias now settles about 1.3 us after ENA instead of 3 us, and vbn is the last line, since it still waits on vbp and charges some 30 pF of tail gates at 20 uA. Y's common mode still overshoots, to 3.0 V at 4.0 us, because the copy of the cells' current reaches the output sources through vbp as soon as vbp is up, while the tails and the CMFB pull-down follow vbn. The overshoot is the CMFB's large-signal recovery and is not changed here.

| corner | wake, code 16 | code 0 | code 31 |
|---|---|---|---|
| tt | 4.78 us | 6.04 us | 3.77 us |
| ss_cold | 4.71 us | | |
| ss_hot | 4.23 us | 6.28 us | 3.72 us |
| ff_cold | 4.34 us | | |
| ff_hot | 4.82 us | | |
| ss_3v6_hot | 5.55 us | 7.10 us | 4.33 us |

The five locked corners come from `signoff sim signoff/ortaf.toml wake --corner C`, the codes from `--at trim=0,31`, and ss_3v6_hot from `signoff sim matrix/ortaf_matrix.toml wake --corner ss_3v6_hot`. Why that corner is the slowest was not analysed. The other corners of the matrix were not run. Active current at tt went from 316.7 uA to 357.9 uA at code 16, and is 513.5 uA at code 31 (`signoff sim signoff/ortaf.toml supply --corner tt --at trim=16,31`). At code 31 the common mode ends 17.2 mV from VCM at ss_hot and 18.8 mV at ss_3v6_hot, against 2.5 mV and 3.1 mV at code 16, inside the 50 mV of row startup.

## Trim bench

The trim bench (`signoff sim signoff/ortaf.toml trim --corner C`) searches the code at 27 C and 3.3 V by bisection between codes 0 and 31, at most eight AC runs a range, then runs the ac and thd decks at the corner with that code. It places `.temp 27` and `.param vdd=3.3 vccd=1.8` after the header's own lines, where the last one wins. The override takes effect: at tt the search's f0 at codes 15 and 17 is 485.28 and 496.01 kHz, and the ac bench at code 16 gives 488.88 kHz between them. At ss_hot the search gives 499.85 kHz at 27 C with code 28 and the same code gives 420.81 kHz at 85 C.

| corner | code | f0 error at 27 C | f0 at the corner | THD at the corner |
|---|---|---|---|---|
| tt | 18 | +0.61 % | 503.06 kHz | -62.89 dBc |
| ss_cold | 28 | -0.03 % | 620.84 kHz | -58.68 dBc |
| ss_hot | 28 | -0.03 % | 420.81 kHz | -72.49 dBc |
| ff_cold | 5 | -0.45 % | 623.20 kHz | -60.43 dBc |
| ff_hot | 5 | -0.45 % | 428.76 kHz | -68.53 dBc |

These are the 500 kHz range, run before the range switches were built. The 1 MHz range runs the same way with RANGE high and a 1000 kHz target; at the time of these runs no range switch acted, so its search ended at code 31. The trim rows of both ranges at all 29 corners are now in doc/corners.md.

The first version of the search returned code 0 as soon as the target lay below f0 at code 0, without running code 31, so a falling curve went through unseen and its own test failed. The search now runs both end codes first and checks that every f0 it has measured rises with the code.

## Core DC sweep at the trimmed codes

Holding G while K moves changes the pair's overdrive, so the core's DC sweep was run at the codes that the search finds, with code 16 beside it (`signoff sim signoff/ortaf.toml gm_dc --corner C --at trim=CODE,16`).

| corner | code | add_ratio_p50 | add_ratio_m50 | lin_err_pct | same at code 16 |
|---|---|---|---|---|---|
| ss_cold | 28 | 1.129 | 1.129 | 1.41 % | 1.054, 1.054, 0.67 % |
| ss_hot | 28 | 1.068 | 1.068 | 0.14 % | 1.080, 1.080, 0.31 % |
| ff_cold | 5 | 1.099 | 1.099 | 1.63 % | 1.133, 1.133, 1.90 % |
| ff_hot | 5 | 1.043 | 1.043 | 0.16 % | 1.101, 1.101, 0.29 % |

At ss_cold the higher code takes the added current past 1.1 of the square law and the linearity error to 1.41 %, while the trim bench's THD there stays at -58.7 dBc. At the ff corners the lower code brings both closer to the square law.

## Planted DAC fault

The DAC's fault was first meant to be the TRIM4 segment at half its width. That segment is worth about 0.305 of the untrimmed tail, so code 31 would give about 1.511 - 0.153 = 1.358, against the 1.410 that the ss part needs at 27 C (code 28), and f0 at code 31 would be about 517.04 x (1.358/1.511)^0.5 = 490.2 kHz, 2.0 % low. That is inside the +-3 % row, so the slip would go uncaught. This estimate was not simulated. The planted fault is therefore the DAC's largest segment, its always-on base, written with half its width.
On a patched copy at ss_hot (`signoff sim signoff/ortaf.toml trim --corner ss_hot`), the search ends at code 31 with 461.45 kHz at 27 C, an f0 error of -7.71 %, and row trim_f0_err misses, where the clean design gives -0.03 % with code 28.

## Output stage rows too close

The first drawing of the output stage left 1 µm between the row of PMOS sources and the row of cascodes, which broke the n-well spacing (nwell.2a, 1.27 µm, and the HV rule nwell.8, 2.0 µm). The rows now abut, so their n-wells merge. The NMOS cascodes then sat under the end pieces of the source row, where their hvi came within 0.19 µm of the row above (hvi.2a asks 0.7 µm) and their p-tap within 0.76 µm of the MV diffusion in its n-well (Magic's diff/tap.20). layout/ortaf_gm_out.py lowers the NMOS cascodes by 0.52 µm (NFET_DROP), which costs about 0.3 µm of height.

## Drawn arrays' own capacitance

With the arrays drawn and extracted, f0 at tt fell from 486.9 to 473.6 kHz and f0_1m at ss_hot from 718.3 to 656.5 kHz, under the 660 kHz of its row (`signoff run signoff/ortaf_cint.toml`). Each side of X carries about 400 fF of wiring to VSSA and Y about 120 fF, and in the 1 MHz range the floating bottom plates keep theirs: about 380 fF to VSSA and 220 fF to the other side's plates on X, 190 and 110 fF on Y. Each of these hangs on the node in series with the opened MIM units, so the 1 MHz range lost more than the 500 kHz range. The review had estimated about 3 fF per floating unit.

The first drawing was lower still (452.8 kHz at tt), because Magic extracts about 9.5 fF of metal4 over metal3 between the plates of every unit drawn with the generator's full top-plate contact. layout/ortaf_cint.py contacts each top plate along one 1.45 µm strip on the side of its wire (the generator's ccov), which brings that term to 2.65 fF per unit and the coupling between P and N from 217 to 47 fF. Metal2 bottom-plate lines under the plates put about 1 pF on each switched X net, so they now run in the gaps between the plates.

The unit counts were then set again from the ac bench at tt with the core, the output stage, the CMFB and the arrays extracted, for the former f0 at tt in the 500 kHz range, twice that in the 1 MHz range and the same Q. 122 units per side on X and 43 on Y, of which 68 and 35 are switched, give 485.9 kHz with Q 0.711 and 974.4 kHz with Q 0.714 (`signoff sim signoff/ortaf.toml ac ac_1m --corner tt` on a copy with these counts). At ss_hot and ff_cold they give 363.1 and 697.7 kHz, and 732.2 and 1391.8 kHz in the 1 MHz range.

## Model bench's static curve as a ramp

With every block extracted, the 361-point DC sweep of the model bench took 254 s at ss_cold on an idle core (ngspice on a copy of the deck with signoff's start-up lines), and the planted fault vbn_diode_short, which reruns the model bench at five corners, took 801 s of the faults check. Every point went through dynamic gmin stepping whatever its step: 181 points at 10 mV took 88 s and 1 mV steps ran past 590 s. Taking parts out of the deck (the arrays, the noise copy, the second transconductor, the load gate) did not stop it, and neither did rshunt. A 10 mV step alone also failed, because the static-curve fit then no longer covered ±0.12 V about the offset.

The static curve now comes from a transient ramp of V1−V2 from −0.9 to 0.9 V over 36 ms, while the operating point and the AC runs still take Vdiff at DC 0. At tt, ss_cold and ff_cold the model's f0 error moved by at most 0.0013 %, THD by at most 0.02 dB and G not at all, and over three mismatch samples at tt the offsets (−1034 to 3205 µV) and G were the same to the digit (`signoff sim signoff/ortaf.toml model --corner tt --samples 3` with each deck). The three corners took 28 s together.

## CMFB implant spacing between abutted rings

The CMFB's nfets abut, which leaves the p-implants of their guard rings 0.12 µm apart against the 0.38 µm of psdm.1. The kit's KLayout deck reported 33 violations while Magic's rules passed. layout/ortaf_cmfb.py fills p-implant gaps under 0.38 µm between the rings instead of spacing the devices apart. Magic ignores a bare p-implant, so LVS and the extraction are unchanged. A first table of metal2 links joined every track of a net between two heights, which pulled the quads' cmc tracks across the block, and the script's own metal3 check stopped on it. Each link now names the track heights that it joins.

## Bias block drawing

Drawn in 40 µm fingers, XP0 and XP1 left p-diffusion more than 15 µm from an n-tap, which Magic reports as latch-up rule LU.3. Both were drawn in 16 fingers of 20 µm and are now in 14 fingers of 22.9 µm, and the schematic gives the same finger counts. The res_high_po generator with vias on all four sides leaves notched metal1 at the ring's corners (met1.1), so the script lays a square metal1 frame over each resistor's ring. Stubs of one net that landed side by side on a track merged their via2 cuts into one too long, and pad centres fell on half-nanometre positions. The script now puts one via where stubs of a net are less than 0.4 µm apart, and snaps every terminal and piece to the 5 nm grid.

The copy patched with vbn_diode_short did not draw at first. The narrower vbn diode shifted its row until stubs from above and below crossed in every track order. A net with a side trunk now takes one track for each side, joined by the trunk.

The block misses the plan's 15,000 µm² after three drawings, each run through `signoff run signoff/ortaf_bias.toml`:

| drawing | area (µm²) | size (µm) |
|---|---|---|
| every device in the generator's own guard ring | 44,000 | |
| shared tracks, tracks sunk between tall devices, stacked pull-up chains, more fingers on XC3, XP2, XP4, XC2, XWH4 and XR2P | 23,730 | 198.3 × 119.7 |
| devices without rings of their own, one tap ring around each run of like devices in a row, XP0 and XP1 in 14 fingers and XNB in 7, the rows balanced in width | 18,980 | 166.3 × 114.1 |

In the third drawing the five rows are 150 to 157 µm wide, with the DAC row the widest, and their devices and rings alone are about 93 µm tall. At 166 µm wide the goal leaves 90 µm for the whole height, so narrower channels cannot reach it. The rest would need tracks on metal3 over the devices instead of channels between the rows, or the pull-up and logic row folded into the other rows, which comes with the guard rings shared with the core's compaction. Abutting the devices inside one ring gave 18,774 µm² but broke poly.2, and tighter gaps between n, p and resistor runs gave 19,096 µm², because the channels gained levels. With the third drawing the wake at the five corners of the configuration is 4.33 to 4.88 µs, and the block carries 2041 fF of wiring against 2280 fF before.

## Range switches of the arrays left open

The first drawing of the arrays placed each range switch as if the generated device had its origin at its lower left, but the device cell is centred, so LVS found the switches' drains open. The script now places each switch from its measured strips.

## Corner run with every block extracted

The first `make corners` with every block extracted took 8282 s, while the machine also ran the mismatch run and a clean-clone CI run. Five runs of the wake_1m bench (ff_cold, ff_hot, tt_3v0_cold, tt_3v0_hot, tt_3v6_cold) did not finish within signoff's 30-minute limit there, and signoff sim then left every wake_1m row of the table unmeasured. Run alone on the machine, each wake_1m run took about 5 minutes at every one of the 29 corners. The cause of the five stalls was not found.

In the same run the cmfb_codes bench in the 1 MHz range at TRIM 0 gave no margin at ss_cold_rclow and ss_3v6_cold_rclow, where the X loop's |L| started at 6.4e-7 and 2.6e-5. Exactly those two runs had failed Newton's operating point through gmin and source stepping, and ngspice had fallen back on its transient operating point. That cannot move the current in the 1e12 H inductors that close the loops at DC only, so it ended with X at 0.16 V, Y at 2.89 V and the CMFB outputs about 0.18 V away from the gates that they drive, where the loops have no gain (a copy of the deck at ss_cold_rclow with the operating point alone and ngspice's hsa mode, as signoff runs it). The cmfb deck now sets the operating point's start at X and Y equal to VCM, where the loops hold them. With it the operating point at ss_cold_rclow converges directly in 3 s, and the two runs give 57.5° and 57.0° (`signoff sim matrix/ortaf_matrix.toml cmfb_codes --corner ss_cold_rclow,ss_3v6_cold_rclow --at range=1 --at trim=0`).

`make corners` was run again alone on the machine, with the bias block's third drawing and the cmfb deck's start. It took 4454 s, and every row of the matrix is measured. The worst CMFB margin in the 1 MHz range at TRIM 0 and 31 is 56.6° at ff_cold.


## Second state in the 1 MHz range

With every CMFB cut to 0.45 of its transconductance in the 1 MHz range, a full-scale DC input (0.5 V differential about 1.65 V) could hold the filter in a second state at fs_3v6_cold: OUTP at 3.31 V and OUTN at 2.32 V, X at 1.84 and 1.23 V, the CMFB outputs of Y at 2.41 V against 2.19 V, and twice the normal gain. The recover bench (benches/recover.sp) shows it: at TRIM 0, with every leaf block extracted, the output common mode ended 1169 mV above VCM and the differential output 98.2 % above its settled value, both after 1.0 V differential held for 2 µs and after a wake with RANGE already high at its pin (`signoff sim matrix/ortaf_matrix.toml recover --corner fs_3v6_cold`). In the 500 kHz range the same bench recovered, with 19.8 mV and 0.001 %.

The currents of the state were read from copies of the deck in which each transconductor's output stage meets its core through 0 V sources, with the operating point taken from ngspice's transient start, which lands in the state at this corner. G2's inputs sit on X with 0.61 V across them and their common mode 115 mV below VCM, and there its first square-law cell has run away: its tail gate n1 sits at 2.85 V, the cell's own tail at 2 mV, the pair's tail at 9 mV and the copy line at 32 mV. The transfer and copy devices are both deep in triode and share the cell's current by their drain voltages, so the copy to the output sources (280 µA) is 3.6 times the 77.6 µA that flows in the pair, and G2's output sources push the excess into both sides of Y. Y then sat where the inputs of G3 and G4 leave their common-mode range, G4's transconductance collapses and the gain doubles, which in turn holds X at its wide differential.

A first mend gave the CMFB its whole authority in the 1 MHz range in place of the fixed sink: the 2.75 µA sink moved into the sensing pairs' tails, and an extra device on the VCM side, switched in with RANGE, took the output diode's share. In that copy the CMFB outputs of Y went to VDDA and turned the output sources fully off, and the filter still stayed in the state, with Y at 3.40 and 2.96 V, because the copy current that holds it does not pass through the CMFB. Started from the state with .ic on every node, the original netlist stayed in it, and so did this copy. Copies with the CMFBs of X kept at their whole tails in the 1 MHz range, or those of Y, or all four, had left it by the end of the same 15 µs run and recovered from both the overdrive and the wake. The state needs both nodes' loops at 0.45 of their gain, because X's common mode then sags under a wide differential and starts the chain at G2.

The CMFBs of X (those of G1 and G4) now keep their whole tails in both ranges, with their range inputs tied to the 500 kHz state in spice/ortaf.spice. X's loop had about 72° in the 500 kHz range and now crosses about twice as high in the 1 MHz range. Y's CMFBs are unchanged. At fs_3v6_cold the recover bench now ends with the common mode 28.8 mV from VCM and the differential output within 0.0014 % of its settled value after the overdrive, and 28.8 mV and 0.0006 % after the wake. With 1.6 V differential for 2 µs it recovers at TRIM 0, 2, 16 and 31, and so does each of six mismatch samples at TRIM 0 and 16 (`signoff sim matrix/ortaf_matrix.toml recover --corner fs_3v6_cold --samples 6 --at trim=0,16`). One of those samples settles 53.0 mV from VCM in its normal state, before the overdrive and after it alike, from the offset of Y's CMFBs with a full-scale input. The model now takes X's CMFB input admittance from the 500 kHz range's AC run in both ranges, and `make model` gives the 1 MHz range's f0 within 0.69 % of the transistors at tt, 1.41 % at worst (ss_cold_rclow) and 2.16 % over the samples.

The review of the changed plan, which read only the specification and the plan, found the recovery check outside CI, so the recover rows are in signoff/ortaf.toml and run at the five locked corners in CI as well as at all 29 in `make corners`. It also asked for TRIM 31, which the overdrive run above covers at fs_3v6_cold, and noted that X's margin in the 1 MHz range falls below the plan's 60° target. It is 57.5° at worst, against the 45° of the row, close to Y's in the same range.

`make corners` with the change took 5722 s, and every row that held before still holds at every corner: the CMFB margin in the 1 MHz range is 57.5° at worst (ff_cold), and 56.7° at TRIM 0 and 31, the 1 MHz wake 7.23 µs at worst, the mode changes 7.33 µs and THD at 100 kHz −55.0 dBc. The figures of the 500 kHz range moved only in their last printed digit. `make mc SEEDS=20` (4632 s, partly beside `make model`) met every mismatch row, with the offset's sigma at 2.44 mV and the CMFB margin of the 1 MHz range at 61.8° or more. The recover rows hold at 28 of the 29 corners. At ss_cold_rclow the normal state itself sits 51.9 mV from VCM with the full-scale input, before the overdrive and after it, and signoff/pending lists it. A copy of that run's deck with the former filter netlist gave 50.6 mV there.

## CMFB bench's operating point at ss_cold, TRIM 31

In the same `make corners` the cmfb_codes bench at ss_cold in the 500 kHz range at TRIM 31 stopped in its post script, with X's |L| starting at 3.7e-7. Newton's gmin and source stepping had failed again and ngspice's transient operating point had taken over, as described above for ss_cold_rclow, although X and Y started at VCM. The deck now also starts each CMFB output and gate line 1.35 V below VDDA, near the output diode's drop. With it the operating point of that run converges in gmin stepping and gives 75.3° on X and 66.5° on Y, and the cmfb, cmfb_codes and cmfb_1m benches gave a margin at all 174 runs of the 29 corners (`make corners-again AGAIN=cmfb,cmfb_codes,cmfb_1m`, 272 s beside the mismatch run). Where the former start had converged, the margins moved by at most 0.04°. doc/corners.md takes those three benches from this run and every other bench from `make corners`.
