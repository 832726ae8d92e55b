# ORTAF

ORTAF is a hard macro for the 3.3 V analog domain of a microcontroller, placed in front of its on-chip ADC. It is a second-order, fully differential gm-C Butterworth low-pass filter with a 500 kHz corner and unity DC gain, built in SKY130 with g5v0d10v5 transistors, cap_mim_m3_1 capacitors and res_high_po resistors. It runs from 3.0 to 3.6 V over −40 to 85 °C, powers down to leakage, and wakes within 10 µs. A 5-bit code TRIM scales the transconductors' tail current to trim f0 at 27 °C, and RANGE high halves the integrating capacitors for a second range with f0 at 1 MHz.

Each transconductor is a long-tail pair linearized by adaptive tail biasing. Two square-law cells add K/4·(V1−V2)² to the tail current IB, so the output current is sqrt(K·IB)·(V1−V2) over the whole 1 Vppd input range. A copy of the cells' current feeds the PMOS output sources, so the common-mode feedback only corrects mismatch.

Every leaf block exists as a hand-written schematic and is drawn and extracted. Every filter bench in signoff/ortaf.toml simulates the five leaf blocks extracted together, and every row of the filter that transistors make is met at the five locked corners in CI. A Python model fitted from block sweeps at each corner gives THD against amplitude and the yield of f0 and DC gain, and the control logic ortaf_ctrl (doc/logic.md) drives ENA, TRIM and RANGE in the wake and mode benches and goes through the stock OpenROAD flow. The datasheet is doc/datasheet.md.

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
 C1, C2     ortaf_cint: MIM unit arrays, P and N interleaved, C1 = 2·C2, part of each
            array on bottom-plate switches that RANGE high opens
 bias       ortaf_bias: mirrors from IREF, the trim DAC, the level shifters of ENA, TRIM
            and RANGE, and the power-down switches
 logic      ortaf_ctrl: ENA, TRIM[4:0] and RANGE from flops, and ready
```

H(s) = (G1·G2/C1C2) / (s² + s·G3/C2 + G2·G4/C1C2). With equal transconductors and C1 = 2·C2, Q is 0.707 and the DC gain is 1.

## Results

The tt column and the worst corner come from `make corners` (29 corners of process, supply, temperature and passives, table in doc/corners.md), run on 2026-12-26 with every leaf block extracted, with the three CMFB margin benches run again by `make corners-again` after a fix of their deck's operating point. The spread comes from `make mc SEEDS=20` (20 fixed-seed mismatch samples at tt, table in doc/mismatch.md), run on 2026-12-26 on the same netlists. doc/layouts.md sets the corner figures of f0, Q, THD, CMFB margin, wake and noise with only the core extracted (doc/corners_core.md) beside those with every block extracted. The arrays' unit counts were set again for their drawn wiring (122 and 43 units per side, 68 and 35 of them switched, from 126, 45, 64 and 33), so f0 at tt stays near 486 kHz and the table shows what the layouts moved after that. Unless a row says otherwise, TRIM is 16 and RANGE low.

| figure | limit | tt | worst over 29 corners | over 20 samples at tt |
|---|---|---|---|---|
| 50 kHz passed over 4 MHz (function) | ≥ 25 dB | 36.5 dB | 30.2 dB at ff_cold | 36.3 to 36.6 dB |
| f0, −3 dB | 330 to 760 kHz | 486.0 kHz | 363.1 kHz at ss_hot, 698.3 kHz at ff_cold | 479.9 to 491.1 kHz, σ 3.0 kHz |
| Q | (0.707 nominal) | 0.711 | 0.697 to 0.725 | 0.707 to 0.717 |
| DC gain | 0 ± 0.3 dB | −0.0001 dB | −0.0036 dB at ss_3v6_hot | −0.066 to 0.042 dB |
| THD, 50 kHz, 1 Vppd | ≤ −40 dBc (stretch −50 dBc) | −64.3 dBc | −54.2 dBc at sf_3v0_hot | −63.6 to −55.2 dBc |
| THD with the input and VCM at 1.55 V (own row) | ≤ −40 dBc | −63.5 dBc | −46.8 dBc at fs_3v6_cold | −63.5 to −55.4 dBc |
| offset, sigma | ≤ 4 mV | | | 2.44 mV |
| wake to 1 %, ENA from ortaf_ctrl | ≤ 10 µs | 4.94 µs | 5.70 µs at ss_3v6_hot | 4.84 to 5.02 µs |
| ready after the output settles, 50 MHz clock | ≥ 0 (own row) | 5.30 µs | 4.54 µs at ss_3v6_hot | |
| output common mode after wake | ≤ 50 mV from VCM | 0.60 mV | 4.04 mV at ff_3v0_cold | up to 5.2 mV |
| active supply current | ≤ 550 µA (judged at tt) | 359 µA | 385 µA at sf_3v6_hot | 351 to 365 µA |
| power-down supply current | ≤ 2 µA (judged at ff_hot) | 0.0042 µA | 0.0070 µA at sf_3v6_hot | up to 0.0044 µA |
| output noise, 1 kHz to 1 MHz | ≤ 150 µV rms (stretch) | 54.6 µV rms | 63.6 µV rms at ss_hot_rclow | 54.4 to 54.8 µV rms |
| CMFB phase margin, X and Y | ≥ 45° | 75.1° and 63.5° | 58.3° at ff_cold | 63.2° and more |
| step overshoot, 0.5 V differential | (4.3 % for an ideal Butterworth) | 4.1 % | 3.8 to 4.7 % | 3.9 to 4.4 % |
| model f0 against the transistors | ≤ 3 % | 0.20 % | 0.39 % at sf_3v0_hot | up to 1.65 % (`make model`, every block extracted) |

The 1 MHz range (RANGE high) repeats the benches with their own rows, at the limits of the plan's table; the filter's tone moves to 100 kHz and the stop band to 8 MHz. RANGE high also turns off 0.55 of the two CMFBs on Y, while the two on X keep their whole tails.

| figure, 1 MHz range | limit | tt | worst over 29 corners | over 20 samples at tt |
|---|---|---|---|---|
| 100 kHz passed over 8 MHz | ≥ 25 dB | 36.4 dB | 30.3 dB at ff_cold | 36.2 to 36.6 dB |
| f0, −3 dB | 660 to 1520 kHz | 974.0 kHz | 731.6 kHz at ss_hot, 1391.9 kHz at ff_cold | 961.5 to 984.9 kHz, σ 6.2 kHz |
| DC gain | 0 ± 0.3 dB | −0.0000 dB | −0.0067 dB at ss_3v6_hot | −0.067 to 0.041 dB |
| THD, 100 kHz, 1 Vppd | ≤ −40 dBc (stretch −50 dBc) | −63.0 dBc | −55.0 dBc at sf_3v0_hot | −62.4 to −55.1 dBc |
| CMFB phase margin, worse of X and Y | ≥ 45° | 62.0° | 57.5° at ff_cold | 61.8° and more |
| wake to 1 % | ≤ 10 µs | 7.12 µs | 7.23 µs at sf_3v6_cold | 7.12 to 7.13 µs |
| output common mode after wake | ≤ 50 mV from VCM | 0.68 mV | 7.75 mV at ss_cold_rclow | up to 8.8 mV |
| plates opened after X and Y settle at VCM | ≥ 0 (own row) | 3.23 µs | 2.77 µs at ss_3v6_cold | 3.04 µs and more |
| ready after the output settles | ≥ 0 (own row) | 3.12 µs | 3.01 µs at sf_3v6_cold | 3.11 µs and more |
| output common mode 10 µs after 1.0 V differential for 2 µs, 0.5 V differential DC input, TRIM 0 (own row) | ≤ 50 mV from VCM | 12.3 mV | 51.9 mV at ss_cold_rclow, the only miss | |
| differential output after that overdrive, against its value before (own row) | ≤ 1 % | 0.0006 % | 0.0027 % at sf_3v0_hot | |
| output common mode after a wake with RANGE high at its pin, same input (own row) | ≤ 50 mV from VCM | 12.3 mV | 52.0 mV at ss_cold_rclow, the only miss | |
| differential output after that wake, against the normal wake (own row) | ≤ 1 % | 0.0004 % | 0.0019 % at sf_3v6_hot | |

The trim bench searches the code at 27 °C and 3.3 V with each corner's own process and passives, then runs the filter at the corner's supply and temperature with that code. The code found goes from 6 (the ff part with low passives) to 28 (the ss part with high passives), and is 18 at tt in both ranges.

| figure, after the trim at 27 °C | limit | tt | worst over 29 corners | over 20 samples at tt |
|---|---|---|---|---|
| f0 error at 27 °C, 500 kHz range (own row) | ± 3 % | 0.00 % | 0.67 % at sf_3v0_cold | −0.66 to 0.63 % |
| f0 at the corner, 500 kHz range (own row) | 330 to 760 kHz | 500.0 kHz | 420.9 kHz at ss_hot, 630.9 kHz at ff_cold_rchigh | 496.7 to 503.2 kHz |
| THD at the code found, 50 kHz (own row) | ≤ −40 dBc (stretch −50 dBc) | −64.3 dBc | −55.5 dBc at sf_3v0_hot | |
| f0 error at 27 °C, 1 MHz range (own row) | ± 3 % | 0.24 % | 0.61 % at ff_cold_rchigh | −0.68 to 0.70 % |
| f0 at the corner, 1 MHz range (own row) | 660 to 1520 kHz | 1002.4 kHz | 840.5 kHz at ss_hot, 1269.2 kHz at ff_cold_rchigh | 993.2 to 1007.0 kHz |
| THD at the code found, 100 kHz (own row) | ≤ −40 dBc (stretch −50 dBc) | −63.5 dBc | −55.4 dBc at ss_cold_rclow | |
| active supply current at TRIM 31 (own row) | ≤ 550 µA (judged at tt) | 515 µA | 539 µA at sf_3v6_hot | |
| power-down supply current at TRIM 0 and 31 (own row) | ≤ 2 µA (judged at ff_hot) | 0.0036 µA | 0.0070 µA at sf_3v6_hot | |
| CMFB phase margin at TRIM 0 and 31, both ranges (own rows) | ≥ 45° | 63.5° (500 kHz range) | 58.4° at ff_cold in the 500 kHz range, 56.7° at ff_cold in the 1 MHz range | |

`make trim-table` (doc/trim.md, run on 2026-12-26 with every leaf block extracted) gives f0 at tt against the code: from 0.844 of its value at code 16 at code 0 to 1.214 at code 31 in the 500 kHz range (410.3 to 589.9 kHz), with steps of 0.73 to 1.44 % of f0, and 0.842 to 1.216 in the 1 MHz range.

The mode bench drives ortaf_ctrl in d_cosim. It wakes from power-down with RANGE high and TRIM at 0, sets RANGE low and then TRIM to 31, and takes the later of the output within 1 % and its common mode within 50 mV of VCM after each of the three events.

| figure, mode changes | limit | tt | worst over 29 corners | over 20 samples at tt |
|---|---|---|---|---|
| settling after the wake and each change (own row) | ≤ 10 µs | 7.33 µs | 7.33 µs at tt | 7.14 to 7.36 µs |
| ready after the output settles (own row) | ≥ 0 | 2.91 µs | 2.91 µs at tt | 2.88 µs and more |

The model row comes from `make model` (doc/model.md), run on 2026-12-26 at the same 29 corners and with 20 mismatch samples at tt, and compares the model's f0 with the filter's own AC sweep on the same netlists. The logic's own figures come from one run each and no corner moves them: the logic bench counts 0 failures in 155,174 checks and its reset test 0 unknowns in 1,736 samples, and the flow ends with 0 violations, a worst setup slack of 13.60 ns and a worst hold slack of 0.21 ns over the slow and fast corners (doc/logic.md).

The power-down current is the largest of three states of the supply bench: powered down from the start, where leakage sets every undriven node, and powered down after an active phase with VCCD at its corner value and at 0 V. It counts VDDA and VCCD. IREF is tied to VSSA while ENA is low, so a reference left on sinks its 10 µA into VSSA outside that figure; switch the reference off with ENA. The mismatch run also repeats the AC sweep at ss_hot (f0 from 359.3 to 366.1 kHz) and at ff_cold (687.3 to 707.9 kHz).

The corner matrix also runs the core's DC sweep gm_dc. The added tail current at V1−V2 = 0.5 V lies between 0.84 and 1.11 of K/4·(V1−V2)² over the 29 corners, and the linearity error over ±0.5 V between 0.16 and 1.82 %. The cells' sizes were set for the best worst-case THD, and the ratio at each corner, and at the codes that the trim finds, is kept in doc/design_notes.md.

The input common-mode range is narrow. `make cmrange` (doc/cmrange.md, run on 2026-12-26 with every leaf block extracted) sweeps the input common mode from 1.2 to 2.1 V in steps of 0.1 V at tt, ss_cold, ff_hot and the four 3.0 V cold corners of the matrix, at TRIM 16. THD stays within −40 dBc and the DC gain within ±0.3 dB from 1.5 to 1.9 V at tt, and from 1.6 to 1.8 V at every one of those corners: the low end lies at 1.5 or 1.6 V, and the high end falls to 1.8 V at ff_hot and sf_3v0_cold, which give −39.7 and −39.3 dBc at 1.9 V. Below the range THD falls first, to about −30 dBc at 1.4 V at tt. With both common modes at 1.55 V, THD is −46.8 dBc at worst over the 29 corners (row thd_cm_low, fs_3v6_cold). At the codes that the trim finds at 27 °C (doc/cmrange_trim.md, same run) the range is the same as at code 16 or wider: 1.6 to 2.0 V at ss_cold with TRIM 28, 1.5 to 1.8 V at ff_hot and 1.5 to 1.9 V at ff_3v0_cold with TRIM 6. The CMFB margins of X and Y are kept apart in doc/margins.md (`make margins`), since the corner table shows only the worse of the two.

## Model

The Python model in model/ortaf_model.py holds the filter as two node pairs, X and Y, each written for the differential voltage with the capacitance and conductance of one side. Each transconductor is a polynomial static curve about its offset, with an excess phase (a delay or a pole, whichever fits its AC sweep) and an input-referred noise density. H(s) follows from the node admittances, and f0 is found numerically as the point 3 dB below the gain at 10 Hz, because Q moves off 0.707 at the corners. THD comes from a time-domain solution of the two nodes with the static curves, read by the project's own FFT in meas/spectrum.py.

The model bench (`signoff sim signoff/ortaf.toml model --corner CORNER`) takes every parameter from block sweeps at its corner, through model/decks/blocks.sp and model/fit.py:

| parameter | from |
|---|---|
| G, static curve, offset | a slow ramp of one transconductor's input over ±0.9 V, loaded by its output stage and CMFB |
| excess phase | its transconductance from 50 kHz to 5 MHz, outputs at AC ground |
| output conductance and capacitance | its output admittance, inputs still |
| C1 and C2 per side | AC runs of the MIM array at the kit's cap corner, the transconductor's input and output, the CMFB input and the bias block's park devices, plus the estimated wire loads of ortaf_loops in spice/ortaf.spice |
| ADC load | the load gate into 2 pF, as a series R and C |
| noise density | .noise of a second transconductor into noiseless 1 MΩ loads |
| spread of G between transconductors | a third transconductor on the same bias block |

The bench then runs benches/ac.sp on the same netlists and prints the model's figures beside the transistors' (f0_khz against f0_transistor_khz, and f0_err_pct, the magnitude of their difference in percent). Row model_f0 of the specification holds f0_err_pct within 3 %, and the project's own rows model_f0_range, model_dc_gain and model_thd hold the model's f0, DC gain and THD to the specification's limits. The planted fault tests/faults/vbn_diode_short.patch draws the bias block's vbn diode too short, and row model_f0_range catches it: in the clean-clone run of .ci/run on 2026-12-26, `make check` caught all seven planted faults of `signoff/ortaf.toml` in 177 s, this one with a model f0 of 306.3 kHz at ss_hot.

`make model` ran on 2026-12-26 at the 29 corners of matrix/corners.toml and with 20 fixed-seed mismatch samples at tt, and wrote doc/model.md and doc/model.json. Every figure below comes from the model fitted with every leaf block extracted, except the transistor column, which is the filter's own AC sweep on the same netlists.

| figure | model | transistors |
|---|---|---|
| f0 at tt | 487.0 kHz | 486.0 kHz |
| f0 error, largest over 29 corners | 0.39 % at sf_3v0_hot (row model_f0 allows 3 %) | |
| f0 error over 20 mismatch samples at tt | up to 1.65 % (each sample fits one transconductor, while the filter holds four) | |
| f0 over 29 corners | 364.4 kHz at ss_hot to 698.0 kHz at ff_cold | 363.1 to 698.3 kHz |
| f0 error in the 1 MHz range (own row model_f0_1m, 3 %) | 0.69 % at tt, 1.41 % at ss_cold_rclow the largest over 29 corners, up to 2.16 % over the samples | |
| Q at tt | 0.7130 | 0.7110 |
| THD at 1 Vppd, 50 kHz, worst over 29 corners | −53.1 dBc at sf_3v0_hot | see doc/corners.md |
| output noise, 1 kHz to 1 MHz, at tt | 54.5 µV rms | see doc/corners.md |
| input-referred offset sigma of one transconductor | 1.61 mV (about 2.3 mV at the output for G1 against G4) | see doc/mismatch.md |
| G sigma, own and common to the bias block | 0.27 % and 0.56 % | |
| f0 and DC gain over 1000 draws at tt | σ 3.6 kHz and 0.034 dB, yield 100 % at every corner | |

Above 1 Vppd the pair leaves its range and the model's THD rises quickly, to between −71 and −47 dBc at 1.2 Vppd, and to between −60 and −41 dBc at 1.4 Vppd at the 19 corners where it is solved. At the other 10, the cold ones, no polynomial follows the static curve over the span that 1.4 Vppd needs (at fs_3v0_cold and fs_3v6_cold not over that of 1.3 Vppd either), so those points are listed as not solved.

## Drawn blocks

Every leaf block is drawn by a short script of its own in layout/. The devices come from the kit's Magic generators, and each script places, wires and labels them with klayout.db. layout/common.py holds what the scripts share: reading the kit's devices, their terminals, stubs, tracks, the metal spacing checks and labels. `make layout` writes build/layout/CELL.gds for every block, and `make core` draws the core alone. No GDS is committed.

Each drawn block has a configuration of its own, signoff/CELL.toml, which checks DRC in the kit's KLayout deck and in Magic's full rules, LVS with netgen and extraction of capacitance, and runs one row of the specification with that block extracted in every position and the other blocks as schematics. signoff/ortaf.toml gives every drawn block its layout key, so every filter bench and every command bench simulates the five blocks extracted together. The estimated wire loads inside the blocks have left their schematics, and those between blocks (in ortaf_gm and ortaf_loops) stay until the macro is assembled.

| block | arrangement | area (target) | LVS | wiring | row of its configuration, worst over the five corners |
|---|---|---|---|---|---|
| ortaf_gm_core | the pair and both square-law cells in three isolated p-wells, interdigitated with dummies, the cells mirrored about the pair | 28,651 µm² (12,000 µm² at the macro step) | 25 devices, 12 ports | 1646 fF | f0 373.6 to 724.0 kHz |
| ortaf_gm_out | output sources and copy mirror interdigitated in one row with dummies, P and N halves mirrored, each cascode under its source | 4,202 µm² (6,000) | 10 devices, 11 ports | 704 fF | thd −59.5 dBc at ss_cold |
| ortaf_cmfb | each part's four sensing devices in a common-centroid quad, tails and diodes mirrored | 2,717 µm² (3,500) | 19 devices, 9 ports | 261 fF | cmfb_margin 57.2° at ff_cold, 54.8° in the 1 MHz range (own row) |
| ortaf_bias | DAC segments in one row beside the vbp diode, by weight, with the base split across the centre and dummies at both ends, the vbcp resistors between dummy strips, one tap ring around each run of like devices | 18,980 µm² (15,000) | 94 devices, 27 ports | 2041 fF | wake 4.88 µs at ff_hot |
| ortaf_cint | each unit at the place its instance name gives, one ring of dummy units around both arrays, range switches at the right edge | 68,545 µm² (70,000) | 334 devices, 6 ports | 3543 fF | f0 365.5 to 700.0 kHz, f0_1m 739.5 to 1401.6 kHz (own row) |

The figures come from `make check` in the clean-clone run of .ci/run on 2026-12-26, where every configuration ended with SIGNOFF PASS but ortaf_bias, which ended SIGNOFF OPEN on its area alone. The core's configuration also plants a layout fault, cell 2's transfer device wired to n1 (tests/faults/mx2_gate_on_n1.patch), which LVS catches. The bias block misses its area target after three drawings, and signoff/pending says why. A block's configuration keeps the other blocks as schematics, whose wiring to each other is only estimated, so its figures sit a little off those of the filter with every block extracted: f0 at ff_cold is 724.0 kHz with the core alone extracted against 698.3 kHz with every block extracted, because the arrays' own wiring is missing.

![ortaf_gm_core layout](doc/ortaf_gm_core.png)

![ortaf_gm_out layout](doc/ortaf_gm_out.png)

![ortaf_cmfb layout](doc/ortaf_cmfb.png)

![ortaf_bias layout](doc/ortaf_bias.png)

![ortaf_cint layout](doc/ortaf_cint.png)

The core's layout has four rows. From the top:

| row | devices | arrangement |
|---|---|---|
| PMOS | MK1, MP2, MP1, MQ1, then cell 2 mirrored | abutted, one merged n-well tied to VDDA |
| NMOS | MC1, MS1, M8, MS2, MC2 | M8 in 8 fingers in the middle |
| matched group | MB1, MA1, MB1 in s1; M9, M12, M12, M9 in t; MB2, MA2, MB2 in s2 | three isolated p-wells over deep n-well, each with a dummy at both ends, the cells mirrored about the pair |
| tail, transfer and copy | MT1 to MY2 in halves, common-centroid | 12 halves with a dummy at both ends |

In every transistor block the device sizes are one table at the top of the block's script, equal to its schematic, and the placement follows from the generated devices. A planted fault in a drawn block patches its script and its schematic together and rebuilds the block, because the filter benches simulate the extracted layout.

## Pins

| pin | direction | description |
|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V analog supply and ground |
| VCCD | supply | 1.8 V logic supply of the enable input |
| INP, INN | input | differential input, common mode 1.65 V, full scale 1 Vppd |
| OUTP, OUTN | output | differential output to the ADC, common mode set by VCM |
| VCM | input | 1.65 V common-mode reference, gate load only |
| IREF | input | 10 µA reference current into the pin, flat in temperature. IREF is tied to VSSA while ENA is low, so switch the reference off with ENA. The power-down current counts VDDA and VCCD. |
| ENA | input | 1.8 V enable, high for active; low, or VCCD missing, keeps ORTAF powered down |
| TRIM[4:0] | input | 1.8 V f0 trim code, 16 from ortaf_ctrl at reset; it scales the whole tail current of every transconductor |
| RANGE | input | 1.8 V range select, low for the 500 kHz range, high for the 1 MHz range; low, or VCCD missing, keeps the 500 kHz range |

The subcircuit is `ortaf` in spice/ortaf.spice, with its pins in the order `inp inn outp outn vcm iref ena trim4 trim3 trim2 trim1 trim0 range vccd vdda vssa`. ortaf_ctrl (rtl/ortaf_ctrl.sv) drives ENA, TRIM and RANGE from flops, takes the code and the range from the microcontroller's registers (trim_in, range_in), and raises ready 512 clock cycles after a wake or a change of either while enabled. After a wake it holds RANGE low for 350 cycles (7 µs at 50 MHz), until X and Y sit at VCM. The 1 MHz range wakes within 10 µs with the 50 MHz clock, the one clock of the wake benches. At 35 MHz the wake fails, because RANGE itself rises 10.0 µs after ENA. Include spice/ortaf_gm.spice and spice/ortaf.spice, and the leaf blocks (ortaf_gm_core, ortaf_gm_out, ortaf_cmfb, ortaf_bias, ortaf_cint) from spice/.

## Commands

| command | what it does |
|---|---|
| `make layout` | draws every block that has a script in layout/ into build/layout/CELL.gds |
| `make core` | draws the transconductor core alone into build/layout/ortaf_gm_core.gds |
| `make layout-plot` | redraws the layout pictures doc/CELL.png |
| `make layout-table` | compares the corner table with only the core extracted (doc/corners_core.md) with the one of every block extracted (doc/corners.md), and writes doc/layouts.md |
| `make tb CORNER=tt` | runs the whole filter on transistors with a 50 kHz tone, a step and an AC sweep, and prints what it measured |
| `make sim BENCH=mode CORNER=ss_hot` | runs one bench of signoff/ortaf.toml at one corner, after drawing the blocks and compiling the logic that it needs |
| `make check` | the test command: sets up a local Python environment, runs the tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make corners` | runs every filter bench and the core's DC sweep gm_dc over the 29 corners of matrix/ortaf_matrix.toml, and writes doc/corners.md. It stays out of CI. Set `JOBS` to the cores you may use (default `nproc`) |
| `make corners-again AGAIN=cmfb,cmfb_codes` | runs the named benches over the 29 corners again, and writes doc/corners.md with them taken from this run and every other bench from the last `make corners` |
| `make mc SEEDS=20` | runs every filter bench with SEEDS fixed-seed mismatch samples at tt, and the AC sweep also at ss_hot and ff_cold, from matrix/ortaf_mc.toml, and writes doc/mismatch.md |
| `make logic-sim` | compiles ortaf_ctrl into build/logic/ortaf_ctrl.vvp for the d_cosim of the wake, wake_1m and mode benches |
| `make flow` | takes ortaf_ctrl through the stock OpenROAD flow in build/flow and prints its violations and worst slack (doc/logic.md) |
| `make cmrange` | runs the thd and ac benches with the input common mode vicm from 1.2 to 2.1 V at tt, ss_cold, ff_hot and the 3.0 V cold corners of the matrix at TRIM 16, and writes doc/cmrange.md; then searches the trim code at 27 °C for the ss and ff parts with the trim bench, repeats the sweep at ss_cold with the ss code and at ff_hot and ff_3v0_cold with the ff code, and writes doc/cmrange_trim.md |
| `make trim-table` | runs the ac and ac_1m benches at tt with TRIM at each of the 32 codes and writes doc/trim.md, f0 against the code in both ranges |
| `make margins` | runs the cmfb bench over the 29 corners and writes doc/margins.md with the phase margin and crossover of X and of Y |
| `make thd-amplitude` | runs the thd bench at 0.25 to 2 Vppd at the five corners of signoff/ortaf.toml and writes doc/thd_amplitude.md |
| `make datasheet` | runs the step and wake benches at tt, draws the plots in doc/ and writes doc/datasheet.md from the committed tables and the model records doc/model.json. It fails while doc/model.json is missing |
| `make model` | runs the model bench at the 29 corners of matrix/corners.toml and with SEEDS mismatch samples at tt, and writes doc/model.md and doc/model.json from its records: the model against the transistors, THD against amplitude and the 1000-draw yield of f0 and DC gain. It stays out of CI |

Any bench runs alone with `make sim BENCH=NAME CORNER=CORNER`, which draws the layouts and compiles ortaf_ctrl first. Once they are built, `signoff sim signoff/ortaf.toml BENCH --corner CORNER` runs it the same way, with the drawn blocks extracted, or on the schematics alone with `--schematic`. The block benches gm_dc (added tail current and G against V1−V2, the tool that sets the cells' ratios), gm_ac and cmfb_gm run the same way.

The integrating arrays are generated. After you change a unit count, run `python3 spice/gen_cint.py --c1-units 122 --c2-units 43 --c1-switched 68 --c2-switched 35 --x-switch 20,0.5,2 --y-switch 10,0.5,1 --columns 16 --out spice/ortaf_cint.spice` with the new counts (the switched units are those that RANGE high opens; a switch is given as its W and L in µm and its number of fingers).

## Tools

| tool | use |
|---|---|
| ngspice 45 | every bench |
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is in signoff/pending |
| Python 3 with venv | measurement code and tests; `make check` installs numpy, scipy, matplotlib and pytest from requirements.txt |
| make, patch | the targets above, and the planted faults that `signoff run` applies to a copy |
| Magic, KLayout (klayout.db from $PYTHON_EXE) | the drawn blocks' devices, their drawing and their pictures; signoff also runs Magic, netgen and KLayout for DRC, LVS and extraction |
| Icarus Verilog, Yosys, OpenROAD flow ($FLOW_HOME) | the logic benches, ortaf_ctrl in d_cosim, and its flow run |
| sky130A | the process kit, found at $PDK_ROOT |

.ci/run installs the system packages, checks that ngspice, signoff, Magic, netgen, KLayout, Icarus Verilog, Yosys and OpenROAD are on the PATH, that $FLOW_HOME and $PDK_ROOT exist and that $PYTHON_EXE holds the klayout module, and runs the test command, `make check`. Every target that simulates the filter depends on the drawn blocks' GDS files in build/layout/, which make draws again when a block's schematic, its script in layout/ or layout/common.py is newer, and on the compiled ortaf_ctrl, so on a fresh clone `make tb CORNER=tt` and `make check` need nothing run before them. A clean clone of commit 1878b3d ran .ci/run with an empty HOME on this 8-core machine, with nothing else running, in 1312 s (21.9 minutes), exit code 0, 615 passed tests, signoff/ortaf.toml and four block configurations SIGNOFF PASS and ortaf_bias SIGNOFF OPEN on its area alone, and `make tb CORNER=tt` ran green on a fresh clone of commit 890c145 in 134 s. The single-block configurations run beside signoff/ortaf.toml at a lower priority, and the tests beside both.

## Status

Every part of the specification is built: the four blocks, every leaf block drawn and extracted, the model with its bench, the enable logic with its benches and flow run, the planted faults and the datasheet. The plan's later work is built too: the f0 trim through the tail current, the 1 MHz range on bottom-plate switches, and the mode changes carried by ortaf_ctrl, with rows of their own. `signoff run signoff/ortaf.toml` holds every locked row, the project's own rows (ready margins, THD with the common modes at 1.55 V, the rows of the 1 MHz range, of the trim and of the mode changes, the recovery from an overdrive and from a wake with RANGE high, and the model's f0, DC gain and THD held to the specification's limits) and seven planted faults: G4's inputs swapped (row f0), the park of n1 left out of the core (row ipd), the vbn diode drawn too short in the bias block's script and schematic (row model_f0_range), ready one clock early and ready kept high over a change of TRIM (both row logic_bench), the range switches' gates on the inverted range line (row f0_1m), and the DAC's base segment at half its width, drawn and written alike (row trim_f0_err). Each drawn block's own configuration holds its DRC, LVS, extraction and row, and the core's also a layout fault caught by LVS. `make check` prints the verdict of each configuration, and only SIGNOFF PASS is signed off.

What is not met is listed, with its reason, in signoff/pending, which `make check` prints. It holds five entries of the project's own: the core's linearity and added-current rows of the corner matrix, stretch rows that gate nothing, while THD, which they stand in for, meets −50 dBc at every corner; the DAC's step of 3.12 % of the tail at ss_cold against the design target of 3 %, while the f0 error after the trim stays within ±0.7 % at every corner; the bias block's area, 18,980 µm² after three drawings against the plan's 15,000 µm²; the output common mode with a full-scale DC input in the 1 MHz range at TRIM 0, 51.9 mV from VCM at ss_cold_rclow against the recover rows' 50 mV; and the compaction of the drawn core, which comes with the macro's floorplan.

The review findings and their coverage are in doc/design_review.rst, and the failures met while designing are in doc/design_notes.md.
