SG13G2 channel
==============

The ``csa_shaper`` block on SG13G2 is the same detector channel as on SKY130: it takes the charge of a 2 pF detector at ``in`` and gives a shaped, negative-going pulse at ``out``, through its own buffer, into 0.2 pF to 2 pF. It needs only ``vdd`` and ``vss``. The pulse rows are measured with a 10 ns rectangular current pulled out of ``in``, and the peaking time is taken from the start of that pulse, so a shorter pulse peaks earlier. This document covers the schematic. The layout, the extraction and the sign-off run follow, so every figure here is a schematic figure, and every row of the channel stays in ``signoff/pending`` (``csa_shaper_sg13g2:*``) until the whole run on the extracted netlist.

=======  =========  ===============================================================
Port     Direction  Description
=======  =========  ===============================================================
in       input      detector node, at the input device's Vgs (0.16 V to 0.40 V)
out      output     buffer output, DC level 0.51 V to 0.79 V over the corners,
                    pulses go down, load 0.2 pF to 2 pF
vdd      supply     1.2 V nominal, 1.08 V to 1.32 V
vss      supply     ground and substrate
=======  =========  ===============================================================

The circuit source is the set of xschem schematics in ``design/sg13g2/``, drawn from the SKY130 sheets with the kit's symbols: ``csa_shaper.sch`` and the cells ``bias``, ``csa`` and ``shaper``, with the same net names, so that the SKY130 decks and their probes serve both kits. The transistors are sg13_lv_nmos and sg13_lv_pmos, except one sg13_hv_nmos used as a capacitor in the feedback, for the reason given below, every resistor is rppd and every capacitor of the signal path is cmim. Each rppd carries its nominal value in its ``value`` attribute, because the kit's symbol shows that attribute and this xschem does not evaluate the symbol's own expression. The figures are the sheets, drawn by ``make views`` into ``doc/views/sg13g2/``.

.. figure:: views/sg13g2/csa_shaper.svg
   :width: 100%

   Top level ``csa_shaper.sch``: bias, CSA and shaper.

All figures below come from ``signoff sim`` with ``--schematic`` on the netlist that ``make netlist`` writes from the sheets, run on 25 December 2026 on the sheets as committed, at the eight corners of ``signoff/csa_shaper_sg13g2.toml``: the five locked ones and the crossings ss_lowpass_cold (ss, 1.08 V, -40 C, bcs passives), ff_highpass_hot (ff, 1.32 V, 85 C, wcs passives) and ff_hot_lowvdd (ff, 1.08 V, 85 C, bcs passives). The benches are those of ``signoff/csa_shaper_sg13g2.toml``, and the figures that no row holds come from ``signoff/csa_shaper_sg13g2_records.toml``.

Charge-sensitive amplifier
--------------------------

The CSA is a single cascoded common-source stage. The input device is an sg13_lv_nmos of W = 239.52 um and L = 0.19 um, drawn as three instances of 79.84 um with 16 fingers each (XM1A to XM1C), the size that ``kisaro size`` gives for this channel and writes into ``design/sg13g2/sizing.json``. ``make sizing`` runs it with the input branch's 35.7 uA at tt (42.9 uW), the 2 pF detector, a peaking time of 195 ns, the 151.6 fF feedback capacitor and the 2.9 nA of shot-noise current that ``kisaro predict`` gives for the feedback devices. The optimum is bounded by neither the grid nor the headroom; its ENC_mfb is 99.5 e- and its ENC_crrc 136.8 e-, and ngspice at the drawn size gives gm 1021 uS (model -2.1 %) and Cgs 149 fF (model +6.1 %).

.. figure:: views/sg13g2/csa.svg
   :width: 100%

   CSA cell ``csa.sch``: the cascode and gate-filter biases on the left, the charge amplifier in the middle, the feedback capacitor and the feedback transconductor on the right.

As on SKY130, most of the input current comes through the resistor XRL (rppd, 1 um by 118 um, 30.6 kOhm) from vdd into the cascode node ``nd``, and the cascoded PMOS load XM4 over XM3 carries the rest. The ``bias_op`` bench gives the branch currents and levels.

================  =========  ========  =========  ======================  ======
Corner            input uA   load uA   nd (V)     feedback tail (nA)      co (V)
================  =========  ========  =========  ======================  ======
tt                35.74      3.54      0.222      3.22                    0.598
ss_cold           29.55      2.20      0.175      2.53                    0.541
ss_hot            28.07      3.39      0.246      3.06                    0.542
ff_hot            43.08      5.21      0.273      4.46                    0.644
ff_cold           45.29      3.50      0.188      3.68                    0.646
ss_lowpass_cold   36.02      2.68      0.176      3.02                    0.541
ff_highpass_hot   35.41      4.36      0.271      3.72                    0.642
ff_hot_lowvdd     34.31      4.58      0.258      4.17                    0.549
================  =========  ========  =========  ======================  ======

Headroom
~~~~~~~~

On SG13G2 the input device's Vgs falls to 0.16 V at the hot fast corners. The CSA output ``co`` does not sit there, because the feedback transconductor holds it at its reference ``vfb``, half of vdd from the shaper's divider, whatever the input's Vgs. No follower inside the loop is therefore needed, and the Kisaro sweep's headroom bound for SG13G2 takes the CSA output at 0.5 of vdd (``kits/sg13g2/kit.toml``). The budget lies at the cascode node ``nd``, which must keep the input device saturated at the cold corners and leave the NMOS cascode XM2 room below ``co`` at the hot 1.08 V corners.

``nd`` is set by the cascode's gate ``vcn``, which the diode XC2 gives above the resistor XRS (rppd, 550 um, 283 kOhm) from the reference current. XC2 has the cascode's length, 0.25 um, and runs at about its current density (0.21 uA against 0.18 uA per um of width at tt), so that its Vgs follows the cascode's over process and temperature, and the drop over XRS, 0.19 V at tt, sets ``nd``. In a schematic trial with a long, narrow diode (0.3 um by 10 um, scratch netlists, not committed) ``nd`` moved from 0.21 V at ss_cold to 0.42 V at ff_hot, and the cascode left the saturation region at ss_hot (-22 mV) during a 20 fC charge on top of -2 nA; now it moves from 0.175 V to 0.273 V.

The ``headroom`` bench runs a 20 fC charge on top of -2 nA, 0 and +2 nA of DC input current for 2 us and reads each device's least margin of Vds above PSP's saturation voltage ``vdss``. The table gives the least margin of the three currents, with ``nd`` at rest and the highest ``co`` (at +2 nA).

================  ========  ========  ========  ========  ========  =========
Corner            XM1 (mV)  XM2 (mV)  XM3 (mV)  XM4 (mV)  nd (V)    co max (V)
================  ========  ========  ========  ========  ========  =========
tt                101       218       125       73        0.222     0.761
ss_cold           83        224       148       45        0.175     0.704
ss_hot            111       109       21        74        0.246     0.706
ff_hot            131       199       98        105       0.272     0.824
ff_cold           89        335       251       66        0.188     0.809
ss_lowpass_cold   85        236       126       54        0.176     0.713
ff_highpass_hot   129       191       102       90        0.271     0.842
ff_hot_lowvdd     116       116       -32       87        0.258     0.736
================  ========  ========  ========  ========  ========  =========

At ss_cold, with the full swing of 20 fC, the input device keeps 83 mV and the load XM4 45 mV, the least of the cold corners. At ff_hot every device keeps at least 98 mV. The PMOS cascode XM3 runs out of room at the hot 1.08 V corners when +2 nA lifts ``co`` before the charge: 21 mV at ss_hot and -32 mV at ff_hot_lowvdd, where it enters the linear region at the top of the pulse. At ff_hot_lowvdd only 0.34 V are left between ``co`` at its highest and vdd for two PMOS devices whose saturation voltages are 0.145 V (XM3) and 0.141 V (XM4) at the operating point there. The gain then changes by 1.18 % between -2 nA and +2 nA at ff_hot_lowvdd (row ``leakage_gain``, at most 5 %), so the effect is small, but the margin is not 100 mV.

The CSA alone
~~~~~~~~~~~~~

The ``csa_pulse`` bench runs the pulse deck, 0 to 20 fC, and measures the CSA output ``co`` that the deck also writes, and ``stb_csa`` breaks the CSA's loop at the drains of the input devices, on the ``nd`` side, with the same tool as the shaper's stability benches.

================  ============  ========  ===========  ============  =========
Corner            gain (mV/fC)  INL (%)   loop (dB)    unity (MHz)   PM (deg)
================  ============  ========  ===========  ============  =========
tt                5.77          0.40      73.7         19.8          105.9
ss_cold           5.43          0.43      79.8         20.1          101.3
ss_hot            5.11          0.34      69.3         15.0          109.0
ff_hot            6.26          0.42      65.6         21.1          109.0
ff_cold           6.60          0.51      79.5         27.0          102.0
ss_lowpass_cold   6.55          0.48      79.7         22.5          103.8
ff_highpass_hot   5.24          0.36      64.5         19.1          105.4
ff_hot_lowvdd     6.11          0.43      63.3         16.6          114.6
================  ============  ========  ===========  ============  =========

The CSA's INL over 0 to 20 fC is at most 0.51 % (ff_cold), and 0.43 % at ss_cold and 0.42 % at ff_hot. Its greatest loop gain is 63 dB to 80 dB, and the loop crosses unit gain once, at 15 MHz to 27 MHz, with at least 101 degrees.

The CSA's gain is below 1/Cf = 6.60 mV/fC (151.6 fF at tt), because the differentiator loads ``co`` during the pulse. While XCD passes the edge, ``co`` sees XR1 (74.65 kOhm) into the amplifier's virtual ground, so the CSA's open-loop gain falls to about gm R1 = 1.0 mS x 74.65 kOhm = 75 and the 2.41 pF at the input (detector, input device, feedback devices) adds 2.41 pF / 75 = 32 fF to Cf. For 10 fC that gives 10 fC / 184 fF = 54.4 mV, against a peak of 56.9 mV in the ``stages`` bench at tt; the output rises to 47.7 mV within 30 ns and creeps up as XCD charges.

Feedback and leakage
~~~~~~~~~~~~~~~~~~~~

The feedback capacitor XCF is a 10 um by 10 um cmim (151.6 fF). The DC feedback is the transconductor of the SKY130 channel: a PMOS pair compares ``co`` (XT2A, XT2B) with ``vfb`` (XT1), XT1's drain feeds the input, and the diode XT4 and its copy XT5, six times larger, return the ``co`` side's current from the input. Its tail XT3 copies through the diode XT7 the current of three sg13_lv_nmos of 1 um by 10 um in series on ``vbn`` (XT8A to XT8C), 3.22 nA at tt and 2.53 nA at ss_cold. Their W/L ratio to the reference diode XB1, with XT7 7.2 times XT3, would give 1.59 nA at tt; the long devices carry about twice that, and the kit's lv devices have a lower threshold at long lengths (see the leakage figures below).

The kit's lv devices leak much at the fast hot corners, and that shaped three choices. In single-device ngspice runs at ff and 85 C with Vgs = 0 and Vds = 0.6 V (scratch decks, not committed), an sg13_lv_nmos of 10 um by 10 um carried 40 nA, one of 1 um by 0.13 um 1.1 nA, and an sg13_hv_nmos of 1 um by 1 um 1.6 pA.

- The return mirror XT4 and XT5 must be off when the ``co`` side carries nothing, or its own leakage outweighs the few nA of the tail. With long lv devices (first draft, scratch netlist) XT5 leaked 5 nA at ff_hot and the channel stayed at ``co`` = vdd after power-on. XT4 and XT5 are therefore of the shortest length, 0.15 um by 0.13 um and six such fingers, which leak least.
- An hv mirror (a later draft, 5 um by 1 um and 30 um by 1 um) avoided that leakage, but its diode voltage, 0.42 V at ss_cold, left XT2A no room when ``co`` fell, and with -1 nA the operating point settled with ``co`` at 0 V. The lv diode sits at 0.37 V there, and the pair is long and narrow (XT1 0.9 um by 10 um, XT2A 0.15 um, XT2B 0.75 um, all 10 um long), which raises its source ``fp`` by 85 mV, to 0.95 V at ss_cold (a schematic trial with the earlier pair, scratch netlist), so that with -2 nA the operating point is found with ``co`` at 0.49 V at ss_cold. That leaves the tail XT3 0.13 V from drain to source there.
- The capacitor XT6 on ``ng`` is an sg13_hv_nmos. With an lv device of 10 um by 10 um there (a draft), XT5 returned only half of the current that XT2A gave XT4 at tt; with the thick-oxide device it returns all of it. The start-up device XK1 of the SKY130 channel is left out: an lv device of 0.15 um by 10 um there carried 3.5 nA at tt and 12.7 nA at ff_hot, an hv one of 0.3 um by 10 um 2.8 nA at ff_hot with ``co`` at half of vdd, and the channel starts at every corner without it (``startup`` row).

With these, the gain changes by at most 1.47 % with DC input currents of -2 nA to +2 nA (ff_highpass_hot), and the CSA output moves by 0.06 V to 0.13 V over that range. The decay time of the CSA output after 1 fC is at least 21.9 peaking times (ff_cold), where the tail is largest against the peaking time.

Shaper
------

.. figure:: views/sg13g2/shaper.svg
   :width: 100%

   Shaper cell ``shaper.sch``: differentiator, amplifier, integrating pole, buffer and reference.

The shaper is the SKY130 one with rppd and cmim. Its three time constants are the differentiator XCD (25 um by 25 um, 941.5 fF) with XR1 (0.5 um by 145 um, 74.65 kOhm), 70.3 ns, the integrating capacitor XCL (6.7 um, 68.4 fF) across the gain resistor XR2 (0.5 um by 1187 um, 610.1 kOhm), 41.7 ns, and the pole behind the amplifier, XR3 (0.5 um by 578 um, 297.1 kOhm) into XC3 (14 um by 14 um, 296.2 fF), 88.0 ns. XC3 is a cmim to vss rather than an NMOS capacitor, so that all three poles move together with the kit's passive corners; rppd and cmim both move little with temperature. The peaking time spans 0.79 to 1.25 of its tt value over the corners and loads, inside the ratio of 1.667 that the peaking row allows. XR3 is long and XC3 small so that the amplifier's sink of 5.6 uA drives the pole without slewing; with XR3 at about a third of this and XC3 three times larger (first draft) the INL reached 1.69 % at ff_cold.

The amplifier's reference ``vref`` is 0.78 of vdd from XRA, XRB1 and XRB2 (rppd of 392 um, 500 um and 893 um), and the tap between XRB1 and XRB2 is ``vfb``, 0.5 of vdd.

The output buffer is the SKY130 one: the follower XF with the sink XFS, whose gate the MIM capacitor XCX couples to the follower's drain, and XCO (26 um by 26 um, 1.02 pF) at ``out``. The buffer's gain from ``n3`` to ``out`` is 0.862 at tt (``stages`` bench), and with 0.2 pF and 2 pF the peaking time at tt moves by 1.21 % at most against 1 pF (row ``load_peaking``).

The ``stages`` bench gives the peak of each stage for 10 fC at tt: 56.9 mV at ``co``, 170.7 mV at the amplifier output ``nl``, 108.0 mV at ``n3`` and 93.1 mV at ``out``, 194.8 ns after the start of the charge. For the amplifier, a CR-RC of 70.3 ns and 41.7 ns with the gain R2/R1 = 8.17 peaks at 0.467 of its input step; on the CSA's fast step of 47.7 mV that is 182 mV at ``nl``, 7 % above the simulated 170.7 mV. An ideal CR-RC-RC of the three time constants would peak 132.7 ns after the start of a 10 ns charge; the simulated 194.8 ns is longer because the CSA output still rises after its fast step and the amplifier's loop crosses unit gain at only 12.8 MHz at tt.

Bias
----

.. figure:: views/sg13g2/bias.svg
   :width: 100%

   Bias cell ``bias.sch``: PTAT reference, decoupling and start-up.

The bias is the SKY130 weak-inversion PTAT reference with rppd: XB2 is eight times XB1 and XRB (0.5 um by 260 um, 133.7 kOhm) sets 0.69 uA at tt, from 0.48 uA at ss_cold to 0.95 uA at ff_hot. The start-up device XS1 pulls ``vbp`` down while the chain XS3 to XS6 holds its gate ``st`` high and XS2 has not yet pulled it low. The PMOS capacitor XBP on ``vbp`` is 40 um by 10 um: with 20 um, the ``startup`` bench's third case at ff_cold stopped in ngspice with "timestep too small" on ``vbp`` when the bench released the held bias, and with 40 um every corner runs and settles.

Power is 67.1 uW at tt and 93.6 uW at ff_hot, where the input branch carries 43.1 uA. The reference's PTAT current and the resistor-fed input branch both rise at ff_hot, so the power there is 1.40 times the tt figure.

Noise
-----

The table gives the share of the output noise power at tt and at ss_hot with 1 pF, from the ``noise_shares`` bench (388 uV and 396 uV in all). The shares are added by group.

===========================================  ======  ======
Group                                        tt      ss_hot
===========================================  ======  ======
shaper resistors XR1, XR2, XR3               24.0 %  23.8 %
input devices XM1A to XM1C                   20.1 %  19.3 %
shaper amplifier XO1 to XO7                  16.5 %  18.2 %
PMOS load XM4                                13.9 %  13.9 %
feedback transconductor XT1 to XT8           10.3 %  8.7 %
CSA biases (XC1 to XC6, XCB, XRF, XRL, ...)  7.2 %   8.0 %
NMOS cascode XM2                             3.3 %   3.1 %
buffer XF, XFS, XRX, XRG                     2.5 %   2.6 %
bias cell and shaper reference               2.1 %   2.4 %
===========================================  ======  ======

The largest single devices at tt are XM4 (13.9 %), XR1 (10.6 %) and XR2 (8.2 %). ``kisaro predict`` at tt gives 258.7 e- against 261.1 e- from ngspice ``.noise`` (0.94 %, row ``prediction``), with 117.2 e- from the input devices and 233.4 e- from everything else.

Results
-------

Every row of ``signoff/csa_shaper_sg13g2.toml`` at every corner, on the schematic. The short corner names are ss_lowpass_cold (ss_lpc), ff_highpass_hot (ff_hph) and ff_hot_lowvdd (ff_hlv). Rows without a load hold 1 pF.

============================  =======  =======  =======  =======  =======  =======  =======  =======
Row                           tt       ss_cold  ss_hot   ff_hot   ff_cold  ss_lpc   ff_hph   ff_hlv
============================  =======  =======  =======  =======  =======  =======  =======  =======
enc (<= 350 e-)               261      223      308      293      212      218      299      314
enc, 0.2 pF                   263      224      310      295      213      219      301      316
enc, 2 pF                     260      222      307      291      211      217      298      312
power (<= 100 uW)             67.1     47.0     50.9     93.6     87.1     57.2     77.5     63.8
gain (6 to 12 mV/fC)          9.35     9.15     8.11     9.85     10.96    10.58    8.56     9.21
gain, 0.2 pF                  9.35     9.14     8.11     9.85     10.95    10.58    8.56     9.21
gain, 2 pF                    9.35     9.14     8.10     9.85     10.96    10.58    8.56     9.21
peaking (150 to 250 ns)       194.8    228.0    240.9    163.4    154.7    161.9    229.8    169.4
peaking, 0.2 pF               193.0    226.3    238.5    161.5    153.4    160.3    227.8    167.2
peaking, 2 pF                 197.2    230.2    244.1    165.9    156.4    164.0    232.4    172.1
inl (<= 1 %)                  0.13     0.03     0.15     0.22     0.11     0.06     0.19     0.23
inl, 0.2 pF                   0.14     0.03     0.16     0.22     0.12     0.07     0.20     0.23
inl, 2 pF                     0.13     0.02     0.15     0.22     0.10     0.04     0.19     0.23
startup (1)                   1        1        1        1        1        1        1        1
phase_margin (>= 50 deg)      81.0     85.2     86.6     77.4     75.0     79.4     82.2     78.1
buffer_margin (>= 50 deg)     76.5     72.3     81.2     80.0     71.2     75.2     77.0     83.2
buffer_margin, 0.2 pF         72.0     67.9     76.6     75.5     67.0     70.7     72.6     78.6
buffer_margin, 2 pF           81.0     76.9     85.5     84.3     75.8     79.8     81.3     87.4
leakage_gain (<= 5 %)         0.77     0.79     1.13     0.94     0.44     0.59     1.47     1.18
rate (<= 5 %)                 0.33     0.39     0.64     0.20     0.00     0.11     0.57     0.29
feedback_time (>= 20)         28.2     24.6     31.6     29.6     21.9     25.1     29.8     31.5
============================  =======  =======  =======  =======  =======  =======  =======  =======

The shaper amplifier's phase margin is the same to 0.1 degree with 0.2 pF, 1 pF and 2 pF, so the table gives it once. At tt it crosses unit gain at 12.8 MHz, and its greatest loop gain is 56.1 dB. The buffer's loop crosses unit gain twice; its low crossing lies at 43 kHz to 74 kHz with at least 103.1 degrees over every corner and load, and the row takes the high crossing, 12.7 MHz to 22.8 MHz with 1 pF.

The 40 mismatch samples at tt and 1.08 V all meet the enc and gain rows (row ``yield``): their ENC spans 261.6 e- to 278.7 e- and their gain 8.94 mV/fC to 9.18 mV/fC. The prediction row gives 0.94 % at tt, and ``load_peaking`` 1.21 % at tt.

The tightest rows on the schematic are the peaking time at ff_cold with 0.2 pF (153.4 ns, 2.3 % above the lower limit) and at ss_hot with 2 pF (244.1 ns, 2.4 % below the upper limit), the power at ff_hot (93.6 uW), the ENC at ff_hot_lowvdd with 0.2 pF (316 e-) and the feedback time at ff_cold (21.9). The extracted layout will add wiring capacitance and the resistors' head resistance, which lengthen every time constant, so the resistor lengths are to be set again from the extracted netlist, as on SKY130.

With 1 nA of leakage, its shot noise included, the ENC is 213.8 e- to 313.5 e- (``feedback`` bench), within 1.5 % of the figures without leakage; the shot noise of 1 nA alone is 32.7 e- to 40.6 e-. A 1 mV step of the supply moves ``out`` by up to 0.62 mV (ff_cold) to 0.91 mV (ff_hot_lowvdd), the equivalent of 339 e- to 623 e- (``supply`` bench).

Resistor model check
--------------------

``make test`` runs ``python3 -m kisaro.bench.resistors`` on the SG13G2 schematic netlist. For a 0.5 um by 200 um rppd segment ngspice gives 41.06 nV per root hertz at zero current, 1.0000 of the 4kTR of its 101.7 kOhm, and a change of +2.061 % from -40 C to 85 C, against +2.080 % from the model card's tc1 and tc2. The check passes rppd only where both hold; a test library in which rppd has no noise and rhigh's coefficients are zero is rejected on both counts.
