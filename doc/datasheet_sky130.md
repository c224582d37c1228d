# csa_shaper on SKY130: datasheet

Written by `make characterise KIT=sky130` on 25 December 2026, 12:43 UTC, at commit d78e7db, with CACE 2.13.0. Every figure comes from the decks under `benches/sky130/`, run by CACE; a figure marked (n) was run in plain ngspice because CACE left no result for it.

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
| enc | at most 350 | e- rms | 320.6 at ss_hot | yes | 330.2 at ss_hot | yes |
| power | at most 100 | uW | 90.6 at ff_hot | yes | 87.63 at ff_hot | yes |
| gain | 6 to 12 | mV/fC | 10.9 at ff_cold | yes | 7.66 at ss_hot | yes |
| peaking | 150 to 250 | ns | 132.0 at ff_cold | no | 155.0 at ff_cold | yes |
| inl | at most 1 | % | 0.34 at ss_lowpass_cold | yes | 0.349 at ss_lowpass_cold | yes |
| yield | at least 0.95 |  | 1 at tt_vdd_1.08 | yes | 1 at tt_vdd_1.08 | yes |
| prediction | at most 25 | % | 0.346 at tt | yes | 0.616 at tt | yes |
| startup | at least 1 |  | 1 at tt | yes | 1 at tt | yes |
| area | at most 10000 | um2 | 72968 at layout | no (stretch) | 72968 at layout | no (stretch) |
| phase_margin | at least 50 | deg | 70.58 at ff_hot, 2pF | yes | 65.14 at ff_hot, 0.2pF | yes |
| leakage_gain | at most 5 | % | 0.527 at ff_highpass_hot | yes | 0.691 at ff_highpass_hot | yes |
| rate | at most 5 | % | 0.633 at ss_cold | yes | 0.831 at ss_cold | yes |
| feedback_time | at least 20 |  | 30.37 at ff_hot | yes | 28.82 at ff_hot | yes |
| enc_load | at most 350 | e- rms | 322.5 at ss_hot, 0.2pF | yes | 331.6 at ss_hot, 0.2pF | yes |
| gain_load | 6 to 12 | mV/fC | 10.95 at ff_cold, 2pF | yes | 7.64 at ss_hot, 0.2pF | yes |
| peaking_load | 150 to 250 | ns | 131.1 at ff_cold, 0.2pF | no | 153.3 at ff_cold, 0.2pF | yes |
| peaking_charge | 150 to 250 | ns | 129.3 at ff_cold, 0.2pF | no | 151.2 at ff_cold, 0.2pF | yes |
| inl_load | at most 1 | % | 0.376 at ss_lowpass_cold, 2pF | yes | 0.596 at ss_lowpass_cold, 2pF | yes |
| load_peaking | at most 5 | % | 1.29 at tt | yes | 1.38 at tt | yes |
| buffer_margin | at least 50 | deg | 52.41 at ff_highpass_hot, 1pF | yes | 56.78 at ff_highpass_hot, 2pF | yes |

Figures by path: 408 by CACE.

## Rows

### enc

Equivalent noise charge with the 2 pF detector, at most 350 e- rms.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 259.3 | 267.5 |
| ss_cold | 217.7 | 225.3 |
| ss_hot | 320.6 | 330.2 |
| ff_hot | 296.6 | 304.6 |
| ff_cold | 201.9 | 208.3 |
| ss_lowpass_cold | 216.9 | 224 |
| ff_highpass_hot | 295.1 | 303.4 |
| ff_hot_lowvdd | 320.2 | 328.3 |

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
| tt | 9.62 | 8.8 |
| ss_cold | 8.72 | 8.03 |
| ss_hot | 8.34 | 7.66 |
| ff_hot | 10.14 | 9.2 |
| ff_cold | 10.9 | 9.93 |
| ss_lowpass_cold | 9.9 | 9.02 |
| ff_highpass_hot | 8.95 | 8.24 |
| ff_hot_lowvdd | 9.61 | 8.7 |

![gain](figures/datasheet_sky130/gain.png)

### peaking

Peaking time from the start of a 10 ns rectangular charge pulse to the shaper peak, at every charge up to 20 fC, 150 to 250 ns.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 168.4 | 196.2 |
| ss_cold | 200.6 | 233.6 |
| ss_hot | 210.0 | 243.1 |
| ff_hot | 140.5 | 164.8 |
| ff_cold | 132.0 | 155.0 |
| ss_lowpass_cold | 133.5 | 158.0 |
| ff_highpass_hot | 212.3 | 243.6 |
| ff_hot_lowvdd | 144.8 | 170.7 |

![peaking](figures/datasheet_sky130/peaking.png)

### inl

Integral non-linearity over 0 to 20 fC, of the 20 fC amplitude, at most 1 %.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 0.151 | 0.0536 |
| ss_cold | 0.273 | 0.142 |
| ss_hot | 0.0812 | 0.0459 |
| ff_hot | 0.26 | 0.154 |
| ff_cold | 0.146 | 0.293 |
| ss_lowpass_cold | 0.34 | 0.349 |
| ff_highpass_hot | 0.173 | 0.122 |
| ff_hot_lowvdd | 0.142 | 0.0685 |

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
| tt | 0.346 | 0.616 |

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
| layout | 72968 | 72968 |

![area](figures/datasheet_sky130/area.png)

### phase_margin

Phase margin of the shaper amplifier, at least 50 deg.

| Point | Schematic | Extracted |
|---|---|---|
| tt, 0.2pF | 76.05 | 69.79 |
| tt, 1pF | 76.05 | 69.95 |
| tt, 2pF | 76.03 | 70.27 |
| ss_cold, 0.2pF | 84.31 | 77.23 |
| ss_cold, 1pF | 84.34 | 77.24 |
| ss_cold, 2pF | 84.32 | 77.48 |
| ss_hot, 0.2pF | 77.94 | 71.81 |
| ss_hot, 1pF | 77.94 | 71.94 |
| ss_hot, 2pF | 77.92 | 72.23 |
| ff_hot, 0.2pF | 70.61 | 65.14 |
| ff_hot, 1pF | 70.6 | 65.33 |
| ff_hot, 2pF | 70.58 | 65.7 |
| ff_cold, 0.2pF | 75.77 | 69.05 |
| ff_cold, 1pF | 75.76 | 69.24 |
| ff_cold, 2pF | 75.74 | 69.59 |
| ss_lowpass_cold, 0.2pF | 78.83 | 70.91 |
| ss_lowpass_cold, 1pF | 78.85 | 70.86 |
| ss_lowpass_cold, 2pF | 78.84 | 71.09 |
| ff_highpass_hot, 0.2pF | 76.48 | 70.94 |
| ff_highpass_hot, 1pF | 76.47 | 71.16 |
| ff_highpass_hot, 2pF | 76.46 | 71.45 |
| ff_hot_lowvdd, 0.2pF | 72.1 | 65.92 |
| ff_hot_lowvdd, 1pF | 72.11 | 65.99 |
| ff_hot_lowvdd, 2pF | 72.09 | 66.32 |

![phase_margin](figures/datasheet_sky130/phase_margin.png)

### leakage_gain

Greatest change of the gain with a DC input current of -2 to +2 nA, against 0 nA, at most 5 %.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 0.0297 | 0.162 |
| ss_cold | 0.183 | 0.0328 |
| ss_hot | 0.21 | 0.222 |
| ff_hot | 0.494 | 0.583 |
| ff_cold | 0.0973 | 0.0871 |
| ss_lowpass_cold | 0.111 | 0.0118 |
| ff_highpass_hot | 0.527 | 0.691 |
| ff_hot_lowvdd | 0.211 | 0.286 |

![leakage_gain](figures/datasheet_sky130/leakage_gain.png)

### rate

Change of the tenth of ten 20 fC charges at 50 kHz against the first, at most 5 %.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 0.214 | 0.287 |
| ss_cold | 0.633 | 0.831 |
| ss_hot | 0.589 | 0.762 |
| ff_hot | 0.157 | 0.113 |
| ff_cold | 0.0569 | 0.0521 |
| ss_lowpass_cold | 0.168 | 0.217 |
| ff_highpass_hot | 0.241 | 0.373 |
| ff_hot_lowvdd | 0.0146 | 0.0646 |

![rate](figures/datasheet_sky130/rate.png)

### feedback_time

1/e decay time of the CSA output after 1 fC over the peaking time, at least 20.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 35.27 | 33.61 |
| ss_cold | 43 | 41.36 |
| ss_hot | 40.72 | 38.93 |
| ff_hot | 30.37 | 28.82 |
| ff_cold | 31.14 | 29.73 |
| ss_lowpass_cold | 38.65 | 37.36 |
| ff_highpass_hot | 32.91 | 31.4 |
| ff_hot_lowvdd | 31.18 | 29.47 |

![feedback_time](figures/datasheet_sky130/feedback_time.png)

### enc_load

The specification's ENC limit with 0.2 pF and 2 pF on the output, at most 350 e- rms.

| Point | Schematic | Extracted |
|---|---|---|
| tt, 0.2pF | 260.9 | 268.5 |
| tt, 2pF | 258.6 | 267.2 |
| ss_cold, 0.2pF | 219.2 | 226.4 |
| ss_cold, 2pF | 216.8 | 224.6 |
| ss_hot, 0.2pF | 322.5 | 331.6 |
| ss_hot, 2pF | 319.5 | 329.7 |
| ff_hot, 0.2pF | 298.2 | 305.7 |
| ff_hot, 2pF | 296.0 | 304.5 |
| ff_cold, 0.2pF | 203.0 | 209.0 |
| ff_cold, 2pF | 201.5 | 208.0 |
| ss_lowpass_cold, 0.2pF | 218.2 | 224.8 |
| ss_lowpass_cold, 2pF | 216.2 | 222.7 |
| ff_highpass_hot, 0.2pF | 297.0 | 304.8 |
| ff_highpass_hot, 2pF | 294.1 | 302.9 |
| ff_hot_lowvdd, 0.2pF | 321.8 | 329.2 |
| ff_hot_lowvdd, 2pF | 319.6 | 328.0 |

![enc_load](figures/datasheet_sky130/enc_load.png)

### gain_load

The specification's gain limits with 0.2 pF and 2 pF on the output, 6 to 12 mV/fC.

| Point | Schematic | Extracted |
|---|---|---|
| tt, 0.2pF | 9.59 | 8.77 |
| tt, 2pF | 9.66 | 8.82 |
| ss_cold, 0.2pF | 8.69 | 8.01 |
| ss_cold, 2pF | 8.75 | 8.05 |
| ss_hot, 0.2pF | 8.32 | 7.64 |
| ss_hot, 2pF | 8.37 | 7.68 |
| ff_hot, 0.2pF | 10.11 | 9.17 |
| ff_hot, 2pF | 10.18 | 9.22 |
| ff_cold, 0.2pF | 10.86 | 9.9 |
| ff_cold, 2pF | 10.95 | 9.95 |
| ss_lowpass_cold, 0.2pF | 9.86 | 8.98 |
| ss_lowpass_cold, 2pF | 9.92 | 9.09 |
| ff_highpass_hot, 0.2pF | 8.93 | 8.22 |
| ff_highpass_hot, 2pF | 8.98 | 8.27 |
| ff_hot_lowvdd, 0.2pF | 9.57 | 8.67 |
| ff_hot_lowvdd, 2pF | 9.65 | 8.72 |

![gain_load](figures/datasheet_sky130/gain_load.png)

### peaking_load

The specification's peaking-time limits with 0.2 pF and 2 pF on the output, 150 to 250 ns.

| Point | Schematic | Extracted |
|---|---|---|
| tt, 0.2pF | 167.4 | 194.5 |
| tt, 2pF | 170.6 | 198.9 |
| ss_cold, 0.2pF | 199.3 | 231.3 |
| ss_cold, 2pF | 203.6 | 236.4 |
| ss_hot, 0.2pF | 208.8 | 241.4 |
| ss_hot, 2pF | 212.0 | 246.2 |
| ff_hot, 0.2pF | 139.6 | 163.4 |
| ff_hot, 2pF | 142.4 | 167.1 |
| ff_cold, 0.2pF | 131.1 | 153.3 |
| ff_cold, 2pF | 134.3 | 156.9 |
| ss_lowpass_cold, 0.2pF | 132.1 | 156.3 |
| ss_lowpass_cold, 2pF | 136.2 | 158.1 |
| ff_highpass_hot, 0.2pF | 211.0 | 242.4 |
| ff_highpass_hot, 2pF | 213.6 | 246.2 |
| ff_hot_lowvdd, 0.2pF | 143.8 | 169.0 |
| ff_hot_lowvdd, 2pF | 147.2 | 172.6 |

![peaking_load](figures/datasheet_sky130/peaking_load.png)

### peaking_charge

The specification's peaking-time limits on the least and the greatest peaking time over the pulse bench's charges from 1 fC to 20 fC, with 0.2 pF and 2 pF on the output, 150 to 250 ns.

| Point | Schematic | Extracted |
|---|---|---|
| tt, 0.2pF | 166.1 | 192.9 |
| tt, 2pF | 169.3 | 196.1 |
| ss_cold, 0.2pF | 203.7 | 237.4 |
| ss_cold, 2pF | 207.9 | 242.1 |
| ss_hot, 0.2pF | 210.1 | 243.1 |
| ss_hot, 2pF | 213.0 | 248.4 |
| ff_hot, 0.2pF | 138.8 | 162.5 |
| ff_hot, 2pF | 141.7 | 165.2 |
| ff_cold, 0.2pF | 129.3 | 151.2 |
| ff_cold, 2pF | 132.2 | 153.3 |
| ss_lowpass_cold, 0.2pF | 130.1 | 153.9 |
| ss_lowpass_cold, 2pF | 133.0 | 155.0 |
| ff_highpass_hot, 0.2pF | 212.6 | 244.3 |
| ff_highpass_hot, 2pF | 215.2 | 248.1 |
| ff_hot_lowvdd, 0.2pF | 143.1 | 168.3 |
| ff_hot_lowvdd, 2pF | 146.3 | 170.8 |

![peaking_charge](figures/datasheet_sky130/peaking_charge.png)

### inl_load

The specification's INL limit with 0.2 pF and 2 pF on the output, at most 1 %.

| Point | Schematic | Extracted |
|---|---|---|
| tt, 0.2pF | 0.14 | 0.0469 |
| tt, 2pF | 0.153 | 0.0706 |
| ss_cold, 0.2pF | 0.265 | 0.119 |
| ss_cold, 2pF | 0.279 | 0.147 |
| ss_hot, 0.2pF | 0.0756 | 0.0453 |
| ss_hot, 2pF | 0.0868 | 0.0509 |
| ff_hot, 0.2pF | 0.249 | 0.141 |
| ff_hot, 2pF | 0.258 | 0.175 |
| ff_cold, 0.2pF | 0.135 | 0.315 |
| ff_cold, 2pF | 0.145 | 0.455 |
| ss_lowpass_cold, 0.2pF | 0.296 | 0.147 |
| ss_lowpass_cold, 2pF | 0.376 | 0.596 |
| ff_highpass_hot, 0.2pF | 0.169 | 0.12 |
| ff_highpass_hot, 2pF | 0.193 | 0.121 |
| ff_hot_lowvdd, 0.2pF | 0.136 | 0.0522 |
| ff_hot_lowvdd, 2pF | 0.136 | 0.0858 |

![inl_load](figures/datasheet_sky130/inl_load.png)

### load_peaking

Greatest change of the peaking time with 0.2 pF or 2 pF on the output, against 1 pF, at most 5 %.

| Point | Schematic | Extracted |
|---|---|---|
| tt | 1.29 | 1.38 |

![load_peaking](figures/datasheet_sky130/load_peaking.png)

### buffer_margin

Phase margin of the output buffer's local loop, at least 50 deg.

| Point | Schematic | Extracted |
|---|---|---|
| tt, 0.2pF | 56.89 | 63.42 |
| tt, 1pF | 55.89 | 60.83 |
| tt, 2pF | 56.99 | 60.32 |
| ss_cold, 0.2pF | 58.89 | 65.28 |
| ss_cold, 1pF | 58.3 | 63.25 |
| ss_cold, 2pF | 59.58 | 63 |
| ss_hot, 0.2pF | 55.46 | 61.85 |
| ss_hot, 1pF | 54.87 | 59.86 |
| ss_hot, 2pF | 55.98 | 59.5 |
| ff_hot, 0.2pF | 57.21 | 63.82 |
| ff_hot, 1pF | 55.89 | 60.8 |
| ff_hot, 2pF | 56.87 | 60.01 |
| ff_cold, 0.2pF | 59.41 | 65.87 |
| ff_cold, 1pF | 57.96 | 62.72 |
| ff_cold, 2pF | 58.88 | 61.86 |
| ss_lowpass_cold, 0.2pF | 63.07 | 69.77 |
| ss_lowpass_cold, 1pF | 62.16 | 67.07 |
| ss_lowpass_cold, 2pF | 63.53 | 66.67 |
| ff_highpass_hot, 0.2pF | 53.31 | 59.61 |
| ff_highpass_hot, 1pF | 52.41 | 57.29 |
| ff_highpass_hot, 2pF | 53.3 | 56.78 |
| ff_hot_lowvdd, 0.2pF | 58.77 | 65.26 |
| ff_hot_lowvdd, 1pF | 57.74 | 62.39 |
| ff_hot_lowvdd, 2pF | 59.05 | 61.87 |

![buffer_margin](figures/datasheet_sky130/buffer_margin.png)

## Mismatch: yield

40 samples at tt_vdd_1.08_mismatch, seeds 1 to 40.

| Figure | Schematic mean | Schematic sigma | Schematic range | Extracted mean | Extracted sigma | Extracted range |
|---|---|---|---|---|---|---|
| pass | 1 | 0 | 1 to 1 | 1 | 0 | 1 to 1 |
| enc_e | 269.3 | 1.67 | 264.3 to 272.6 | 277.0 | 1.68 | 273.7 to 281.2 |
| gain_mv_fc | 9.37 | 0.0871 | 9.08 to 9.5 | 8.55 | 0.0754 | 8.31 to 8.7 |

![histogram](figures/datasheet_sky130/yield_histogram.png)

## For the detector

### ENC against detector capacitance, tt

| Detector (pF) | Schematic ENC (e-) | Extracted ENC (e-) |
|---|---|---|
| 0.5 | 167.7 | 180.1 |
| 1 | 194.2 | 205.6 |
| 2 | 259.3 | 267.5 |
| 3 | 330.5 | 335.0 |
| 5 | 475.9 | 473.1 |
| 7 | 620.1 | 610.3 |
| 10 | 832.5 | 812.7 |

- Schematic: slope 70.7 e-/pF, 124 e- at 0 pF (least squares over 7 points).
- Extracted: slope 67.3 e-/pF, 138 e- at 0 pF (least squares over 7 points).

![ENC against detector capacitance](figures/datasheet_sky130/enc_cdet.png)

### Leakage and pulse trains, schematic netlist

Gain in mV/fC with a DC detector current (positive out of the input), and the tenth of ten 20 fC pulses against a single 20 fC pulse.

| Corner | Gain, -1 nA | Gain, 0 | Gain, +1 nA | Single (mV) | Tenth at 50 kHz (mV) | Ratio | Tenth at 10 kHz (mV) | Ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 9.62 | 9.62 | 9.62 | 192.3 | 192.0 | 99.79 % | 192.4 | 100.01 % |
| ss_cold | 8.71 | 8.71 | 8.72 | 174.3 | 173.2 | 99.39 % | 174.3 | 100.03 % |
| ss_hot | 8.33 | 8.34 | 8.34 | 166.8 | 165.8 | 99.41 % | 166.8 | 100.01 % |
| ff_hot | 10.15 | 10.13 | 10.11 | 202.6 | 203.0 | 100.18 % | 202.7 | 100.03 % |
| ff_cold | 10.91 | 10.91 | 10.91 | 218.2 | 218.3 | 100.03 % | 218.4 | 100.08 % |
| ss_lowpass_cold | 9.88 | 9.89 | 9.89 | 197.8 | 197.6 | 99.92 % | 197.9 | 100.09 % |
| ff_highpass_hot | 8.97 | 8.95 | 8.93 | 179.0 | 178.6 | 99.79 % | 179.1 | 100.06 % |
| ff_hot_lowvdd | 9.61 | 9.6 | 9.6 | 192.0 | 192 | 99.98 % | 192.0 | 100.00 % |

### Leakage and pulse trains, extracted netlist

Gain in mV/fC with a DC detector current (positive out of the input), and the tenth of ten 20 fC pulses against a single 20 fC pulse.

| Corner | Gain, -1 nA | Gain, 0 | Gain, +1 nA | Single (mV) | Tenth at 50 kHz (mV) | Ratio | Tenth at 10 kHz (mV) | Ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 8.81 | 8.8 | 8.79 | 176.0 | 175.5 | 99.70 % | 176.0 | 100.00 % |
| ss_cold | 8.04 | 8.03 | 8.03 | 160.7 | 159.3 | 99.17 % | 160.7 | 100.02 % |
| ss_hot | 7.66 | 7.66 | 7.66 | 153.3 | 152.1 | 99.24 % | 153.3 | 100.03 % |
| ff_hot | 9.22 | 9.2 | 9.17 | 184.0 | 184.2 | 100.15 % | 184.1 | 100.05 % |
| ff_cold | 9.96 | 9.96 | 9.95 | 199.1 | 199.1 | 99.99 % | 199.2 | 100.05 % |
| ss_lowpass_cold | 9.06 | 9.06 | 9.06 | 181.1 | 180.9 | 99.88 % | 181.3 | 100.11 % |
| ff_highpass_hot | 8.26 | 8.24 | 8.22 | 164.8 | 164.3 | 99.67 % | 164.9 | 100.09 % |
| ff_hot_lowvdd | 8.71 | 8.7 | 8.69 | 174.0 | 173.9 | 99.92 % | 174.0 | 100.00 % |

### Supply step

Output after the supply steps up by 1 mV and holds: the greatest excursion in the signal's direction, the detector charge whose pulse is as large, the greatest excursion against the signal, and the output's shift at the end of the 40 us record.

| Corner | Schematic: with the signal (mV) | charge (e- per mV) | against (mV) | shift (mV) | Extracted: with the signal (mV) | charge (e- per mV) | against (mV) | shift (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.786 | 505 | 0.671 | -0.671 | 0.674 | 476 | 0.671 | -0.671 |
| ss_cold | 0.62 | 438 | 0.666 | -0.666 | 0.53 | 408 | 0.665 | -0.665 |
| ss_hot | 0.916 | 683 | 0.665 | -0.665 | 0.811 | 658 | 0.664 | -0.664 |
| ff_hot | 0.91 | 553 | 0.676 | -0.676 | 0.777 | 522 | 0.676 | -0.676 |
| ff_cold | 0.657 | 372 | 0.677 | -0.677 | 0.54 | 339 | 0.677 | -0.677 |
| ss_lowpass_cold | 0.766 | 475 | 0.668 | -0.668 | 0.647 | 444 | 0.668 | -0.668 |
| ff_highpass_hot | 0.746 | 515 | 0.673 | -0.673 | 0.645 | 486 | 0.672 | -0.672 |
| ff_hot_lowvdd | 1.08 | 696 | 0.67 | -0.670 | 0.934 | 667 | 0.67 | -0.670 |

