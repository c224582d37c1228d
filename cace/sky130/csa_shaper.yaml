# CACE datasheet of csa_shaper, written by cace/sky130/generate.py from signoff/csa_shaper_sky130.toml and the limits it includes; do not edit
name: csa_shaper
description: Charge-sensitive amplifier and CR-RC shaper for a 2 pF detector
PDK: sky130A
cace_format: 5.2
paths:
  root: ../..
  schematic: design/sky130
  layout: build/sky130/layout
  netlist: build/cace/sky130/netlist
  templates: cace/sky130/templates
  documentation: build/cace/sky130/documentation
pins:
  in:
    description: detector input, charge-sensitive
    type: signal
    direction: input
  out:
    description: shaped output, buffered, for 0.2 pF to 2 pF
    type: signal
    direction: output
  vdd:
    description: supply
    type: power
    direction: inout
    Vmin: 1.08
    Vmax: 1.32
  vss:
    description: ground
    type: ground
    direction: inout
default_conditions:
  corner:
    display: Corner
    typical: tt
  seed:
    display: Seed
    typical: 1
  benches:
    display: Bench folder
    typical: benches/sky130
parameters:
  noise:
    display: noise
    description: equivalent noise charge with the 2 pF detector
    spec:
      enc_e:
        display: enc (e- rms)
        description: equivalent noise charge with the 2 pF detector
        maximum:
          value: 350.0
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: .data
        variables:
        - enc_e
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
        - ff_cold
        - ss_lowpass_cold
        - ff_highpass_hot
        - ff_hot_lowvdd
  op:
    display: op
    description: total supply power of the channel, bias included
    spec:
      power_uw:
        display: power (uW)
        description: total supply power of the channel, bias included
        maximum:
          value: 100.0
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        variables:
        - power_uw
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
        - ff_cold
        - ss_lowpass_cold
        - ff_highpass_hot
        - ff_hot_lowvdd
  pulse:
    display: pulse
    description: conversion gain, slope of the peak amplitude over 0 to 20 fC; peaking time from the start
      of a 10 ns rectangular charge pulse to the shaper peak, at every charge up to 20 fC; integral non-linearity
      over 0 to 20 fC, of the 20 fC amplitude
    spec:
      gain_mv_fc:
        display: gain (mV/fC)
        description: conversion gain, slope of the peak amplitude over 0 to 20 fC
        minimum:
          value: 6.0
        maximum:
          value: 12.0
      tpeak_ns:
        display: peaking (ns)
        description: peaking time from the start of a 10 ns rectangular charge pulse to the shaper peak,
          at every charge up to 20 fC
        minimum:
          value: 150.0
        maximum:
          value: 250.0
      inl_pct:
        display: inl (%)
        description: integral non-linearity over 0 to 20 fC, of the 20 fC amplitude
        maximum:
          value: 1.0
      amp20_mv:
        display: amp20_mv
        typical:
          value: any
    tool:
      ngspice:
        template: pulse.sch
        format: ascii
        suffix: .data
        variables:
        - gain_mv_fc
        - tpeak_ns
        - inl_pct
        - amp20_mv
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
        - ff_cold
        - ss_lowpass_cold
        - ff_highpass_hot
        - ff_hot_lowvdd
  mc_vdd:
    display: mc_vdd
    description: share of mismatch samples that meet the ENC and gain rows
    spec:
      pass:
        display: yield
        description: share of mismatch samples that meet the ENC and gain rows
        minimum:
          value: 0.95
          calculation: average
      enc_e:
        display: enc_e
        typical:
          value: any
      gain_mv_fc:
        display: gain_mv_fc
        typical:
          value: any
    tool:
      ngspice:
        template: mc_vdd.sch
        format: ascii
        suffix: .data
        variables:
        - pass
        - enc_e
        - gain_mv_fc
        spiceinit_path: build/cace/sky130/spiceinit
        collate: seed
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt_vdd_1.08_mismatch
      seed:
        display: Seed
        enumerate:
        - 1
        - 2
        - 3
        - 4
        - 5
        - 6
        - 7
        - 8
        - 9
        - 10
        - 11
        - 12
        - 13
        - 14
        - 15
        - 16
        - 17
        - 18
        - 19
        - 20
        - 21
        - 22
        - 23
        - 24
        - 25
        - 26
        - 27
        - 28
        - 29
        - 30
        - 31
        - 32
        - 33
        - 34
        - 35
        - 36
        - 37
        - 38
        - 39
        - 40
  predict:
    display: predict
    description: Kisaro's predicted ENC against ngspice .noise on the same netlist
    spec:
      enc_error_pct:
        display: prediction (%)
        description: Kisaro's predicted ENC against ngspice .noise on the same netlist
        maximum:
          value: 25.0
    tool:
      ngspice:
        template: predict.sch
        format: ascii
        suffix: .data
        variables:
        - enc_error_pct
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
  startup:
    display: startup
    description: the channel settles from power-on, after a fast and a slow supply ramp
    spec:
      settled:
        display: startup
        description: the channel settles from power-on, after a fast and a slow supply ramp
        minimum:
          value: 1.0
    tool:
      ngspice:
        template: startup.sch
        format: ascii
        suffix: .data
        variables:
        - settled
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
        - ff_cold
        - ss_lowpass_cold
        - ff_highpass_hot
        - ff_hot_lowvdd
  layout:
    display: layout
    description: ''
    spec:
      area_um2:
        display: area (um2)
        description: ''
        maximum:
          value: 10000.0
          fail: false
    tool:
      ngspice:
        template: layout.sch
        format: ascii
        suffix: .data
        variables:
        - area_um2
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
  stb_cload:
    display: stb_cload
    description: phase margin of the shaper amplifier
    spec:
      pm_deg:
        display: phase_margin (deg)
        description: phase margin of the shaper amplifier
        minimum:
          value: 50.0
    tool:
      ngspice:
        template: stb_cload.sch
        format: ascii
        suffix: .data
        variables:
        - pm_deg
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
        - ff_cold
        - ss_lowpass_cold
        - ff_highpass_hot
        - ff_hot_lowvdd
      cload:
        display: cload
        enumerate:
        - 0.2p
        - 1p
        - 2p
  leakage:
    display: leakage
    description: greatest change of the gain with a DC input current of -2 to +2 nA, against 0 nA
    spec:
      gain_error_pct:
        display: leakage_gain (%)
        description: greatest change of the gain with a DC input current of -2 to +2 nA, against 0 nA
        maximum:
          value: 5.0
      gain_m1na:
        display: gain_m1na
        typical:
          value: any
      gain_0na:
        display: gain_0na
        typical:
          value: any
      gain_p1na:
        display: gain_p1na
        typical:
          value: any
    tool:
      ngspice:
        template: leakage.sch
        format: ascii
        suffix: .data
        variables:
        - gain_error_pct
        - gain_m1na
        - gain_0na
        - gain_p1na
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
        - ff_cold
        - ss_lowpass_cold
        - ff_highpass_hot
        - ff_hot_lowvdd
  rate:
    display: rate
    description: change of the tenth of ten 20 fC charges at 50 kHz against the first
    spec:
      tenth_error_pct:
        display: rate (%)
        description: change of the tenth of ten 20 fC charges at 50 kHz against the first
        maximum:
          value: 5.0
      first_mv:
        display: first_mv
        typical:
          value: any
      last_mv:
        display: last_mv
        typical:
          value: any
      tenth_pct:
        display: tenth_pct
        typical:
          value: any
    tool:
      ngspice:
        template: rate.sch
        format: ascii
        suffix: .data
        variables:
        - tenth_error_pct
        - first_mv
        - last_mv
        - tenth_pct
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
        - ff_cold
        - ss_lowpass_cold
        - ff_highpass_hot
        - ff_hot_lowvdd
  feedback:
    display: feedback
    description: 1/e decay time of the CSA output after 1 fC over the peaking time
    spec:
      decay_ratio:
        display: feedback_time
        description: 1/e decay time of the CSA output after 1 fC over the peaking time
        minimum:
          value: 20.0
    tool:
      ngspice:
        template: feedback.sch
        format: ascii
        suffix: .data
        variables:
        - decay_ratio
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
        - ff_cold
        - ss_lowpass_cold
        - ff_highpass_hot
        - ff_hot_lowvdd
  noise_cload:
    display: noise_cload
    description: the specification's ENC limit with 0.2 pF and 2 pF on the output
    spec:
      enc_e:
        display: enc_load (e- rms)
        description: the specification's ENC limit with 0.2 pF and 2 pF on the output
        maximum:
          value: 350.0
    tool:
      ngspice:
        template: noise_cload.sch
        format: ascii
        suffix: .data
        variables:
        - enc_e
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
        - ff_cold
        - ss_lowpass_cold
        - ff_highpass_hot
        - ff_hot_lowvdd
      cload:
        display: cload
        enumerate:
        - 0.2p
        - 2p
  pulse_cload:
    display: pulse_cload
    description: the specification's gain limits with 0.2 pF and 2 pF on the output; the specification's
      peaking-time limits with 0.2 pF and 2 pF on the output; the specification's peaking-time limits
      on the least and the greatest peaking time over the pulse bench's charges from 1 fC to 20 fC, with
      0.2 pF and 2 pF on the output; the specification's INL limit with 0.2 pF and 2 pF on the output
    spec:
      gain_mv_fc:
        display: gain_load (mV/fC)
        description: the specification's gain limits with 0.2 pF and 2 pF on the output
        minimum:
          value: 6.0
        maximum:
          value: 12.0
      tpeak_ns:
        display: peaking_load (ns)
        description: the specification's peaking-time limits with 0.2 pF and 2 pF on the output
        minimum:
          value: 150.0
        maximum:
          value: 250.0
      tpeak_charge_ns:
        display: peaking_charge (ns)
        description: the specification's peaking-time limits on the least and the greatest peaking time
          over the pulse bench's charges from 1 fC to 20 fC, with 0.2 pF and 2 pF on the output
        minimum:
          value: 150.0
        maximum:
          value: 250.0
      inl_pct:
        display: inl_load (%)
        description: the specification's INL limit with 0.2 pF and 2 pF on the output
        maximum:
          value: 1.0
      amp20_mv:
        display: amp20_mv
        typical:
          value: any
    tool:
      ngspice:
        template: pulse_cload.sch
        format: ascii
        suffix: .data
        variables:
        - gain_mv_fc
        - tpeak_ns
        - tpeak_charge_ns
        - inl_pct
        - amp20_mv
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
        - ff_cold
        - ss_lowpass_cold
        - ff_highpass_hot
        - ff_hot_lowvdd
      cload:
        display: cload
        enumerate:
        - 0.2p
        - 2p
  load:
    display: load
    description: greatest change of the peaking time with 0.2 pF or 2 pF on the output, against 1 pF
    spec:
      peaking_change_pct:
        display: load_peaking (%)
        description: greatest change of the peaking time with 0.2 pF or 2 pF on the output, against 1
          pF
        maximum:
          value: 5.0
    tool:
      ngspice:
        template: load.sch
        format: ascii
        suffix: .data
        variables:
        - peaking_change_pct
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
  stb_buffer_cload:
    display: stb_buffer_cload
    description: phase margin of the output buffer's local loop
    spec:
      pm_deg:
        display: buffer_margin (deg)
        description: phase margin of the output buffer's local loop
        minimum:
          value: 50.0
    tool:
      ngspice:
        template: stb_buffer_cload.sch
        format: ascii
        suffix: .data
        variables:
        - pm_deg
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
        - ff_cold
        - ss_lowpass_cold
        - ff_highpass_hot
        - ff_hot_lowvdd
      cload:
        display: cload
        enumerate:
        - 0.2p
        - 1p
        - 2p
  noise_cdet:
    display: noise_cdet
    description: ENC against the detector capacitance at tt
    spec:
      enc_e:
        display: enc_e
        typical:
          value: any
    tool:
      ngspice:
        template: noise_cdet.sch
        format: ascii
        suffix: .data
        variables:
        - enc_e
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
      cdet:
        display: cdet
        enumerate:
        - 0.5p
        - 1p
        - 2p
        - 3p
        - 5p
        - 7p
        - 10p
  rate_period:
    display: rate_period
    description: ten 20 fC charges at 10 kHz
    spec:
      first_mv:
        display: first_mv
        typical:
          value: any
      last_mv:
        display: last_mv
        typical:
          value: any
      tenth_pct:
        display: tenth_pct
        typical:
          value: any
    tool:
      ngspice:
        template: rate_period.sch
        format: ascii
        suffix: .data
        variables:
        - first_mv
        - last_mv
        - tenth_pct
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
        - ff_cold
        - ss_lowpass_cold
        - ff_highpass_hot
        - ff_hot_lowvdd
      period:
        display: period
        enumerate:
        - 1e-4
  supply:
    display: supply
    description: output after a 1 mV step of the supply
    spec:
      toward_mv:
        display: toward_mv
        typical:
          value: any
      away_mv:
        display: away_mv
        typical:
          value: any
      shift_mv:
        display: shift_mv
        typical:
          value: any
      supply_e_per_mv:
        display: supply_e_per_mv
        typical:
          value: any
    tool:
      ngspice:
        template: supply.sch
        format: ascii
        suffix: .data
        variables:
        - toward_mv
        - away_mv
        - shift_mv
        - supply_e_per_mv
        spiceinit_path: build/cace/sky130/spiceinit
    conditions:
      corner:
        display: Corner
        enumerate:
        - tt
        - ss_cold
        - ss_hot
        - ff_hot
        - ff_cold
        - ss_lowpass_cold
        - ff_highpass_hot
        - ff_hot_lowvdd
