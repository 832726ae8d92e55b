ORTAF design review
===================

This table holds the findings of the plan's review (DR-1 to DR-8), of the second review of the plan (R2-1), of the review of the first cut on transistors (R3-1 to R3-3), of the review of the changed plan (R3-4, R3-5), of the review of the finished brief (R4-1 to R4-4), of the review of the modes plan (R5-1 to R5-4), of the faults met while the modes were built (R6-1, R6-2), of the review of the built modes (R7-1 to R7-3) of the review of the drawing plan (R8-1 to R8-5) and of the review of the changed CMFBs of the 1 MHz range (R9-1), with the case that fails, its severity, the fix in the design, and the bench, row or test that covers it. A part that is not built yet is named as pending, and its row in ``signoff/pending`` says why.

Figures below are from schematic runs of ``signoff sim signoff/ortaf.toml BENCH --corner tt`` on 2026-12-24, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Each node carries two CMFB loops. Breaking one CMFB output with the other loop closed reads L/(1+L), which never crosses 0 dB on a sound design, and hides a node whose summed loop has too little margin.
     - serious
     - The cmfb bench breaks each node's loop as a whole. One probe drives the source gates of both transconductors on the node, the two CMFB outputs return into copies of the gates they drive, and the bench prints pm_deg for X and for Y with each crossover. The other node's loop stays closed, because the X and Y common modes couple through the pairs' tails.
     - cmfb bench, row cmfb_margin at every corner (74.3° on X at 942 kHz and 61.0° on Y at 1.89 MHz at tt, 55.5° on Y at ff_cold the lowest over the corners).
   * - DR-2
     - A CMFB specified by DC gain has about 1 µA/V of common-mode transconductance on X, so the common mode recovers in about 11 µs and 0.5 µA of mismatch leaves 250 mV of error.
     - serious
     - ortaf_cmfb is sized for common-mode transconductance, about 68 µA/V per side at tt (cmfb_gm bench), and the output sources carry a copy of the cells' current so the CMFB corrects only mismatch.
     - wake bench, rows wake and startup at every corner. cmfb bench, crossover of each node. cmfb_gm block bench.
   * - DR-3
     - A model fed the netlist's nominal capacitors misses f0 by up to 15 % at the corners, and a model giving ω0 does not match the −3 dB point that the row measures.
     - serious
     - The model bench takes C1 and C2 at each corner from AC runs of the MIM array at the kit's cap corner, of ortaf_gm and ortaf_cmfb at their operating point, of the bias block's park devices and of the load gate with its 2 pF, adds the estimated wire loads of the filter level, and finds the −3 dB point of H(s) numerically.
     - model bench, row model_f0 at every corner (−0.25 % at tt, at most 0.42 % over the 29 corners of ``make model``, at ss_cold_rclow). ``tests/test_model.py``: synthetic biquads at Q = 0.5, 0.707 and 1.2.
   * - DR-4
     - A switched-on nfet_g5v0d10v5 gate at Vds = 0 gives negative thermal noise in the kit, so .noise reads low or nan.
     - minor
     - The noise bench holds the load gate's nfet off and its pfet on, which keeps the 2 pF on Y through a few kΩ.
     - noise bench, stretch row noise (58 µV rms at tt).
   * - DR-5
     - A check built on 1/G3 across Y doubles the damping and gives Q = 0.35.
     - minor
     - G3 is a crossed transconductor from Y to Y, which is 2/G3 across Y. The ac bench reports Q.
     - ac bench, Q = 0.71 at tt, rows f0 and dc_gain.
   * - DR-6
     - A latch-type level shifter with VCCD at 0 V keeps whatever state the VDDA ramp left, and ORTAF may stay active.
     - minor
     - Power-down is the shifter's default. A weak pull-up from VDDA (five pfets of 0.42/20 µm) holds it, and only ENA with VCCD present releases it.
     - supply bench, ipd powered down with VCCD at its corner value and at 0 V (0.45 µA at both tt and ff_hot), row ipd at ff_hot.
   * - DR-7
     - With G·Rout = 100 the DC gain is −0.087 dB, which uses up the gain budget, and small tails leave σ(ΔG/G) near 0.65 %.
     - minor
     - Cascoded outputs give Rout near 920 MΩ per side and G·Rout above 40 000 (gm_ac bench). Tails are 1280 µm².
     - ac bench, row dc_gain at every corner. The model's gain yield from ``make model``: DC gain σ 0.026 dB and 100 % within ±0.3 dB at every corner, over 1000 draws each.
   * - DR-8
     - With f0 at 500 kHz at tt the ff_cold end lands near 729 kHz, 4 % under the 760 kHz limit.
     - minor
     - The arrays put f0 at 485 kHz at tt.
     - ac bench, row f0 at every corner.
   * - R2-1
     - No configuration checks the drawn core's DRC and LVS or holds f0 and THD to the extracted core. An LVS error, or parasitics that move f0 at ff_cold from 710 to 770 kHz, would pass while the benches simulate the hand-written core.
     - serious
     - ortaf_gm_core is drawn by ``layout/ortaf_gm_core.py`` (first ``scripts/draw_core.py``) into a GDS that the Makefile rebuilds from its sources before any target that simulates the core. ``signoff/ortaf_gm_core.toml`` (kind analog) checks its DRC, LVS and extraction, and every filter bench of ``signoff/ortaf.toml`` simulates the extracted core in all four transconductors, so a missing GDS fails both configurations.
     - ``signoff run signoff/ortaf_gm_core.toml``: drc, lvs, pex, and row f0 at the five corners on the extracted core (362.4 to 702.6 kHz in the clean-clone CI run of 2026-12-25). Every row of ``signoff/ortaf.toml`` on the extracted core. Planted layout fault ``mx2_gate_on_n1``, caught by lvs.
   * - R3-1
     - With ENA low from t = 0, ORTAF drew 492 µA at tt and 562 µA at ff_hot against 2 µA. The inputs of G2 to G4 are parked at VSSA, nothing drove the cells' tail gates n1 and n2, and PMOS leakage lifted them until the cell tail, transfer and copy devices conducted fully. The supply bench powered down an active filter and read 0.45 µA from the charge its gates still held.
     - serious
     - Each cell parks n to VSSA and c to VDDA, and each transconductor parks its copy line at VDDA, from pd and pdb of the bias block. The supply bench starts powered down for 100 µs, and row ipd judges all three powered-down states.
     - supply bench, row ipd at ff_hot (1.2 nA from the powered-down start and 3.5 nA after an active phase, schematic). Planted fault ``park_n1_missing`` (core schematic and drawing script, rebuilt by ``make core``), caught on row ipd.
   * - R3-2
     - The added tail current at V1−V2 = 0.5 V was 0.81 to 0.84 of K/4·(V1−V2)² at the hot corners and 1.09 at ff_cold, and the core's linearity error rose from 0.5 % at tt to 2.4 % when hot. Over the 29 corners of make corners the ratio fell to 0.70 (sf_lv_hot), and to 0.43 at 0.25 V, because MB ran in its linear region near zero input when hot.
     - serious
     - gm_dc loads the core with its own output stage and CMFB. The keeper was raised to 4 µA, which keeps MB saturated, MA was set to 1.6 µm from THD at all 29 corners, and the arrays were recounted for the higher G. The ratio at each corner is kept in the design notes.
     - gm_dc and thd in ``make corners`` (table in ``doc/corners.md``), rows thd and thd_stretch at every corner.
   * - R3-3
     - A nominal run has no mismatch, so the thd bench shows no even harmonics. Over 20 mismatch samples at tt the first cut's THD spread from −63.9 to −49.9 dBc around a nominal −60.9 dBc.
     - minor
     - ``make mc SEEDS=20`` runs every filter bench with 20 fixed-seed samples at tt, and ac also at ss_hot and ff_cold, and records the worst THD, the spread of f0, DC gain and Q, and the offset.
     - ``make mc`` (table in ``doc/mismatch.md``): THD from −63.6 to −55.2 dBc over 20 samples at tt with every leaf block extracted, offset sigma 2.44 mV (run of 2026-12-26).
   * - R3-4
     - The park devices of n1 and n2 sit inside the drawn core. A fault that deletes one from the schematic alone leaves it in the layout, so LVS stops the run, which is no catch, or ipd stays low.
     - serious
     - The park fault patches the core's schematic and its drawing script together and rebuilds the core with ``make core``, and is aimed at the park of n1.
     - Planted fault ``park_n1_missing`` on row ipd of ``signoff/ortaf.toml``.
   * - R3-5
     - A row on the excess phase of one transconductor at 485 kHz (at most 2°) passes for any layout, because the drawn core adds under 0.02°, and it is read away from each corner's own f0.
     - serious
     - The analog configuration of the core holds the specification's own f0 row, simulated with the extracted core in all four transconductors.
     - Row f0 of ``signoff/ortaf_gm_core.toml`` at every corner.
   * - R4-1
     - With the input common mode and VCM both at 1.55 V, THD at 50 kHz and 1 Vppd was −44.0 dBc at ss_cold, and −27.7 dBc with the input alone at 1.5 V. At the tone's peak the active cell's MA takes about 1.45 times V1−V2 of overdrive, its source s1 fell to 0.07 V, the cell tail MT (28/4 µm, 0.21 V of saturation voltage) went linear, and the transfer device over-compensated.
     - minor
     - The cell tail, transfer and copy devices are 56/2 µm, four times the W/L at the same gate area, with 0.09 V of saturation voltage. The devices that leave saturation at each end are recorded in the design notes: the cell tails, then MA's own overdrive, at the low end, and the pair and the cells' MA against the 1.2 V of the cascoded drains at the high end.
     - Own row thd_cm_low at every locked corner (−63.3, −52.5, −69.3, −56.2 and −70.2 dBc at tt, ss_cold, ss_hot, ff_cold and ff_hot, and −46.7 dBc at fs_3v6_cold, the worst of the 29 corners of ``make corners``, extracted core). ``make cmrange`` at code 16 (``doc/cmrange.md``) and at the codes found at 27 °C for ss and ff (``doc/cmrange_trim.md``).
   * - R4-2
     - On a fresh clone ``make tb CORNER=tt`` and ``make check`` stopped on the missing build/core/ortaf_gm_core.gds, because only .ci/run built the core.
     - serious
     - The GDS is a file target with the core's schematic and its drawing script as prerequisites, and the compiled logic a file target of rtl/ortaf_ctrl.sv. Every target that simulates them depends on them, and .ci/run calls ``make check`` alone. The planted faults that change the drawing rebuild it with ``make -B core``.
     - A fresh clone running ``make tb CORNER=tt`` and then ``make check``, with nothing else before them.
   * - R4-3
     - The wake was 6.22 µs at tt and 6.97 µs at ss_3v6_hot against the design target of 6.5 µs, and the output did not move for about 3 µs after ENA. The bias lines came up one after another (vbp from a 5 µA diode, then vbn, then vbc and vbcp), and the CMFB outputs left VDDA only 2.5 µs after ENA.
     - minor
     - The bias lines start together from IREF. The vbp diode runs at 20 µA instead of 5 µA, vbcp's mirror and a new fixed line for vbc hang on IREF instead of on vbn and vbp, vbc runs at 20 µA, and the mirrors on IREF have L = 4 µm to keep the line light. The wake at code 16 is 4.86 µs at tt and 5.65 µs at ss_3v6_hot, the longest of the 29 corners (extracted core, ``make corners``). In the 1 MHz range the wake is set by the opening of the range plates, 350 cycles after ENA (7.1 µs at tt), which keeps 1.7 µs of margin on the plates at code 0 (R6-2).
     - Rows wake, wake_1m and mode at every locked corner, and ``make corners``.
   * - R4-4
     - The drawn core measures 28,651 µm², and four of them about 115,000 µm² against 34,200 µm² of MIM, mostly from a guard ring around each piece, deep n-well spacing and empty space beside the upper rows.
     - minor
     - Open. The core is compacted with shared guard rings when the other blocks are drawn, and the entry core_compaction of ``signoff/pending`` keeps it listed.
     - The core's area figure in ``signoff/ortaf_gm_core.toml``.
   * - R5-1
     - With half the capacitance both common-mode loops cross about twice as high while the CMFB's output pole stays near 3 to 3.6 MHz, so Y's loop had 37.5° at ff_cold with the CMFB unchanged.
     - serious
     - Each CMFB's tails and pairs are split 0.45 and 0.55, and RANGE high turns the 0.55 part off in Y's two CMFBs (X's keep their whole tails, R9-1), which leaves 0.45 of the common-mode transconductance (15.1 µA/V against 33.5 µA/V at tt). A 2.75 µA sink on vbn keeps the output diode at 5 µA. Half exactly gave 57.2° on Y at ff_cold, under the 500 kHz range's 59.3°, because Y's capacitance falls only to about 0.48.
     - Rows cmfb_margin_1m, cmfb_margin_codes and cmfb_margin_1m_codes at every locked corner (Y at ff_cold 60.4° in the 1 MHz range and 59.6° in the 500 kHz range at code 16, the lowest of the 29 corners of ``make corners``, extracted core).
   * - R5-2
     - A DAC on vbn spanning 0.7 to 1.5 of its current moves the whole tail only from 0.80 to 1.34, because about 10 µA of it come from the keepers on vbp, and the ss part with high passives needs 1.40 at 27 °C.
     - serious
     - The trim DAC sinks the vbp diode's current, so the tails, the CMFB tails and the keepers all follow the code, and vbc and vbcp take fixed currents from IREF. The whole tail spans 0.723 to 1.511 of its untrimmed value at tt, with the largest step 2.94 % (gm_dc over the 32 codes). The search at 27 °C finds code 28 for the ss part with high passives (f0 error −0.46 %).
     - The trim bench's rows trim_f0_err and trim_f0_err_1m at every locked corner, and the planted fault ``dac_msb_half``.
   * - R5-3
     - With a DC input a code change scales all four transconductors together and a range change from an active operating point moves no charge, so a mode row on those alone cannot fail. A plate opened while X and Y are parked rides up to about 1.6 V and halves the node's voltage when it closes again.
     - serious
     - ortaf_ctrl holds RANGE low for 350 clock cycles after ENA (7.0 µs at 50 MHz), after X and Y have settled within 10 mV of VCM (5.33 µs at worst at code 16, Y at ss_cold). The mode bench wakes from power-down with RANGE high and TRIM at 0, then sets RANGE low and TRIM to 31, all through ortaf_ctrl in d_cosim, and times the output and its common mode after each change.
     - Rows mode and mode_ready_margin at every locked corner, and rows range_open_1m and ready_margin_1m of the 1 MHz wake.
   * - R5-4
     - In the 500 kHz range every range switch is a fully-on nfet_g5v0d10v5 with no voltage across it, which the kit gives negative thermal noise, so .noise reads low.
     - minor
     - The noise bench integrates each device's contribution (``set sqrnoise``) and leaves out the four range switches, which came to −0.9 to −8.4 µV² at the five corners. The deck says so.
     - Stretch row noise (54.6 µV rms at tt, extracted core, ``make corners``).
   * - R6-1
     - The trim's step limit read as 3 % of the untrimmed tail cannot be met by any DAC: with code 16 at most one step above the untrimmed value and 15 steps above it, code 31 reaches at most 1 + 16 × 0.03 = 1.48 of it, against the 1.5 asked. Equal steps of 0.735 µA would be 3.3 % of the tail at code 0.
     - serious
     - The step is read as at most 3 % of the whole tail at the code that it steps from, and the DAC's LSB weight grows by groups of eight codes.
     - The step table of the design notes, from gm_dc over the 32 codes.
   * - R6-2
     - With RANGE held low until ready, as the plan suggested, the plates of the 1 MHz range open 10.24 µs after ENA at 50 MHz, so the 1 MHz wake cannot settle within 10 µs.
     - serious
     - ortaf_ctrl opens the plates after a count of its own, 350 cycles, shorter than the 512 of ready. With the 50 MHz clock of the wake benches they open 7.0 µs after ENA. A slower clock opens them later, which stays safe for the plates but moves the 1 MHz wake later: at 35 MHz RANGE itself rises 10.0 µs after ENA, so the wake fails.
     - Rows wake_1m and range_open_1m at every locked corner.
   * - R7-1
     - .ci/run without PYTHON_EXE passed its own checks, then six tests errored and ``make check`` stopped on "klayout.db is missing".
     - minor
     - .ci/run checks that PYTHON_EXE names a Python with the klayout module, beside FLOW_HOME and PDK_ROOT, and stops with its reason before ``make check``.
     - .ci/run on a clean clone.
   * - R7-2
     - The README said that any bench runs alone with ``signoff sim``, but on a fresh clone the mode bench stopped on the missing build/logic/ortaf_ctrl.vvp.
     - minor
     - ``make sim BENCH=NAME CORNER=CORNER`` draws the layouts and compiles ortaf_ctrl before it runs the bench, and the README names it.
     - ``make sim BENCH=mode CORNER=ss_hot`` on a fresh clone with an empty HOME and nothing run before it, on 2026-12-26: it drew the five blocks, compiled ortaf_ctrl and ran the bench, which met row mode with 5.42 µs and row mode_ready_margin with 4.82 µs.
   * - R7-3
     - In the mode bench at ss_cold the output common mode rises to about 2.8 V from about 1.5 to 3.5 µs after ENA, and the differential output moves only 2.5 µs after ENA, then overshoots by 35 to 50 %.
     - minor
     - None in this work. The wake meets its 10 µs with margin, and the case is kept for the work on the wake.
     - Rows wake and startup.
   * - R8-1
     - Only the ac deck included every leaf block's schematic, so a configuration that lists one block alone stopped on an unknown subcircuit, and moving ortaf_gm_out into a file of its own broke the ac deck, the model's block deck and the command benches.
     - serious
     - ortaf_gm_out has its own schematic, spice/ortaf_gm_out.spice. Every filter deck and the model's block deck include all five leaf schematics, and the command benches model, trim and trim_thd list all five leaf blocks in cell.
     - The row of each single-block configuration (thd, cmfb_margin, wake, f0) at the five locked corners.
   * - R8-2
     - vbn_diode_short and dac_msb_half patched spice/ortaf_bias.spice alone, so once the bias block is drawn the filter benches simulate the unchanged layout and neither fault is caught.
     - serious
     - Both patches change layout/ortaf_bias.py and the schematic alike, and their entries rebuild the bias block (``make -B build/layout/ortaf_bias.gds``), as the core's park fault rebuilds the core.
     - The faults check of signoff/ortaf.toml, with the bias block drawn: 7 of 7 caught, vbn_diode_short with a model f0 of 306.3 kHz at ss_hot and dac_msb_half with an f0 error of −7.94 % at ss_cold.
   * - R8-3
     - The kit's MIM unit and its 1.34 µm from unrelated metal3 give a pitch of about 13.0 × 11.5 µm in the checkerboard, so the arrays cannot fit 60,000 µm².
     - serious
     - One ring of dummy units surrounds both arrays together, 24 × 18 places at 13.0 × 11.54 µm, and the area target is 70,000 µm².
     - ortaf_cint.area_um2, 68,545 µm², in signoff/ortaf_cint.toml.
   * - R8-4
     - The noise bench subtracted the range switches by their schematic device names, which extraction changes, so every noise run with the arrays drawn would give no value.
     - minor
     - The noise deck writes its integrated summary, and a post script leaves out every device under the array cell's instance (xdut.xl.xc), which holds only the range switches. It fails when it finds none.
     - Stretch row noise. ``tests/test_noise_post.py``.
   * - R8-5
     - Four more configurations run one after another and the filter with every block extracted would take CI to 30 to 35 minutes.
     - minor
     - The single-block configurations run beside the filter's in ``make check``. Two benches were made cheaper with their figures unchanged: THD at a 20 ns step and the model's static curve from a ramp (design notes).
     - The clean-clone CI time in the README: 1312 s (21.9 minutes) on 8 cores, with nothing else running, on 2026-12-26.
   * - R9-1
     - 1 MHz range, fs_3v6_cold, full-scale DC input: an overdrive or a wake with RANGE high held Y near 2.8 V.
     - serious
     - X's CMFBs keep their whole tails in both ranges.
     - Rows recover_* in CI and ``make corners``.
