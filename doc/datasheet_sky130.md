# csa_shaper on SKY130: datasheet

Written by `make characterise KIT=sky130` on 25 December 2026, 02:39 UTC, at commit a454d3e, with CACE 2.13.0. Every figure comes from the decks under `benches/sky130/`, run by CACE; a figure marked (n) was run in plain ngspice because CACE left no result for it.

- Schematic netlist `csa_shaper.spice`: cace exited with 2 (a limit was missed, or CACE refused its command line).
- Extracted netlist `csa_shaper.spice`: cace exited with 0 (every parameter ran and met its limits).

## Pins

| Pin | Type | Direction | Description |
|---|---|---|---|
| `in` | signal | input | detector input, charge-sensitive |
| `out` | signal | output | shaped output, buffered, for 0.2 pF to 2 pF |
| `vdd` | power | inout | supply |
| `vss` | ground | inout | ground |

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical | typical |
| ss_cold | ss | 1.08 | -40 | high | high |
| ss_hot | ss | 1.08 | 85 | high | high |
| ff_hot | ff | 1.32 | 85 | low | low |
| ff_cold | ff | 1.32 | -40 | low | low |
| ss_lowpass_cold | ss | 1.08 | -40 | low | low |
| ff_highpass_hot | ff | 1.32 | 85 | high | high |
| ff_hot_lowvdd | ff | 1.08 | 85 | low | low |

## Summary

Each row must hold at every corner on the extracted netlist; the schematic has no wiring capacitance, so its figures are shown for comparison.

| Row | Limit | Unit | Schematic, worst | Met | Extracted, worst | Met |
|---|---|---|---|---|---|---|
| enc | at most 350 | e- rms | 323.0 at ss_hot | yes | 332.8 at ss_hot | yes |
| power | at most 100 | uW | 90.6 at ff_hot | yes | 87.63 at ff_hot | yes |
| gain | 6 to 12 | mV/fC | 10.7 at ff_cold | yes | 7.53 at ss_hot | yes |
| peaking | 150 to 250 | ns | 130.6 at ff_cold | no | 153.5 at ff_cold | yes |
| inl | at most 1 | % | 0.309 at ss_lowpass_cold | yes | 0.351 at ss_lowpass_cold | yes |
| yield | at least 0.95 |  | 1 at tt_vdd_1.08 | yes | 1 at tt_vdd_1.08 | yes |
| prediction | at most 25 | % | 0.411 at tt | yes | 0.684 at tt | yes |
| startup | at least 1 |  | 1 at tt | yes | 1 at tt | yes |
| area | at most 10000 | um2 | 72853 at layout | no (stretch) | 72853 at layout | no (stretch) |
| phase_margin | at least 50 | deg | 70.54 at ff_hot, 2pF | yes | 65.05 at ff_hot, 0.2pF | yes |
| leakage_gain | at most 5 | % | 0.533 at ff_highpass_hot | yes | 0.693 at ff_highpass_hot | yes |
| rate | at most 5 | % | 0.622 at ss_cold | yes | 0.818 at ss_cold | yes |
| feedback_time | at least 20 |  | 30.67 at ff_hot | yes | 29.1 at ff_hot | yes |
| enc_load | at most 350 | e- rms | 325.0 at ss_hot, 0.2pF | yes | 334.2 at ss_hot, 0.2pF | yes |
| gain_load | 6 to 12 | mV/fC | 10.74 at ff_cold, 2pF | yes | 7.51 at ss_hot, 0.2pF | yes |
| peaking_load | 150 to 250 | ns | 129.7 at ff_cold, 0.2pF | no | 151.7 at ff_cold, 0.2pF | yes |
| inl_load | at most 1 | % | 0.34 at ss_lowpass_cold, 2pF | yes | 0.582 at ss_lowpass_cold, 2pF | yes |
| load_peaking | at most 5 | % | 1.38 at tt | yes | 1.34 at tt | yes |
| buffer_margin | at least 50 | deg | 52.41 at ff_highpass_hot, 1pF | yes | 56.78 at ff_highpass_hot, 2pF | yes |

Figures by path: 376 by CACE.

## Rows

### enc

Equivalent noise charge with the 2 pF detector, at most 350 e- rms.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 261.2 | 269.6 |
| ss_cold | 219.4 | 227.2 |
| ss_hot | 323.0 | 332.8 |
| ff_hot | 298.8 | 307.0 |
| ff_cold | 203.4 | 209.9 |
| ss_lowpass_cold | 218.6 | 225.8 |
| ff_highpass_hot | 297.3 | 305.8 |
| ff_hot_lowvdd | 322.6 | 330.8 |

![enc](figures/datasheet_sky130/enc.png)

### power

Total supply power of the channel, bias included, at most 100 uW.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 64.6 | 62.18 |
| ss_cold | 45.46 | 43.49 |
| ss_hot | 48.27 | 46.39 |
| ff_hot | 90.6 | 87.63 |
| ff_cold | 87.75 | 84.52 |
| ss_lowpass_cold | 60.18 | 57.53 |
| ff_highpass_hot | 68.91 | 66.7 |
| ff_hot_lowvdd | 63.06 | 61.06 |

![power](figures/datasheet_sky130/power.png)

### gain

Conversion gain, slope of the peak amplitude over 0 to 20 fC, 6 to 12 mV/fC.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 9.44 | 8.64 |
| ss_cold | 8.57 | 7.89 |
| ss_hot | 8.2 | 7.53 |
| ff_hot | 9.95 | 9.03 |
| ff_cold | 10.7 | 9.74 |
| ss_lowpass_cold | 9.72 | 8.86 |
| ff_highpass_hot | 8.79 | 8.09 |
| ff_hot_lowvdd | 9.43 | 8.55 |

![gain](figures/datasheet_sky130/gain.png)

### peaking

Peaking time from the start of a 10 ns rectangular charge pulse to the shaper peak, at every charge up to 20 fC, 150 to 250 ns.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 166.7 | 194.3 |
| ss_cold | 198.5 | 231.4 |
| ss_hot | 207.8 | 240.8 |
| ff_hot | 139 | 163.2 |
| ff_cold | 130.6 | 153.5 |
| ss_lowpass_cold | 132.2 | 156.4 |
| ff_highpass_hot | 210.1 | 241.1 |
| ff_hot_lowvdd | 143.3 | 169.1 |

![peaking](figures/datasheet_sky130/peaking.png)

### inl

Integral non-linearity over 0 to 20 fC, of the 20 fC amplitude, at most 1 %.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 0.142 | 0.0596 |
| ss_cold | 0.249 | 0.149 |
| ss_hot | 0.0738 | 0.0414 |
| ff_hot | 0.243 | 0.144 |
| ff_cold | 0.166 | 0.282 |
| ss_lowpass_cold | 0.309 | 0.351 |
| ff_highpass_hot | 0.162 | 0.113 |
| ff_hot_lowvdd | 0.132 | 0.0633 |

![inl](figures/datasheet_sky130/inl.png)

### yield

Share of mismatch samples that meet the ENC and gain rows, at least 0.95. Mean of 40 mismatch samples.

| Point | Schematic | Extracted |
|---|---|---|
| tt_vdd_1.08 | 1 | 1 |

![yield](figures/datasheet_sky130/yield.png)

### prediction

Kisaro's predicted ENC against ngspice .noise on the same netlist, at most 25 %.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 0.411 | 0.684 |

![prediction](figures/datasheet_sky130/prediction.png)

### startup

The channel settles from power-on, after a fast and a slow supply ramp, at least 1.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 1 | 1 |
| ss_cold | 1 | 1 |
| ss_hot | 1 | 1 |
| ff_hot | 1 | 1 |
| ff_cold | 1 | 1 |
| ss_lowpass_cold | 1 | 1 |
| ff_highpass_hot | 1 | 1 |
| ff_hot_lowvdd | 1 | 1 |

![startup](figures/datasheet_sky130/startup.png)

### area

Bounding box of the layout, at most 10000 um2.

| Point | Schematic | Extracted |
|---|---|---|
| layout | 72853 | 72853 |

![area](figures/datasheet_sky130/area.png)

### phase_margin

Phase margin of the shaper amplifier, at least 50 deg.

| Point | Schematic | Extracted |
|---|---|---|
| tt, 0.2pF | 76.01 | 69.71 |
| tt, 1pF | 76.01 | 69.86 |
| tt, 2pF | 75.99 | 70.18 |
| ss_cold, 0.2pF | 84.27 | 77.14 |
| ss_cold, 1pF | 84.29 | 77.15 |
| ss_cold, 2pF | 84.28 | 77.38 |
| ss_hot, 0.2pF | 77.9 | 71.73 |
| ss_hot, 1pF | 77.9 | 71.86 |
| ss_hot, 2pF | 77.89 | 72.15 |
| ff_hot, 0.2pF | 70.56 | 65.05 |
| ff_hot, 1pF | 70.55 | 65.23 |
| ff_hot, 2pF | 70.54 | 65.6 |
| ff_cold, 0.2pF | 75.73 | 68.96 |
| ff_cold, 1pF | 75.72 | 69.15 |
| ff_cold, 2pF | 75.7 | 69.49 |
| ss_lowpass_cold, 0.2pF | 78.77 | 70.79 |
| ss_lowpass_cold, 1pF | 78.79 | 70.73 |
| ss_lowpass_cold, 2pF | 78.78 | 70.96 |
| ff_highpass_hot, 0.2pF | 76.45 | 70.88 |
| ff_highpass_hot, 1pF | 76.44 | 71.09 |
| ff_highpass_hot, 2pF | 76.43 | 71.39 |
| ff_hot_lowvdd, 0.2pF | 72.05 | 65.81 |
| ff_hot_lowvdd, 1pF | 72.05 | 65.88 |
| ff_hot_lowvdd, 2pF | 72.03 | 66.21 |

![phase_margin](figures/datasheet_sky130/phase_margin.png)

### leakage_gain

Greatest change of the gain with a DC input current of -2 to +2 nA, against 0 nA, at most 5 %.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 0.0305 | 0.163 |
| ss_cold | 0.181 | 0.0307 |
| ss_hot | 0.21 | 0.223 |
| ff_hot | 0.499 | 0.585 |
| ff_cold | 0.0944 | 0.0856 |
| ss_lowpass_cold | 0.11 | 0.0105 |
| ff_highpass_hot | 0.533 | 0.693 |
| ff_hot_lowvdd | 0.215 | 0.288 |

![leakage_gain](figures/datasheet_sky130/leakage_gain.png)

### rate

Change of the tenth of ten 20 fC charges at 50 kHz against the first, at most 5 %.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 0.209 | 0.282 |
| ss_cold | 0.622 | 0.818 |
| ss_hot | 0.579 | 0.748 |
| ff_hot | 0.159 | 0.115 |
| ff_cold | 0.0556 | 0.0512 |
| ss_lowpass_cold | 0.165 | 0.214 |
| ff_highpass_hot | 0.233 | 0.364 |
| ff_hot_lowvdd | 0.0128 | 0.0627 |

![rate](figures/datasheet_sky130/rate.png)

### feedback_time

1/e decay time of the CSA output after 1 fC over the peaking time, at least 20.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 35.63 | 33.94 |
| ss_cold | 43.43 | 41.75 |
| ss_hot | 41.13 | 39.3 |
| ff_hot | 30.67 | 29.1 |
| ff_cold | 31.44 | 30.03 |
| ss_lowpass_cold | 39.04 | 37.73 |
| ff_highpass_hot | 33.25 | 31.71 |
| ff_hot_lowvdd | 31.49 | 29.75 |

![feedback_time](figures/datasheet_sky130/feedback_time.png)

### enc_load

The specification's ENC limit with 0.2 pF and 2 pF on the output, at most 350 e- rms.

| Point | Schematic | Extracted |
|---|---|---|
| tt, 0.2pF | 262.9 | 270.7 |
| tt, 2pF | 260.5 | 269.2 |
| ss_cold, 0.2pF | 221.0 | 228.3 |
| ss_cold, 2pF | 218.5 | 226.4 |
| ss_hot, 0.2pF | 325.0 | 334.2 |
| ss_hot, 2pF | 321.9 | 332.2 |
| ff_hot, 0.2pF | 300.4 | 308.1 |
| ff_hot, 2pF | 298.2 | 306.8 |
| ff_cold, 0.2pF | 204.6 | 210.7 |
| ff_cold, 2pF | 203.0 | 209.5 |
| ss_lowpass_cold, 0.2pF | 220.0 | 226.7 |
| ss_lowpass_cold, 2pF | 217.8 | 224.4 |
| ff_highpass_hot, 0.2pF | 299.3 | 307.3 |
| ff_highpass_hot, 2pF | 296.2 | 305.2 |
| ff_hot_lowvdd, 0.2pF | 324.2 | 331.8 |
| ff_hot_lowvdd, 2pF | 322.0 | 330.4 |

![enc_load](figures/datasheet_sky130/enc_load.png)

### gain_load

The specification's gain limits with 0.2 pF and 2 pF on the output, 6 to 12 mV/fC.

| Point | Schematic | Extracted |
|---|---|---|
| tt, 0.2pF | 9.42 | 8.61 |
| tt, 2pF | 9.49 | 8.65 |
| ss_cold, 0.2pF | 8.54 | 7.87 |
| ss_cold, 2pF | 8.6 | 7.91 |
| ss_hot, 0.2pF | 8.18 | 7.51 |
| ss_hot, 2pF | 8.23 | 7.55 |
| ff_hot, 0.2pF | 9.91 | 8.99 |
| ff_hot, 2pF | 9.99 | 9.05 |
| ff_cold, 0.2pF | 10.65 | 9.71 |
| ff_cold, 2pF | 10.74 | 9.77 |
| ss_lowpass_cold, 0.2pF | 9.68 | 8.82 |
| ss_lowpass_cold, 2pF | 9.74 | 8.94 |
| ff_highpass_hot, 0.2pF | 8.77 | 8.07 |
| ff_highpass_hot, 2pF | 8.82 | 8.12 |
| ff_hot_lowvdd, 0.2pF | 9.4 | 8.52 |
| ff_hot_lowvdd, 2pF | 9.47 | 8.56 |

![gain_load](figures/datasheet_sky130/gain_load.png)

### peaking_load

The specification's peaking-time limits with 0.2 pF and 2 pF on the output, 150 to 250 ns.

| Point | Schematic | Extracted |
|---|---|---|
| tt, 0.2pF | 165.7 | 192.6 |
| tt, 2pF | 169.0 | 196.9 |
| ss_cold, 0.2pF | 197.3 | 229.0 |
| ss_cold, 2pF | 201.7 | 234.0 |
| ss_hot, 0.2pF | 206.7 | 239.1 |
| ss_hot, 2pF | 209.9 | 243.9 |
| ff_hot, 0.2pF | 138.2 | 161.7 |
| ff_hot, 2pF | 141.1 | 165.4 |
| ff_cold, 0.2pF | 129.7 | 151.7 |
| ff_cold, 2pF | 133.0 | 155.2 |
| ss_lowpass_cold, 0.2pF | 130.7 | 154.8 |
| ss_lowpass_cold, 2pF | 134.8 | 156.3 |
| ff_highpass_hot, 0.2pF | 208.8 | 239.9 |
| ff_highpass_hot, 2pF | 211.4 | 243.9 |
| ff_hot_lowvdd, 0.2pF | 142.3 | 167.3 |
| ff_hot_lowvdd, 2pF | 145.8 | 170.9 |

![peaking_load](figures/datasheet_sky130/peaking_load.png)

### inl_load

The specification's INL limit with 0.2 pF and 2 pF on the output, at most 1 %.

| Point | Schematic | Extracted |
|---|---|---|
| tt, 0.2pF | 0.13 | 0.0506 |
| tt, 2pF | 0.138 | 0.0817 |
| ss_cold, 0.2pF | 0.24 | 0.135 |
| ss_cold, 2pF | 0.253 | 0.169 |
| ss_hot, 0.2pF | 0.068 | 0.0415 |
| ss_hot, 2pF | 0.0778 | 0.0461 |
| ff_hot, 0.2pF | 0.233 | 0.136 |
| ff_hot, 2pF | 0.24 | 0.165 |
| ff_cold, 0.2pF | 0.154 | 0.297 |
| ff_cold, 2pF | 0.165 | 0.446 |
| ss_lowpass_cold, 0.2pF | 0.286 | 0.152 |
| ss_lowpass_cold, 2pF | 0.34 | 0.582 |
| ff_highpass_hot, 0.2pF | 0.157 | 0.111 |
| ff_highpass_hot, 2pF | 0.18 | 0.111 |
| ff_hot_lowvdd, 0.2pF | 0.126 | 0.0491 |
| ff_hot_lowvdd, 2pF | 0.125 | 0.0826 |

![inl_load](figures/datasheet_sky130/inl_load.png)

### load_peaking

Greatest change of the peaking time with 0.2 pF or 2 pF on the output, against 1 pF, at most 5 %.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 1.38 | 1.34 |

![load_peaking](figures/datasheet_sky130/load_peaking.png)

### buffer_margin

Phase margin of the output buffer's local loop, at least 50 deg.

| Point | Schematic | Extracted |
|---|---|---|
| tt, 0.2pF | 56.89 | 63.41 |
| tt, 1pF | 55.89 | 60.83 |
| tt, 2pF | 56.99 | 60.31 |
| ss_cold, 0.2pF | 58.89 | 65.27 |
| ss_cold, 1pF | 58.3 | 63.24 |
| ss_cold, 2pF | 59.58 | 63 |
| ss_hot, 0.2pF | 55.46 | 61.84 |
| ss_hot, 1pF | 54.87 | 59.85 |
| ss_hot, 2pF | 55.98 | 59.5 |
| ff_hot, 0.2pF | 57.21 | 63.82 |
| ff_hot, 1pF | 55.89 | 60.8 |
| ff_hot, 2pF | 56.87 | 60.01 |
| ff_cold, 0.2pF | 59.41 | 65.86 |
| ff_cold, 1pF | 57.96 | 62.72 |
| ff_cold, 2pF | 58.88 | 61.86 |
| ss_lowpass_cold, 0.2pF | 63.07 | 69.76 |
| ss_lowpass_cold, 1pF | 62.16 | 67.07 |
| ss_lowpass_cold, 2pF | 63.53 | 66.67 |
| ff_highpass_hot, 0.2pF | 53.31 | 59.61 |
| ff_highpass_hot, 1pF | 52.41 | 57.29 |
| ff_highpass_hot, 2pF | 53.3 | 56.78 |
| ff_hot_lowvdd, 0.2pF | 58.77 | 65.25 |
| ff_hot_lowvdd, 1pF | 57.74 | 62.39 |
| ff_hot_lowvdd, 2pF | 59.05 | 61.87 |

![buffer_margin](figures/datasheet_sky130/buffer_margin.png)

## Mismatch: yield

40 samples at tt_vdd_1.08_mismatch, seeds 1 to 40.

| Figure | Schematic mean | Schematic sigma | Schematic range | Extracted mean | Extracted sigma | Extracted range |
|---|---|---|---|---|---|---|
| pass | 1 | 0 | 1 to 1 | 1 | 0 | 1 to 1 |
| enc_e | 271.3 | 1.66 | 266.4 to 274.5 | 279.3 | 1.12 | 276.0 to 280.7 |
| gain_mv_fc | 9.21 | 0.0837 | 8.92 to 9.33 | 8.4 | 0.0642 | 8.27 to 8.57 |

![histogram](figures/datasheet_sky130/yield_histogram.png)

## For the detector

### ENC against detector capacitance, tt

| Detector (pF) | Schematic ENC (e-) | Extracted ENC (e-) |
|---|---|---|
| 0.5 | 169.2 | 181.8 |
| 1 | 195.8 | 207.4 |
| 2 | 261.2 | 269.6 |
| 3 | 332.8 | 337.4 |
| 5 | 479.0 | 476.2 |
| 7 | 623.8 | 614.0 |
| 10 | 837.1 | 817.2 |

- Schematic: slope 71.1 e-/pF, 125 e- at 0 pF (least squares over 7 points).
- Extracted: slope 67.6 e-/pF, 140 e- at 0 pF (least squares over 7 points).

![ENC against detector capacitance](figures/datasheet_sky130/enc_cdet.png)

### Leakage and pulse trains, schematic netlist

Gain in mV/fC with a DC detector current (positive out of the input), and the tenth of ten 20 fC pulses against a single 20 fC pulse.

| Corner | Gain, -1 nA | Gain, 0 | Gain, +1 nA | Single (mV) | Tenth at 50 kHz (mV) | Ratio | Tenth at 10 kHz (mV) | Ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 9.45 | 9.44 | 9.45 | 188.9 | 188.5 | 99.80 % | 188.9 | 100.02 % |
| ss_cold | 8.56 | 8.56 | 8.57 | 171.3 | 170.3 | 99.40 % | 171.3 | 100.03 % |
| ss_hot | 8.19 | 8.2 | 8.2 | 163.9 | 163.0 | 99.42 % | 163.9 | 100.01 % |
| ff_hot | 9.97 | 9.94 | 9.92 | 198.9 | 199.3 | 100.19 % | 199.0 | 100.04 % |
| ff_cold | 10.7 | 10.71 | 10.71 | 214.1 | 214.2 | 100.02 % | 214.3 | 100.08 % |
| ss_lowpass_cold | 9.71 | 9.72 | 9.72 | 194.3 | 194.1 | 99.91 % | 194.5 | 100.08 % |
| ff_highpass_hot | 8.81 | 8.79 | 8.77 | 175.7 | 175.4 | 99.80 % | 175.8 | 100.06 % |
| ff_hot_lowvdd | 9.44 | 9.43 | 9.43 | 188.7 | 188.6 | 99.98 % | 188.7 | 100.00 % |

### Leakage and pulse trains, extracted netlist

Gain in mV/fC with a DC detector current (positive out of the input), and the tenth of ten 20 fC pulses against a single 20 fC pulse.

| Corner | Gain, -1 nA | Gain, 0 | Gain, +1 nA | Single (mV) | Tenth at 50 kHz (mV) | Ratio | Tenth at 10 kHz (mV) | Ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 8.65 | 8.64 | 8.64 | 172.8 | 172.3 | 99.70 % | 172.8 | 100.00 % |
| ss_cold | 7.9 | 7.89 | 7.89 | 157.9 | 156.6 | 99.18 % | 157.9 | 100.02 % |
| ss_hot | 7.53 | 7.53 | 7.53 | 150.6 | 149.5 | 99.26 % | 150.7 | 100.03 % |
| ff_hot | 9.05 | 9.03 | 9 | 180.6 | 180.8 | 100.15 % | 180.6 | 100.05 % |
| ff_cold | 9.77 | 9.77 | 9.76 | 195.3 | 195.3 | 99.99 % | 195.4 | 100.05 % |
| ss_lowpass_cold | 8.9 | 8.9 | 8.9 | 178.0 | 177.8 | 99.89 % | 178.2 | 100.12 % |
| ff_highpass_hot | 8.11 | 8.09 | 8.07 | 161.8 | 161.3 | 99.68 % | 161.9 | 100.09 % |
| ff_hot_lowvdd | 8.55 | 8.55 | 8.54 | 170.9 | 170.8 | 99.92 % | 170.9 | 99.99 % |

### Supply step

Output after the supply steps up by 1 mV and holds: the greatest excursion in the signal's direction, the detector charge whose pulse is as large, the greatest excursion against the signal, and the output's shift at the end of the 40 us record.

| Corner | Schematic: with the signal (mV) | charge (e- per mV) | against (mV) | shift (mV) | Extracted: with the signal (mV) | charge (e- per mV) | against (mV) | shift (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.774 | 507 | 0.671 | -0.671 | 0.664 | 478 | 0.671 | -0.671 |
| ss_cold | 0.611 | 439 | 0.666 | -0.666 | 0.524 | 410 | 0.665 | -0.665 |
| ss_hot | 0.902 | 684 | 0.665 | -0.665 | 0.799 | 661 | 0.664 | -0.664 |
| ff_hot | 0.895 | 554 | 0.676 | -0.676 | 0.765 | 524 | 0.676 | -0.676 |
| ff_cold | 0.647 | 373 | 0.677 | -0.677 | 0.533 | 341 | 0.677 | -0.677 |
| ss_lowpass_cold | 0.754 | 476 | 0.668 | -0.668 | 0.639 | 447 | 0.668 | -0.668 |
| ff_highpass_hot | 0.735 | 517 | 0.673 | -0.673 | 0.636 | 488 | 0.672 | -0.672 |
| ff_hot_lowvdd | 1.06 | 697 | 0.67 | -0.670 | 0.92 | 670 | 0.67 | -0.670 |

