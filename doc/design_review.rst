ORTAF design review
===================

This table holds the findings of the plan's review (DR-1 to DR-8), of the second review of the plan (R2-1), of the review of the first cut on transistors (R3-1 to R3-3) and of the review of the changed plan (R3-4, R3-5), with the case that fails, its severity, the fix in the design, and the bench, row or test that covers it. A part that is not built yet is named as pending, and its row in ``signoff/pending`` says why.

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
     - ortaf_gm_core is drawn by ``scripts/draw_core.py`` (``make core``, run by CI before the checks). ``signoff/ortaf_gm_core.toml`` (kind analog) checks its DRC, LVS and extraction, and every filter bench of ``signoff/ortaf.toml`` simulates the extracted core in all four transconductors, so a missing GDS fails both configurations.
     - ``signoff run signoff/ortaf_gm_core.toml``: drc, lvs, pex, and row f0 at the five corners on the extracted core (359.0 to 698.4 kHz). Every row of ``signoff/ortaf.toml`` on the extracted core. Planted layout fault ``mx2_gate_on_n1``, caught by lvs.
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
     - ``make mc`` (table in ``doc/mismatch.md``): THD from −62.4 to −53.1 dBc over 20 samples at tt with the extracted core, offset sigma 2.30 mV.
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
