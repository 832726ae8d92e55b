ORTAF design review
===================

This table holds the findings of the plan's review (DR-1 to DR-8) and of the second review of the plan (R2-1), with the case that fails, its severity, the fix in the design, and the bench, row or test that covers it. A part that is not built yet is named as pending, and its row in ``signoff/pending`` says why.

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
     - Not built yet. The model must take C1 and C2 per corner from AC runs of the arrays, ortaf_gm and ortaf_cmfb at their operating point and the load gate, and compute the −3 dB point of H(s).
     - Pending: row model_f0. The ac bench now prints Q and the natural frequency beside f0 for the model to fit.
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
     - ac bench, row dc_gain at every corner. The model's gain yield is pending with the model.
   * - DR-8
     - With f0 at 500 kHz at tt the ff_cold end lands near 729 kHz, 4 % under the 760 kHz limit.
     - minor
     - The arrays put f0 at 485 kHz at tt.
     - ac bench, row f0 at every corner.
   * - R2-1
     - No configuration checks the drawn core's DRC and LVS or holds f0 and THD to the extracted core. An LVS error, or parasitics that move f0 at ff_cold from 710 to 770 kHz, would pass while the benches simulate the hand-written core.
     - serious
     - Not built yet, because the core is not drawn. Once it is, ortaf_gm_core gets a configuration of kind analog (DRC, LVS, extraction), and the ac, thd and model benches take the netlist extracted in that CI run and fail if it is missing.
     - Pending: drawn_core, in ``signoff/pending``.
