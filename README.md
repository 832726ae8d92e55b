# ORTAF

ORTAF is a hard macro for the 3.3 V analog domain of a microcontroller, placed in front of its on-chip ADC. It is a second-order, fully differential gm-C Butterworth low-pass filter with a 500 kHz corner and unity DC gain, built in SKY130 with g5v0d10v5 transistors, cap_mim_m3_1 capacitors and res_high_po resistors. It runs from 3.0 to 3.6 V over −40 to 85 °C, powers down to leakage, and wakes within 10 µs.

Each transconductor is a long-tail pair linearized by adaptive tail biasing. Two square-law cells add K/4·(V1−V2)² to the tail current IB, so the output current is sqrt(K·IB)·(V1−V2) over the whole 1 Vppd input range. A copy of the cells' current feeds the PMOS output sources, so the common-mode feedback only corrects mismatch.

Every block exists as a schematic, and the transconductor core is also drawn. Every filter bench in signoff/ortaf.toml simulates the core extracted from its layout in all four transconductors, with the other blocks as schematics. The tables under Results at tt and Corners were made on the schematic before the core was drawn. The figures with the extracted core are under Drawn core.

## Block diagram

```
                 G1                        G2
 INP, INN ──►──[gm]──►──┬──── X ───►──[gm]──►──┬──── Y ──┬──► OUTP, OUTN
                        │                      │         │
                        ├── C1 to VSSA         ├── C2 to VSSA
                        │                      │         │
                        └───◄──[gm]──◄─────────┼─────────┤   G4, inputs crossed
                                               └──◄[gm]◄─┘   G3, inputs crossed

 G1 to G4   ortaf_gm: ortaf_gm_core, cascodes and output sources, each with its own ortaf_cmfb
 C1, C2     ortaf_cint: MIM unit arrays, P and N interleaved, C1 = 2·C2
 bias       ortaf_bias: mirrors from IREF, the ENA level shifter and the power-down switches
```

H(s) = (G1·G2/C1C2) / (s² + s·G3/C2 + G2·G4/C1C2). With equal transconductors and C1 = 2·C2, Q is 0.707 and the DC gain is 1.

## Results at tt

All figures are from the schematic (hand-written netlists, no extraction), at tt, 3.3 V and 27 °C, each made on 2026-12-24 by `signoff sim signoff/ortaf.toml BENCH --corner tt` with the bench named in the table, before the core was drawn. To repeat them on the schematic now, add `--schematic`.

| figure | limit | value | source | bench |
|---|---|---|---|---|
| 50 kHz passed over 4 MHz (function) | ≥ 25 dB | 36.2 dB | schematic | tb |
| f0, −3 dB | 330 to 760 kHz | 485.0 kHz | schematic | ac |
| Q | (0.707 nominal) | 0.706 | schematic | ac |
| DC gain | 0 ± 0.3 dB | 0.001 dB | schematic | ac |
| THD, 50 kHz, 1 Vppd | ≤ −40 dBc (stretch −50 dBc) | −60.9 dBc | schematic | thd |
| offset, sigma of 20 mismatch samples | ≤ 4 mV | 2.39 mV | schematic | offset (`--samples 20`) |
| wake to 1 % | ≤ 10 µs | 3.86 µs | schematic | wake |
| output common mode after wake | ≤ 50 mV from VCM | 1.96 mV | schematic | wake |
| active supply current | ≤ 550 µA | 213 µA | schematic | supply |
| power-down supply current | ≤ 2 µA (judged at ff_hot) | 0.0028 µA | schematic | supply |
| output noise, 1 kHz to 1 MHz | ≤ 150 µV rms (stretch) | 58 µV rms | schematic | noise |
| CMFB phase margin, X and Y | ≥ 45° | 74.3° at 942 kHz, 61.0° at 1.89 MHz | schematic | cmfb |
| step overshoot, 0.5 V differential | (4.3 % for an ideal Butterworth) | 3.9 % | schematic | step |

The power-down current is the largest of three runs: powered down from the start, and powered down after active with VCCD at its corner value and at 0 V. Its figures here were made on 2026-12-25, after the square-law cells' gates were parked, by the same command with `--schematic`.

## Corners

The worst figure of each row over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold, ff_hot), again from the schematic, each from its own `signoff sim signoff/ortaf.toml BENCH --corner CORNER` run on 2026-12-24. Mismatch is run at tt only.

| figure | limit | worst value | corner |
|---|---|---|---|
| function | ≥ 25 dB | 30.3 dB | ff_cold |
| f0, lowest | ≥ 330 kHz | 368.3 kHz | ss_hot |
| f0, highest | ≤ 760 kHz | 697.6 kHz | ff_cold |
| DC gain | 0 ± 0.3 dB | −0.011 dB | ss_cold |
| THD | ≤ −40 dBc | −53.9 dBc | ff_hot |
| wake to 1 % | ≤ 10 µs | 5.28 µs | ss_hot |
| output common mode after wake | ≤ 50 mV | 2.84 mV | ss_cold |
| power-down current | ≤ 2 µA | 0.0035 µA | ff_hot |
| CMFB phase margin | ≥ 45° | 55.5° on Y | ff_cold |

## Drawn core

The transconductor core (ortaf_gm_core) is drawn by scripts/draw_core.py. The devices come from the kit's Magic generators, and the script places, wires and labels them with klayout.db. `make core` writes build/core/ortaf_gm_core.gds, which is never committed. signoff/ortaf_gm_core.toml checks the core alone: DRC in the kit's KLayout deck and Magic's full rules, LVS with netgen, extraction of capacitance, and the f0 row with the extracted core in all four transconductors and the other blocks as schematics.

![ortaf_gm_core layout](doc/ortaf_gm_core.png)

The layout has four rows. From the top:

| row | devices | arrangement |
|---|---|---|
| PMOS | MK1, MP2, MP1, MQ1, then cell 2 mirrored | abutted, one merged n-well tied to VDDA |
| NMOS | MC1, MS1, M8, MS2, MC2 | M8 in 8 fingers in the middle |
| matched group | MB1, MA1, MB1 in s1; M9, M12, M12, M9 in t; MB2, MA2, MB2 in s2 | three isolated p-wells over deep n-well, each with a dummy at both ends, the cells mirrored about the pair |
| tail, transfer and copy | MT1 to MY2 in halves, common-centroid | 12 halves with a dummy at both ends |

Every piece has its own guard ring, tied to its body. The pair and the cells keep their bodies at their sources (t, s1, s2). The wiring runs on metal2 stubs and metal3 tracks in the channels between the rows, with metal2 trunks at the sides. Every port is labelled on metal3. The device sizes are one table at the top of scripts/draw_core.py, equal to spice/ortaf_gm_core.spice, and the placement follows from the generated devices, so a change of W in both files needs nothing else. Some devices are drawn as two parallel halves (M9, M12, MB1, MB2, MT1 to MY2), which LVS merges.

| figure | value | source | command |
|---|---|---|---|
| area | 28,651 µm² (245.7 × 116.6 µm) | layout | `signoff run signoff/ortaf_gm_core.toml` |
| extracted capacitance, all nets | 1555 fF, of which 583 fF between VDDA and VSSA | extracted | same |
| extracted capacitance on inp, inn | 65 fF, 59 fF | extracted | same |
| extracted capacitance on t | 254 fF, of which 141 fF is the p-well to VDDA | extracted | same |
| f0 at tt | 483.9 kHz | extracted core | same |
| f0 at ss_cold | 528.6 kHz | extracted core | same |
| f0 at ss_hot | 366.5 kHz | extracted core | same |
| f0 at ff_cold | 699.3 kHz | extracted core | same |
| f0 at ff_hot | 489.5 kHz | extracted core | same |
| THD at tt, 50 kHz, 1 Vppd | −61.0 dBc | extracted core | `signoff sim signoff/ortaf.toml ac thd --corner tt` |

That run ends with SIGNOFF PASS: zero DRC errors, an LVS match of 25 devices and 12 ports, and the layout fault (tests/faults/mx2_gate_on_n1.patch) caught by LVS. With the extracted core the thd bench at tt takes about twice as long as on the schematic (82 s against 40 s).

The whole filter meets every row that transistors make with the extracted core in all four transconductors. These are the worst figures over the five corners, from the run of every row on a clean copy that `signoff run signoff/ortaf.toml --only faults` made on 2026-12-25. signoff labels these rows "met on the schematic" because the other blocks are schematics.

| figure | limit | worst value | corner |
|---|---|---|---|
| function | ≥ 25 dB | 30.4 dB | ff_cold |
| f0, lowest | ≥ 330 kHz | 366.5 kHz | ss_hot |
| f0, highest | ≤ 760 kHz | 699.3 kHz | ff_cold |
| DC gain | 0 ± 0.3 dB | −0.011 dB | ss_cold |
| offset, sigma of 20 mismatch samples | ≤ 4 mV | 2.16 mV | tt |
| THD | ≤ −40 dBc (stretch −50 dBc) | −53.6 dBc | ff_hot |
| wake to 1 % | ≤ 10 µs | 5.35 µs | ss_hot |
| output common mode after wake | ≤ 50 mV | 3.30 mV | ff_cold |
| active supply current | ≤ 550 µA | 212.8 µA | tt |
| power-down current | ≤ 2 µA | 0.0019 µA | ff_hot |
| output noise, 1 kHz to 1 MHz | ≤ 150 µV rms (stretch) | 67.9 µV rms | ff_hot |
| CMFB phase margin | ≥ 45° | 55.6° on Y | ff_cold |

That run took 18 minutes on one core, for every bench at every corner and 20 mismatch samples.

## Pins

| pin | direction | description |
|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V analog supply and ground |
| VCCD | supply | 1.8 V logic supply of the enable input |
| INP, INN | input | differential input, common mode 1.65 V, full scale 1 Vppd |
| OUTP, OUTN | output | differential output to the ADC, common mode set by VCM |
| VCM | input | 1.65 V common-mode reference, gate load only |
| IREF | input | 10 µA reference current into the pin, flat in temperature |
| ENA | input | 1.8 V enable, high for active; low, or VCCD missing, keeps ORTAF powered down |

The subcircuit is `ortaf` in spice/ortaf.spice, with its pins in the order `inp inn outp outn vcm iref ena vccd vdda vssa`. Include spice/ortaf_gm.spice and spice/ortaf.spice, and the leaf blocks (ortaf_gm_core, ortaf_cmfb, ortaf_bias, ortaf_cint) from spice/.

## Commands

| command | what it does |
|---|---|
| `make core` | draws the transconductor core into build/core/ortaf_gm_core.gds |
| `make core-plot` | redraws the layout picture doc/ortaf_gm_core.png |
| `make tb CORNER=tt` | runs the whole filter on transistors with a 50 kHz tone, a step and an AC sweep, and prints what it measured |
| `make check` | the test command: sets up a local Python environment, runs the tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make corners` | runs every filter bench and the core's DC sweep gm_dc over the 29 corners of matrix/ortaf_matrix.toml, and writes doc/corners.md. It stays out of CI. Set `JOBS` to the cores you may use (default `nproc`) |
| `make mc SEEDS=20` | runs every filter bench with SEEDS fixed-seed mismatch samples at tt, and the AC sweep also at ss_hot and ff_cold, from matrix/ortaf_mc.toml, and writes doc/mismatch.md |

Any bench runs alone with `signoff sim signoff/ortaf.toml BENCH --corner CORNER`, with the extracted core, or on the schematic alone with `--schematic`. The block benches gm_dc (added tail current and G against V1−V2, the tool that sets the cells' ratios), gm_ac and cmfb_gm run the same way.

The integrating arrays are generated. After you change a unit count, run `python3 scripts/gen_cint.py --c1-units 105 --c2-units 33 --columns 16 --out spice/ortaf_cint.spice` with the new counts.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every bench |
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is in signoff/pending |
| Python 3 with venv | measurement code and tests; `make check` installs numpy, scipy, matplotlib and pytest from requirements.txt |
| make, patch | the targets above, and the planted faults that `signoff run` applies to a copy |
| Magic, KLayout (klayout.db from $PYTHON_EXE) | the core's devices, its drawing and its picture; signoff also runs Magic, netgen and KLayout for DRC, LVS and extraction |
| sky130A | the process kit, found at $PDK_ROOT |

.ci/run installs the system packages, checks that ngspice, signoff, Magic, netgen and KLayout are on the PATH, runs `make core`, and then `make check`.

## Status

ORTAF is not signed off. `signoff run signoff/ortaf.toml` ends with SIGNOFF OPEN, as in the run of .ci/run on a clean clone on 2026-12-24: every row that transistors make is met on the schematic at each corner that the row is judged at, the planted fault is caught, and what stays open is not built yet. What is not met or not built yet is listed, with its reason, in signoff/pending, which `make check` prints. The review findings and their coverage are in doc/design_review.rst, and the failures met while designing are in doc/design_notes.md.
