SKY130 channel
==============

The ``csa_shaper`` block is one detector channel on SKY130. It takes the charge of a 2 pF detector at ``in`` and gives a shaped, negative-going voltage pulse at ``out``, through its own buffer, into a load of 0.2 pF to 2 pF (1 pF at the locked corners). It needs only ``vdd`` and ``vss``, because it contains its own bias. The pulse rows are measured with a 10 ns rectangular current pulled out of ``in``, and the peaking time is taken from the start of that pulse, so a shorter pulse peaks earlier.

=======  =========  ===============================================================
Port     Direction  Description
=======  =========  ===============================================================
in       input      detector node, held at the input device's Vgs by the CSA
out      output     buffer output, DC level 0.30 V to 0.59 V over the corners,
                    pulses go down, load 0.2 pF to 2 pF
vdd      supply     1.2 V nominal, 1.08 V to 1.32 V
vss      supply     ground and substrate
=======  =========  ===============================================================

The circuit source is the set of xschem schematics in ``design/sky130/``: the top level ``csa_shaper.sch`` and the cells ``bias``, ``csa`` and ``shaper``. Every device is a kit device, and every resistor is the kit's high_po. The xhigh_po resistor is not used, because ngspice simulates it without thermal noise and without its temperature coefficient (see the resistor model check below).

The figures in this document are the sheets themselves, drawn by ``make views`` with xschem into ``doc/views/sky130/``. The top level joins the three cells.

.. figure:: views/sky130/csa_shaper.svg
   :width: 100%

   Top level ``csa_shaper.sch``: bias, CSA and shaper.

Charge-sensitive amplifier
--------------------------

The CSA is a single cascoded common-source stage. The input device is an nfet_01v8_lvt of W = 101.75 um and L = 0.25 um, drawn as two instances of 50.875 um with 5 fingers each (XM1A, XM1B), the size that ``kisaro size`` gives for this channel and writes into ``design/sky130/sizing.json`` (see "Input device sized by Kisaro"). At tt it carries 32.4 uA, in weak to moderate inversion.

.. figure:: views/sky130/csa.svg
   :width: 100%

   CSA cell ``csa.sch``: the cascode and gate-filter biases on the left, the charge amplifier in the middle, the feedback capacitor with the start-up device XK1 and the feedback transconductor on the right.

Most of that current does not come through the PMOS load. The resistor XRL (high_po, 0.69 um wide, 70 um long, about 34 kOhm) feeds 29.3 uA from vdd straight into the cascode node ``nd``, and the cascoded load XM3 over XM4 carries only 3.1 uA. A current source made of a resistor with the voltage V across it has the noise 4kT I/V, while a MOS current source in weak inversion has about 2qI. With 0.9 V across XRL, the resistor is about 17 times quieter for the same current, so the load's noise falls with its current. The price is that the input current follows the supply: at tt it is 28.7 uA at 1.08 V against 32.4 uA at 1.2 V (schematic operating points by ``signoff sim --schematic``), which is why the ENC is highest at the two hot 1.08 V corners.

XM2 is the NMOS cascode. The gates of the load and of both cascodes are filtered by high_po resistors and MOS capacitors: XRF (800 um of 0.35 um high_po, about 0.8 MOhm) with XCB on the load gate ``vbpc``, XRN (300 um) with XCN on ``vcn``, and XRP (100 um) with XCP on ``vcp``. The PMOS cascode gate comes from the diode XC4, whose size sets the drain voltage of XM4 so that both PMOS devices keep their saturation at ss, -40 C and 1.08 V during a 20 fC pulse.

The feedback capacitor XCF is a 7.5 um by 7.5 um MIM capacitor. The DC feedback is a transconductor of the Krummenacher type, whose largest current is set by its tail and whose small-signal resistance by its transconductance, so that the two are set apart. A pair of pfet_01v8_lvt devices compares the CSA output ``co`` (gates of XT2A and XT2B, 1 um and 5 um by 2 um) with the reference ``vfb`` (gate of XT1, 6 um by 2 um). The tail XT3 (1 um by 8 um) copies through the diode XT7 the current of three nfet_01v8_lvt of 1 um by 16 um in series on ``vbn`` (XT8A to XT8C), 3.2 nA at tt and 2.1 nA at ss_cold (schematic operating points). XT1's drain feeds the input. The 1 um device XT2A carries one sixth of the other side into the diode XT4 (nfet_01v8_lvt, 0.5 um by 10 um), whose gate node ``ng`` is held by the NMOS capacitor XT6 (10 um by 10 um); XT5, six times XT4, returns that current to the input, and XT2B sends the rest to vss.

At DC the net current into the input is the current of XT5 less that of XT1, which spans plus and minus the tail current, so the feedback takes detector leakage of either sign up to the tail current. Within the signal band only XT1 moves, because ``ng`` is held, and it moves with half the transconductance of one pair device: the small-signal resistance is about 4 n Ut over the tail current, and both figures follow the same PTAT tail. The ratio of six between XT5 and XT4 makes the time constant of the hold node six times longer for the same capacitor, so that the slow path does not shorten the CSA's decay after a pulse. The CSA output decays to 1/e in 4.5 us to 9.5 us after 1 fC, 29 to 41 peaking times (``feedback`` bench, extracted netlist, sign-off run of 25 December 2026). A PMOS pair was chosen because a large positive swing of ``co`` turns XT2A and XT2B off and sends the whole tail through XT1 into the input, so an overload of the signal's polarity returns at the tail current; with an NMOS pair, the same overload lifted the pair's sources above the hold diode and the slow path stopped (in a schematic trial, the operating point at ss_cold held ``co`` at 1.08 V with 2 nA of leakage). The lvt diode XT4 keeps ``ng`` low enough that XT2A still conducts when ``co`` falls to vss; with a nfet_01v8 diode in a schematic trial, the CSA output fell to a few millivolts and stayed there in the leakage runs at five of the eight corners.

``vfb`` is 0.43 of vdd, a tap of the shaper's reference divider, so the CSA output sits at 0.47 V to 0.58 V over the corners. That keeps it above the NMOS cascode's source ``nd`` at the hot corners, where the input device's Vgs, which set the output level of the earlier subthreshold feedback, falls to 0.43 V, and low enough at ss_cold and 1.08 V that the pair's tail keeps 0.16 V. XK1, a plain nfet_01v8 of 0.42 um by 16 um from vdd to ``in`` with its gate on the CSA output, pulls the input up during power-on. The ``startup_device`` bench of ``signoff/csa_shaper_sky130_records.toml`` gives XK1's current with 2 nA of leakage in the signal's direction and the charge that it passes during a 20 fC pulse. On the schematic (``signoff sim --schematic`` of 24 December 2026, because devices are renumbered in the extracted netlist), the current is at most 3.0 pA (ff_highpass_hot) and the charge at most 0.12 fC (ff_hot). In a schematic trial of an earlier layout with XK1 removed (a scratch netlist, not committed), the fast power-on at ss_cold left ``co`` at 0.35 V after 1 ms instead of 0.48 V.

Shaper
------

The peaking time of an RC shaper moves with its resistors and capacitors. The kit's corner files set the sheet resistance of high_po to 325 ohm/sq, 13.8 % higher at the high passive corner and 14.8 % lower at the low one, and the MIM capacitance to 2 fF/um2, 11.5 % higher and 11 % lower. high_po also drifts by about +3 % at 85 C and -3 % at -40 C. A time constant of high_po and MIM therefore spans about 1.78 between ff_highpass_hot and ss_lowpass_cold, more than the 250/150 = 1.667 that the peaking row allows, while one of high_po and an NMOS capacitor, which moves only with its gate oxide, spans about 1.42. The shaper uses MIM only where the capacitor floats: the differentiator and the integrating capacitor across the amplifier's gain resistor. The pole behind the amplifier uses an NMOS capacitor at the level of the amplifier's output. With one of its three time constants on an NMOS capacitor, the peaking time on the extracted netlist spans 151.2 ns (ff_cold, 0.2 pF, 1 fC) to 248.4 ns (ss_hot, 2 pF, 20 fC) over the eight corners, both loads and the charges from 1 fC to 20 fC (sign-off run of 25 December 2026), a ratio of 1.64. That is inside the row's window, with 0.8 % of margin at the low end and 0.7 % at the high end. The differentiator capacitor XCD is sized to centre the span in the window. A large charge peaks later than a small one, by up to 10.7 ns at ss_cold with 2 pF, because a 20 fC pulse draws much of the CSA load's 3.1 uA into the differentiator and takes the amplifier's second stage near the end of its current. In scratch runs on copies of the extracted netlist (not committed), twice the load current took that spread at ff_cold from 5.9 ns to 0.1 ns but raised the INL at ss_lowpass_cold with 2 pF to 2.8 %, so the spread is left as it is.

.. figure:: views/sky130/shaper.svg
   :width: 100%

   Shaper cell ``shaper.sch``: differentiator, shaping amplifier with its integrating capacitor, integrating pole and output buffer, with the reference divider below.

The signal path is as follows. The time constants are computed at tt from the drawn sizes and the kit's typical sheet values.

- XCD (22.4 um by 22.4 um MIM, top plate on ``nd``) and XR1 (0.69 um high_po, 132 um, about 62 kOhm) differentiate the CSA output into the virtual ground ``ny`` of the shaper amplifier, with about 64 ns.
- XR2 (0.35 um high_po, 380 um, about 353 kOhm) sets the gain against XR1, and the MIM capacitor XCL (7 um by 7 um, about 0.1 pF) across it forms the first integrating pole, about 37 ns, inside the amplifier's feedback.
- XR3 (0.69 um high_po, 175 um, about 82 kOhm) and the NMOS capacitor XC3 (nfet_01v8_lvt, 20 um by 6 um in two fingers, 0.89 pF at tt) form the second integrating pole at ``n3``, about 73 ns.
- The output buffer drives ``out`` from ``n3`` (see below).

The first integrating pole sits in the amplifier's feedback so that ``nl`` carries an integrated pulse rather than the narrow differentiated one. In a schematic trial with two RC sections behind the amplifier instead (a scratch netlist, not committed), ``nl`` fell by 0.50 V at 20 fC at ff_cold, the first section drew more current than the amplifier's 7 uA sink, and the INL reached 1.5 % at ff_cold and 2.9 % at ss_lowpass_cold. Now ``nl`` falls by at most 0.37 V at 20 fC (ff_cold, from 1.03 V to 0.66 V), and the INL is at most 0.60 % (``mos_cap`` bench below, and the results).

The amplifier's reference ``vref`` is 0.78 of vdd, from the divider XRA, XRB1 and XRB2 (0.35 um high_po, 220 um, 350 um and 430 um), decoupled by the MOS capacitor XCR. The tap between XRB1 and XRB2, 0.43 of vdd, is the CSA feedback's reference ``vfb``. The amplifier is an NMOS pair (XO1, XO2, 10 um by 1 um) with the PMOS mirror XO3 and XO4, a tail of 6.2 uA (XO5A, XO5B), a PMOS second stage XO6 (32 um by 1 um) and an NMOS sink of 7.0 uA (XO7A, XO7B). The sink must pull ``nl`` down at the pulse's slope without slewing. The amplifier is compensated by the MIM capacitor XCC (9 um by 9 um) in series with XRZ (1.41 um high_po, 40 um).

The resistor lengths are set from the extracted netlist. The extracted layout puts every resistor segment's head resistance and the wiring capacitance on top of the schematic values, which lengthens the peaking time at tt by 17 %. The schematic's own peaking time of 10 fC at tt with 1 pF is therefore 168.4 ns (schematic column of the datasheet run of 25 December 2026), against 196.2 ns extracted in the sign-off run of the same layout.

The NMOS capacitor XC3 sits at the amplifier output's level, 0.84 V at the 1.08 V corners to 1.03 V at 1.32 V, where it is in strong inversion. The ``mos_cap`` bench of ``signoff/csa_shaper_sky130_records.toml`` reads its gate capacitance during a 20 fC pulse (schematic, 24 December 2026). At rest it is 872 fF (ss_hot) to 907 fF (ff_cold), and 892 fF at tt, against 998 fF computed for the oxide alone (120 um2 at 8.32 fF/um2 from the model's 4.148 nm); the model's inversion capacitance lies below the oxide's, as it should. At the bottom of the pulse, where ``n3`` has fallen by 0.20 V to 0.25 V, it is 3.6 % lower at tt, and 2.3 % (ff_highpass_hot) to 6.6 % (ss_lowpass_cold) lower over the corners.

Output buffer
-------------

The buffer is an NMOS source follower with an active fall. The follower XF (nfet_01v8_lvt, 60 um by 0.5 um in six fingers) takes ``n3`` to ``out``. Its drain ``x`` is fed from vdd by XRX (0.35 um high_po, 70 um), and its sink XFS (nfet_01v8_lvt, 72 um by 2 um in eight fingers) takes its DC gate voltage from ``vbn`` through XRG (0.35 um high_po, 800 um, about 0.75 MOhm). The MIM capacitor XCX (22 um by 22 um) couples ``x`` to the sink's gate ``g``. When ``out`` must fall faster than the sink's own current allows, the follower's current drops, ``x`` rises and XCX lifts ``g``, so the sink pulls harder. The same local loop divides the follower's output resistance by about its loop gain, which keeps the load out of the peaking time. The MIM capacitor XCO (22 um by 22 um, about 1 pF) at ``out`` bounds the buffer's noise bandwidth, which would otherwise be set by the smallest load.

The ``buffer_op`` bench of ``signoff/csa_shaper_sky130_records.toml`` gives the buffer's operating point (schematic, 24 December 2026). It carries 4.18 uA at tt, from 2.89 uA at ss_cold to 5.70 uA at ff_hot, and XF keeps at least 0.32 V from drain to source (ff_hot_lowvdd). An NMOS follower puts ``out`` about a threshold below ``n3``, from 0.29 V at ss_lowpass_cold to 0.59 V at ff_highpass_hot. At ss_lowpass_cold a 20 fC pulse takes ``out`` down to about 0.11 V, where the sink keeps only about 0.11 V from drain to source, and the INL there rises from 0.15 % with 0.2 pF to 0.60 % with 2 pF in the sign-off run of 25 December 2026, the highest of every corner and load.

The local loop is a band-pass one, because XCX and XRG, with the sink's gate capacitance of 622 fF at tt, pass it only above about 120 kHz. In its flat band the loop gain is the sink's gm times the resistance at ``x`` times the divider of XCX onto the sink's gate. At the tt operating point, with 100.2 uS, 70.6 kOhm and 1.12 pF against 0.62 pF, this closed form gives 12.15 dB (``buffer_op``). The ``stb_buffer`` bench breaks the loop at the sink's gate and sweeps from 1 Hz, so it sees both crossings of unit gain. On the schematic at tt with 1 pF (``signoff sim --schematic`` of 24 December 2026) its greatest loop gain is 11.82 dB, near 1 MHz. The loop rises through unit gain at 25.8 kHz on the high-pass's slope with a margin of 105.9 degrees, and falls through it at 11.3 MHz with 55.9 degrees. A first-order high-pass of 12.15 dB in its flat band and a corner of 120 kHz puts the low crossing at 120 kHz / sqrt(4.05^2 - 1) = 30.6 kHz with a lead of 75.7 degrees, a margin of 104.3 degrees. The ``buffer_margin`` row takes the lesser margin of the two crossings at each corner and load, which is the high crossing everywhere (see "Stability").

With the buffer, the peaking time of 10 fC at tt on the extracted netlist moves by -0.9 % with 0.2 pF and by +1.4 % with 2 pF against 1 pF (194.5 ns, 196.2 ns and 198.9 ns, ``load`` bench, row ``load_peaking``). The ``no_buffer_sky130`` fault removes the buffer and takes ``out`` from ``n3``, and the change then is 14.2 %, which fails the row. The buffer takes 5.0 % of the output noise power at tt, 3.5 % of it in XF (see "Noise").

XCX also couples the supply into ``vbn`` while vdd ramps: ``x`` follows vdd through XRX, and XCX and XRG pass the step on to ``vbn``. That current starts the bias by itself, so with the start-up device XS1 removed the channel still started after the 1 us and the 1 ms ramps of the ``startup`` bench. The bench therefore has a third case, which holds ``vbn`` at vss and ``vbp`` at vdd through bench switches for 200 us with the supply up and then releases them. Without XS1 the bias then stays off at five of the eight corners (the ``no_startup_sky130`` fault), and with it the channel settles at every corner.

Stability
---------

The ``stb`` bench breaks the amplifier's loop at the gates of XO1 and injects a voltage and a current there (``python3 -m kisaro.bench.stb``), and ``stb_buffer`` breaks the output buffer's local loop at the gate of XFS in the same way. Both run with 0.2 pF, 1 pF and 2 pF on the output. The table gives the phase margin and unity-gain frequency with 1 pF on the extracted netlist, from the whole sign-off run of 25 December 2026, which gave every figure of the results table below.

====================  ======  =======  ======  ======  =======  ===========  ===========  ===========
Figure                tt      ss_cold  ss_hot  ff_hot  ff_cold  ss lowpass   ff highpass  ff hot
                                                                cold         hot          1.08 V
====================  ======  =======  ======  ======  =======  ===========  ===========  ===========
amplifier PM (deg)    70.0    77.2     71.9    65.3    69.2     70.9         71.2         66.0
amplifier UGF (MHz)   12.1    9.1      10.0    14.6    15.2     12.4         11.1         12.9
buffer PM (deg)       60.8    63.2     59.9    60.8    62.7     67.1         57.3         62.4
buffer UGF (MHz)      8.8     6.9      7.5     10.6    10.4     9.2          8.0          9.8
====================  ======  =======  ======  ======  =======  ===========  ===========  ===========

Over every corner and load, the amplifier's margin is 65.1 to 77.5 degrees (least at ff_hot with 0.2 pF) and the buffer's 56.8 to 69.8 degrees (least at ff_highpass_hot with 2 pF). The amplifier's margin hardly moves with the load, because XR3 and the buffer separate it from ``out``. Both benches sweep from 1 Hz to 1 GHz, and the amplifier's loop crosses unit gain once.

The buffer's loop crosses unit gain twice, and the next table gives both crossings at every corner and load, from the same run. Each cell of the margins and of the high crossing gives 0.2 pF, 1 pF and 2 pF in turn. The low crossing does not move with the load, and its margin is at least 103.8 degrees (ff_highpass_hot).

===============  =========  =================  ================  ==============
Corner           low (kHz)  low PM (deg)       high (MHz)        high PM (deg)
===============  =========  =================  ================  ==============
tt               23.5       106.3 106.4 106.5  10.47 8.78 7.41   63.4 60.8 60.3
ss_cold          22.4       108.3 108.4 108.5  8.19 6.93 5.88    65.3 63.2 63.0
ss_hot           18.6       105.6 105.7 105.8  8.86 7.47 6.33    61.8 59.9 59.5
ff_hot           27.0       105.8 105.9 106.0  12.73 10.59 8.89  63.8 60.8 60.0
ff_cold          30.8       107.5 107.5 107.6  12.44 10.41 8.76  65.9 62.7 61.9
ss_lowpass_cold  38.6       110.9 111.0 111.1  11.05 9.24 7.75   69.8 67.1 66.7
ff_highpass_hot  15.6       103.8 103.8 103.9  9.48 8.00 6.78    59.6 57.3 56.8
ff_hot_lowvdd    28.7       106.9 107.0 107.0  11.85 9.85 8.25   65.3 62.4 61.9
===============  =========  =================  ================  ==============

As a second method at tt, each loop was broken in another place with the same tool on the same extracted netlist (benches ``stb_feedback_path`` and ``stb_buffer_coupling`` of ``signoff/csa_shaper_sky130_records.toml``, run by ``signoff sim`` at tt on 24 December 2026). Broken at the ``nl`` ends of XR2 and XCL, the amplifier's loop gives 78.9 degrees at 10.9 MHz with the same low-frequency loop gain of 57.9 dB. Broken at the ``x`` side of XCX, the buffer's loop gives 65.1 degrees at 8.6 MHz and 110.3 degrees at 25.2 kHz, with a greatest loop gain of 9.6 dB against 11.6 dB at the sink's gate. Double injection gives the same loop gain at every break point only where the loop has a single path, and both loops have more than one, so the sign-off keeps the breaks at the gates, which give the lower margins. On a loop of ideal elements with a single path the tool matches the closed form within 0.5 degree (``tests/test_stb.py``).

The rows ``phase_margin`` and ``buffer_margin`` of the configuration hold at least 50 degrees at every corner and load, and a ``[[goal]]`` holds the same bound on each. The ``half_cc_sky130`` fault draws XCC with half its area and lowers the amplifier's margin to 48.4 degrees at ff_hot with 0.2 pF, which fails the row.

Noise
-----

The table gives each device's share of the output noise power at tt with 1 pF on the output, over 1 kHz to 1 GHz. It comes from the ``noise_shares`` bench of ``signoff/csa_shaper_sky130_records.toml``, an ngspice noise analysis with the per-device summary and the ``noise`` bench's source and load, run on the schematic by ``signoff sim --schematic`` on 24 December 2026 with Kisaro's input device, because the extracted netlist renumbers the devices. The total output noise there is 398.7 uV.

==========================================  ======
Device                                      Share
==========================================  ======
XM1A, XM1B (input devices)                  49.6 %
XO1, XO2 (amplifier input pair)             8.7 %
XR2 (gain resistor)                         6.3 %
XR1 (differentiator resistor)               5.7 %
XM4 (PMOS load)                             5.1 %
XT5 (feedback, return to the input)         5.0 %
XF (buffer follower)                        3.5 %
XO3, XO4 (amplifier mirror)                 3.1 %
XM2 (NMOS cascode)                          2.5 %
XR3 (integrating pole)                      2.1 %
XT2A, XT2B, XT3, XT7, XT8A to XT8C          2.0 %
XRL (bleed resistor)                        1.6 %
XFS, XRG, XRX (rest of the buffer)          1.5 %
XT1 (feedback, input side)                  0.7 %
all others                                  2.6 %
==========================================  ======

Kisaro's ``predict`` bench gives the channel's ENC from the model of the input device and the noise of every other device at its operating point (``doc/method.rst``, "Prediction"). The next table sets its terms beside ngspice's noise of the same devices at tt with 1 pF, on the schematic. The input device's rows and the whole channel are from ``kisaro predict`` on the schematic netlist (24 December 2026, Kisaro's input device), and the other rows from the shares above, as ENC in electrons (the simulated ENC times the square root of the share). The other devices enter the prediction through their ngspice noise, so those rows are equal by construction. The terms add in quadrature, and the correlation's term is signed, because the fitted c of nfet_01v8_lvt is negative (-0.077) at 0.25 um, so that term adds.

=================================================  ===========  ===========
Term (e- rms, tt, 1 pF, schematic)                 Kisaro       ngspice
=================================================  ===========  ===========
input device, channel thermal noise                189.1        183.8
input device, flicker noise                        9.8          9.6
input device, induced gate noise                   0.3          in the row above
input device, correlation                          +2.9         in the row above
input device, series resistances                   none         3.1
input device, through the channel's transfer       189.4        184.1
input device, through an ideal CR-RC of 165 ns     182.6
load XM4, XM3 and XRL                              67.5         67.5
gate biases of the load and both cascodes          29.2         29.2
NMOS cascode XM2                                   41.1         41.1
feedback XT1 to XT8 and start-up device XK1        72.4         72.4
shaper and buffer                                  147.5        147.5
bias cell                                          16.3         16.3
whole channel, crrc weighting (the row)            260.2        261.2
whole channel, shaper weighting                    265.0        261.2
=================================================  ===========  ===========

The kit's model card sets tnoimod = 1, BSIM4's holistic thermal noise, in which ngspice gives the channel's thermal noise as one part (``id``) that holds its effect at the gate as well, so ngspice has no separate gate or correlation term. The device's other parts (``rd``, ``rs`` and the body resistors) give 3.1 e- together. The model's channel thermal noise lies 2.9 % above ngspice's. On the extracted netlist the ``predict`` bench of the sign-off run gives 265.8 e- (crrc) and 273.0 e- (shaper) against ngspice's 267.5 e-, errors of 0.62 % and 2.08 %, and the ``prediction`` row takes the first. Its ``enc_simulated_e`` of 267.5 e- equals the ``noise`` bench's ENC at tt with 1 pF in the same run, a second deck.

The ENC meets the specification's 350 e- at every corner and load, but it is above the 300 e- aimed at for margin at four corners, all at 85 C: 330.2 e- at ss_hot (331.6 e- with 0.2 pF), 328.3 e- at ff_hot_lowvdd, 304.6 e- at ff_hot and 303.4 e- at ff_highpass_hot. The ENC is highest with the smallest load, but by only 1.4 e- at ss_hot, because XCO holds the buffer's noise bandwidth. The feedback transconductor raised the ENC by 6 e- to 11 e- over the subthreshold device that it replaced (325.6 e- at ss_hot in the run before), because XT1 and XT5 together carry the whole tail current into the input, 2.9 nA at ss_hot, against about 1 nA of equivalent shot noise for the subthreshold device at its own limit. XT5 gives four times the noise power of XT1 at the same current in the kit's model; a nfet_01v8 in its place would save 2 e-, but its diode would sit too high for XT2A when ``co`` is low (see above). The shaper's resistors carry their full thermal noise, and XR1 and XR2 alone take 12 % of the power. Larger differentiator capacitance with smaller resistors would lower both, but it loads the CSA output, whose closed-loop output impedance, 1/(gm beta) of the input device, is about 26 kOhm at tt, computed from gm and beta at the operating point. That makes the differentiator's time constant depend on gm. A schematic trial with a 1.5 pF differentiator capacitor and 2.5 uA in the load gave an INL of 1.3 % at ss_lowpass_cold, where the load must charge that capacitor through XR1 during the pulse.

Bias
----

The reference is a weak-inversion PTAT loop: XB1 (8 um by 2 um) and XB2 (8 fingers, 64 um by 2 um) at equal currents through the PMOS mirror XB3 and XB4 put the difference of their gate-source voltages, about 68 mV at tt, across XRB, a high_po resistor of 0.35 um by 150 um. This gives about 0.44 uA at tt. XBN and XBP are MOS capacitors on ``vbn`` and ``vbp``. The start-up circuit is XS1 to XS6: four long PMOS devices in series pull ``st`` up, XS1 then pulls ``vbp`` down and starts the loop, and once the loop runs, XS2 pulls ``st`` down and XS1 turns off.

.. figure:: views/sky130/bias.svg
   :width: 100%

   Bias cell ``bias.sch``: PTAT reference, decoupling capacitors and start-up.

Operating point and headroom
----------------------------

The CSA output level follows ``vfb``, 0.43 of vdd, and moves with the leakage: from -2 nA to +2 nA it rises by 0.11 V at tt and by 0.19 V at ss_cold, where +2 nA comes near the tail current (``co_*_v`` figures of the ``leakage`` bench, extracted netlist). The table gives the least margin of each CSA device above its saturation voltage during a 20 fC charge, with a DC input current of -2 nA, 0 and +2 nA. It comes from the ``headroom`` bench of ``signoff/csa_shaper_sky130_records.toml``, schematic transients of 2 us that read ``vdsat``, run by ``signoff sim --schematic`` on 24 December 2026 with Kisaro's input device (devices are renumbered in the extracted netlist). A leakage in the signal's direction lifts the output and eats the margin of the PMOS cascode XM3; one against it lowers the output and eats the margin of the NMOS cascode XM2.

==================  ==========================  ==========================  ==========================
Device              -2 nA                       0                           +2 nA
==================  ==========================  ==========================  ==========================
XM3 (PMOS cascode)  146 mV at ff_hot_lowvdd     104 mV at ff_hot_lowvdd     59 mV at ff_hot_lowvdd
XM4 (PMOS load)     70 mV at ss_lowpass_cold    67 mV at ss_lowpass_cold    64 mV at ss_cold
XM2 (NMOS cascode)  88 mV at ss_hot             147 mV at ss_hot            198 mV at ff_hot_lowvdd
==================  ==========================  ==========================  ==========================

At ss_lowpass_cold, where the subthreshold feedback held the output at 0.586 V and left XM3 116 mV during 20 fC, the output now sits at 0.484 V and XM3 keeps 223 mV without leakage.

Results
-------

The table gives the figures of the whole ``signoff run signoff/csa_shaper_sky130.toml`` of 25 December 2026 on the extracted netlist of this layout (Magic extraction with capacitance only). The last three columns are the crossings that the project keeps as corners: ``ss_lowpass_cold`` is ss at -40 C and 1.08 V with low passives, ``ff_highpass_hot`` is ff at 85 C and 1.32 V with high passives, and ``ff_hot_lowvdd`` is ff at 85 C and 1.08 V with low passives.

==============================  ======  =======  ======  ======  =======  ===========  ===========  ===========
Row                             tt      ss_cold  ss_hot  ff_hot  ff_cold  ss lowpass   ff highpass  ff hot
                                                                          cold         hot          1.08 V
==============================  ======  =======  ======  ======  =======  ===========  ===========  ===========
enc (e- rms, at most 350)       267.5   225.3    330.2   304.6   208.3    224.0        303.4        328.3
power (uW, at most 100)         62.2    43.5     46.4    87.6    84.5     57.5         66.7         61.1
gain (mV/fC, 6 to 12)           8.80    8.03     7.66    9.20    9.93     9.02         8.24         8.70
peaking 10 fC (ns, 150 to 250)  196.2   233.6    243.1   164.8   155.0    158.0        243.6        170.7
inl (%, at most 1)              0.05    0.14     0.05    0.15    0.29     0.35         0.12         0.07
startup (1)                     1       1        1       1       1        1            1            1
phase_margin (deg, >= 50)       70.0    77.2     71.9    65.3    69.2     70.9         71.2         66.0
buffer_margin (deg, >= 50)      60.8    63.2     59.9    60.8    62.7     67.1         57.3         62.4
leakage_gain (%, <= 5)          0.16    0.03     0.22    0.58    0.09     0.01         0.69         0.29
rate (%, <= 5)                  0.29    0.83     0.76    0.11    0.05     0.22         0.37         0.06
feedback_time (>= 20)           33.6    41.4     38.9    28.8    29.7     37.4         31.4         29.5
==============================  ======  =======  ======  ======  =======  ===========  ===========  ===========

The peaking row gives the peaking time of 10 fC. The rows from ``phase_margin`` down are the project's own (see "Stability" and "Leakage and rate"); the table gives them with 1 pF. The rows ``enc_load``, ``gain_load``, ``peaking_load`` and ``inl_load`` repeat the specification's limits with 0.2 pF and 2 pF, ``peaking_charge`` holds the least and the greatest peaking time over the pulse bench's charges from 1 fC to 20 fC with the same loads, and ``load_peaking`` holds the change of the peaking time of 10 fC with those loads against 1 pF at tt to 5 %, with a ``[[goal]]``; it is 1.38 %. The same run gave:

==============================  ======  =======  ======  ======  =======  ===========  ===========  ===========
Row and load                    tt      ss_cold  ss_hot  ff_hot  ff_cold  ss lowpass   ff highpass  ff hot
                                                                          cold         hot          1.08 V
==============================  ======  =======  ======  ======  =======  ===========  ===========  ===========
enc (e- rms), 0.2 pF            268.5   226.4    331.6   305.7   209.0    224.8        304.8        329.2
enc (e- rms), 2 pF              267.2   224.6    329.7   304.5   208.0    222.7        302.9        328.0
gain (mV/fC), 0.2 pF            8.77    8.01     7.64    9.17    9.90     8.98         8.22         8.67
gain (mV/fC), 2 pF              8.82    8.05     7.68    9.22    9.95     9.09         8.27         8.72
peaking 10 fC (ns), 0.2 pF      194.5   231.3    241.4   163.4   153.3    156.3        242.4        169.0
peaking 10 fC (ns), 2 pF        198.9   236.4    246.2   167.1   156.9    158.1        246.2        172.6
peaking least (ns), 0.2 pF      192.9   228.1    240.4   162.5   151.2    153.9        241.2        168.3
peaking greatest (ns), 0.2 pF   197.0   237.4    243.1   164.8   157.3    159.1        244.3        170.4
peaking least (ns), 2 pF        196.1   231.4    244.3   165.2   153.3    155.0        244.8        170.8
peaking greatest (ns), 2 pF     202.1   242.1    248.4   169.2   158.9    159.0        248.1        174.4
inl (%), 0.2 pF                 0.05    0.12     0.05    0.14    0.31     0.15         0.12         0.05
inl (%), 2 pF                   0.07    0.15     0.05    0.18    0.45     0.60         0.12         0.09
==============================  ======  =======  ======  ======  =======  ===========  ===========  ===========

Over the charges from 1 fC to 20 fC, both loads and every corner the peaking time spans 151.2 ns (ff_cold, 0.2 pF, 1 fC) to 248.4 ns (ss_hot, 2 pF, 20 fC), a ratio of 1.64, with 0.8 % of margin at the low end and 0.7 % at the high end. Every corner and load peaks earliest at 1 fC, and latest at 20 fC except at ff_cold with 1 pF and 2 pF and at ss_lowpass_cold, where 14 fC to 18 fC peak latest. With 1 pF, which no row holds over the charges, the pulse bench gives 152.6 ns (ff_cold, 1 fC) to 245.4 ns (ff_highpass_hot, 20 fC). As a second method at the low end, ngspice's small-signal transfer from the input current to ``out`` on the same extracted netlist at ff_cold with 0.2 pF, times the spectrum of the 10 ns pulse and turned back into time, peaks 151.1 ns after the start of the pulse, against 151.2 ns for 1 fC in the transient (a scratch deck with ``ac lin`` to 1 GHz, run by ``signoff sim`` on 25 December 2026, not committed). Charges below 1 fC therefore peak no earlier than that. In the same run, all 40 mismatch samples at tt and 1.08 V met the enc and gain rows (yield 1). Their ENC lay between 273.7 and 281.2 electrons and their gain between 8.31 and 8.70 mV/fC. The ``double_cf`` fault lowered the gain to 4.42 mV/fC to 5.61 mV/fC, the ``no_startup`` fault failed the startup row at five corners, the ``half_cc`` fault failed the phase_margin row (48.4 degrees at ff_hot with 0.2 pF), the ``low_feedback_limit`` fault failed the leakage_gain row at every corner (99.0 % to 100.0 %), and the ``no_buffer`` fault failed the load_peaking row (14.2 %). The prediction row is met: Kisaro's predicted ENC at tt lies 0.62 % below ngspice's (see "Noise"). The run ended in ``SIGNOFF PASS``: DRC, LVS and extraction are clean, every row holds at every corner and load, and every fault is caught. The area, a stretch row that gates nothing, is 72968 um2 against 10000 um2, because the router gives every net its own track in every channel.

Input device sized by Kisaro
----------------------------

The channel's first input device, sized without Kisaro, was 120 um by 0.25 um, two instances of 60 um with 6 fingers. ``make sizing`` now sizes it for this channel with ``kisaro size --kit sky130 --power 38.8u --cdet 2p --tpeak 200n --cf 117f --feedback-current 3.3n``: the drain power of the input branch at tt (32.4 uA), the feedback capacitor XCF, and the shot-noise current that ``kisaro predict`` gives for the feedback transconductor at tt on the schematic (``doc/method.rst``, "The SKY130 channel"). The optimum lies at 101.7 um by 0.2475 um with nothing holding it, and it is drawn as two instances of 50.875 um with 5 fingers of 10.175 um, at 0.25 um. ``design/sky130/sizing.json`` holds the result, the schematic takes XM1A and XM1B from it, and ``tests/test_sizing_file.py`` compares the two. The layout script reads the new size from the netlist, so only the device changed.

The next table sets the two sizes side by side at every corner with 1 pF. The "120 um" rows are the whole sign-off run of a clean clone before the change (main at 7ab27c7) and the "101.75 um" rows the whole sign-off run after it, both of 24 December 2026 on the extracted netlist. Both runs had the earlier 22 um differentiator capacitor, so their figures differ from the results above.

==============================  ======  =======  ======  ======  =======  ===========  ===========  ===========
Row, 1 pF                       tt      ss_cold  ss_hot  ff_hot  ff_cold  ss lowpass   ff highpass  ff hot
                                                                          cold         hot          1.08 V
==============================  ======  =======  ======  ======  =======  ===========  ===========  ===========
enc (e- rms), 120 um            270.7   228.1    334.4   308.4   210.6    226.6        307.3        332.6
enc (e- rms), 101.75 um         269.6   227.2    332.8   307.0   209.9    225.8        305.8        330.8
gain (mV/fC), 120 um            8.60    7.86     7.49    8.97    9.69     8.81         8.05         8.49
gain (mV/fC), 101.75 um         8.64    7.89     7.53    9.03    9.74     8.86         8.09         8.55
peaking (ns), 120 um            194.8   231.9    241.3   163.5   153.8    156.8        241.6        169.4
peaking (ns), 101.75 um         194.3   231.4    240.8   163.2   153.5    156.4        241.1        169.1
power (uW), 120 um              62.2    43.5     46.4    87.6    84.5     57.5         66.7         61.1
power (uW), 101.75 um           62.2    43.5     46.4    87.6    84.5     57.5         66.7         61.1
inl (%), 120 um                 0.07    0.16     0.05    0.15    0.24     0.29         0.12         0.07
inl (%), 101.75 um              0.06    0.15     0.04    0.14    0.28     0.35         0.11         0.06
==============================  ======  =======  ======  ======  =======  ===========  ===========  ===========

The smaller device lowers the ENC by 0.7 e- to 1.8 e- at every corner and load, most at the hot corners, and the worst ENC falls from 335.9 e- to 334.2 e- (ss_hot, 0.2 pF). The gain rises by 0.5 % to 0.7 % and the peaking time shortens by about 0.5 ns. The power does not change, because the bias and XRL set the input branch's current. The INL rose at ff_cold and ss_lowpass_cold, most at ss_lowpass_cold with 2 pF, from 0.52 % to 0.58 %, and fell elsewhere. Every row that the old size met is met, the phase margins moved by about 0.1 degree, and all 40 mismatch samples still meet the enc and gain rows. The area grew from 72795 um2 to 72853 um2, because the fingers of 10.175 um make the input device's row 0.2 um taller.

Leakage and rate
----------------

The specification names neither detector leakage nor rate, but a detector front end meets both, so three benches and their rows are the project's own, each with a ``[[goal]]`` on its worst corner.

- ``leakage`` puts a DC current of -2, -1, 0, +1 and +2 nA on the input, positive in the signal's direction, and sends 20 fC on top of each. It prints the gain (20 fC amplitude over 20 fC) and the CSA output level at each, and ``gain_error_pct``, the greatest change of the gain against 0 nA. The row ``leakage_gain`` holds it to 5 % at every corner.
- ``feedback`` gives the 1/e decay time of the CSA output after 1 fC without leakage, over the peaking time of the same pulse (row ``feedback_time``, at least 20), and the ENC with 1 nA of leakage: the channel's output noise at its +1 nA operating point, plus the shot noise 2qI of that current through the transfer from the input current to the output, taken from ngspice's ``onoise`` over ``inoise``.
- ``rate`` sends ten 20 fC charges at 50 kHz, a mean current of 1 nA, and compares the tenth pulse with the first, both against the baseline before the train. Until the second charge arrives, the first pulse is the single-pulse response. It also gives the shift of the baseline just before the tenth pulse.

Figures of the same sign-off run, extracted netlist:

=============================  ======  =======  ======  ======  =======  ===========  ===========  ===========
Figure                         tt      ss_cold  ss_hot  ff_hot  ff_cold  ss lowpass   ff highpass  ff hot
                                                                         cold         hot          1.08 V
=============================  ======  =======  ======  ======  =======  ===========  ===========  ===========
gain at -2 nA (mV/fC)          8.810   8.037    7.654   9.241   9.964    9.058        8.285        8.707
gain at 0 nA (mV/fC)           8.801   8.034    7.663   9.198   9.955    9.057        8.240        8.702
gain at +2 nA (mV/fC)          8.786   8.033    7.646   9.144   9.950    9.056        8.183        8.677
co at -2 nA (V)                0.478   0.420    0.424   0.534   0.532    0.439        0.519        0.429
co at 0 nA (V)                 0.530   0.484    0.484   0.577   0.577    0.484        0.576        0.474
co at +2 nA (V)                0.588   0.611    0.560   0.620   0.622    0.542        0.636        0.521
decay after 1 fC (us)          6.54    9.52     9.42    4.73    4.54     5.80         7.61         5.01
tenth against first (%)        99.71   99.17    99.24   100.11  99.95    99.78        99.63        99.94
baseline shift (mV)            -0.60   -1.42    -1.22   -0.16   -0.17    -0.43        -0.86        -0.21
highest co in the train (V)    0.684   0.658    0.634   0.736   0.744    0.663        0.711        0.633
ENC, no leakage (e-)           267.5   225.3    330.2   304.6   208.3    224.0        303.4        328.3
ENC, 1 nA (e-)                 268.4   226.2    331.0   305.8   209.5    224.7        305.1        329.2
shot noise of 1 nA (e-)        36.5    39.3     40.9    33.7    32.2     32.3         41.1         34.2
=============================  ======  =======  ======  ======  =======  ===========  ===========  ===========

The baseline shift is negative, away from the signal: each pulse's CSA output decays with the feedback's time constant, and the differentiator turns that slow tail into a small undershoot that the next pulses sit on. The shot noise of 1 nA through this shaper is 36.5 e- at tt rather than the 48 e- of an ideal CR-RC of 200 ns, because the shaper has two integrating poles. Added in quadrature to 267.5 e- it would give 269.9 e-; the ENC at +1 nA is 268.4 e-, because at that operating point XT5 carries more of the tail and XT1 less, and the kit's model gives XT5 less noise there. Without leakage XT5 takes 5.0 % of the output noise power at tt (see "Noise"). The ``low_feedback_limit`` fault draws the diode XT7 36 times wider, which lowers the tail, the feedback's current limit, to about 0.2 nA at tt; the channel then saturates at plus or minus 2 nA. After a charge of 200 fC of either sign, ten times the range, the CSA output was back within 1.5 mV of its level 380 us later at every corner (``overload`` bench of ``signoff/csa_shaper_sky130_records.toml``, schematic transients by ``signoff sim --schematic`` on 24 December 2026 with Kisaro's input device). A charge of the signal's sign drains at no more than the tail current, 2.1 nA at ss_cold, so 200 fC needs at least 93 us there, and the output was still at 1.01 V 100 us after the charge.

The measurements of these benches are compared with closed forms on ideal circuits in ``tests/test_measure_leakage.py``: the gain, decay time and peaking time of an ideal CSA with an ideal CR-RC shaper, the shot noise of 1 nA through that shaper, and the pulse amplitudes and baseline shift of a ten-pulse train, from the partial fractions of the CR-RC response to the CSA's decaying step.

Datasheet
---------

``make characterise KIT=sky130`` runs CACE 2.13.0 on the datasheet ``cace/sky130/csa_shaper.yaml``, once with the schematic netlist and once with the netlist that ``signoff`` extracts, and writes the Markdown datasheet. ``doc/datasheet_sky130.md`` is the copy of the run of 25 December 2026 at commit d78e7db, which took 16 minutes 39 seconds on 8 cores that three other ngspice runs shared (80 minutes of CPU). All 408 of its figures came from CACE, and none from the plain ngspice fallback. CACE exited with 0 on the extracted netlist and with 2 on the schematic, because the schematic, which has no wiring capacitance, peaks in 132.0 ns at ff_cold with 10 fC against the row's 150 ns; the extracted channel peaks in 155.0 ns there. Where the ``pulse`` bench prints the least and the greatest peaking time, the ``peaking_charge`` rows of the datasheet give at each point the one nearer the row's limits.

Because CACE runs the same decks with the same model sections and ``.spiceinit`` settings as ``signoff``, its figures of the extracted netlist equal those of a sign-off run. In that run each of the 202 row figures at every corner and load lay within 0.0001 % of the sign-off run of 25 December 2026 on the same circuit and decks (``signoff run`` of the work tree that became commit d78e7db), the ``peaking_charge`` figures against the value of the pair that lies nearer the limits.

The figures that no row holds were checked as follows, on the extracted netlist at tt. The first check was repeated for commit d78e7db; the others were made on the datasheet of commit a454d3e, before XCD was enlarged, whose figures differ from the present ones by about 1 %.

- ENC against detector capacitance. The datasheet gives 180.1, 267.5 and 812.7 e- at 0.5, 2 and 10 pF and a least-squares slope of 67.3 e-/pF. ``kisaro predict`` with ``--param cdet=`` 0.5p, 2p and 10p (runs of 25 December 2026 on the same extracted netlist) gives 180.1, 265.8 and 820.3 e- from Kisaro's model of the input device, which is 67.4 e-/pF between the ends, and its own ngspice ``.noise`` integration gives the datasheet's three values again.
- Pulse trains. The first pulse of the 10 kHz train peaks at 172.811 mV against 172.835 mV for the single 20 fC pulse of the ``pulse`` bench. The CSA output decays with 33.9 times the peaking time, 6.6 us, so after 100 us it holds about exp(-15) of a pulse, and the tenth pulse at 10 kHz must equal a single one. It is 100.00 % of it, against 99.70 % at 50 kHz.
- Supply step. A 1 mV step moves the output by 0.664 mV in the signal's direction, the pulse of 478 e-, and leaves it 0.671 mV higher. The ``supply`` bench run by ``signoff sim`` with a 2 mV step gave 1.328 mV, 2.00 times as much, and with a step of -1 mV the two excursions changed places (0.671 mV and 0.665 mV) and the shift changed sign (scratch runs of 25 December 2026).
- The gains with 1 nA of leakage are printed by the ``leakage`` bench, whose ``leakage_gain`` row the sign-off run holds.

CI runs ``make characterise`` at tt only (``CHARACTERISE_CORNERS=tt``). A clean clone of commit 7ff9142 ran the whole of ``.ci/run`` in 24 minutes 24 seconds on two cores of this machine (pinned with ``taskset``, 25 December 2026). Every corner would add about 28 minutes on two cores (57 minutes of CPU), and the plan keeps 20 minutes of the hour for the SG13G2 sign-off, so the datasheet over every corner is made outside CI.

Wire resistance
---------------

The runs of the first table were made with the first 120 um input device and the 22 um XCD, and their CI column is the sign-off run of that layout. CI extracts capacitance only. ``signoff/csa_shaper_sky130_rc.toml`` takes the same configuration with ``parasitics = "rc"``, which adds 16,777 wire resistors to the extracted netlist, and it was run with ``signoff sim``, outside CI, on 24 December 2026 at tt and at the worst corner and load of each row of the noise, pulse and stb benches. Its pulse bench runs under the name ``pulse_rc`` so that it may take longer. ``kisaro.bench.stb`` moves the terminals on every piece of the broken net (``NET__*``), because the fingers of one device land on different pieces; the wire resistance between those pieces is then left out at the break. The table sets the figures beside those of the CI run above.

======================================  ==================  ============  ===============
Figure                                  Corner and load     CI            Wire resistance
======================================  ==================  ============  ===============
enc (e- rms)                            tt, 1 pF            270.7         275.3
enc (e- rms)                            tt, 0.2 pF          271.8         276.7
enc (e- rms)                            ss_hot, 0.2 pF      335.9         340.2
enc (e- rms)                            ss_hot, 1 pF        334.4         338.3
gain (mV/fC)                            tt, 0.2 pF          8.566         8.542
gain (mV/fC)                            tt, 2 pF            8.611         8.585
gain (mV/fC)                            ss_hot, 0.2 pF      7.468         7.450
peaking (ns)                            tt, 0.2 pF          193.0         193.6
peaking (ns)                            tt, 2 pF            197.4         198.1
peaking (ns)                            ff_cold, 0.2 pF     152.1         152.7
peaking (ns)                            ss_hot, 2 pF        244.3         245.1
peaking (ns)                            ff_highpass_hot,    244.3         245.1
                                        2 pF
inl (%)                                 ss_lowpass_cold,    0.521         0.511
                                        2 pF
amplifier phase margin (deg)            tt, 1 pF            69.7          69.6
amplifier phase margin (deg)            ff_hot, 0.2 pF      64.9          64.8
buffer phase margin (deg)               tt, 1 pF            60.8          60.9
buffer phase margin (deg)               ff_highpass_hot,    56.8          56.9
                                        2 pF
======================================  ==================  ============  ===============

Wire resistance raises the ENC by 4.6 e- at tt and by 4.3 e- at ss_hot with 0.2 pF, which leaves 9.8 e- of margin to the row's 350 e-. It lengthens the peaking time by 0.3 % to 0.4 % and lowers the gain by 0.3 % or less. The phase margins move by less than 0.2 degree. The buffer's two rows were run again with wire resistance after ``stb_buffer`` began to sweep from 1 Hz (``signoff sim`` of 24 December 2026, tt and ff_highpass_hot with 1 pF and 2 pF), and its low crossing lies at 23.5 kHz with 106.4 degrees at tt and at 15.6 kHz with 103.9 degrees at ff_highpass_hot with 2 pF, as without wire resistance. Each pulse run took about 80 minutes on a shared machine, against seconds without wire resistance. Three more pulse runs of the same command (ff_cold with 2 pF, ss_lowpass_cold with 0.2 pF and ff_highpass_hot with 0.2 pF) were ended before they finished, to free the machine, because no row is worst there; they gave no figures.

With the present circuit, ``pulse_rc`` was run again at the two ends of the peaking span and at ff_highpass_hot with 2 pF (``signoff sim`` of 25 December 2026, about 60 minutes per run on a shared machine). The next table gives the peaking time of 10 fC and the least and greatest over the charges from 1 fC to 20 fC, beside the sign-off run of the same layout.

==================  ====================  ====================  ====================
Corner and load     10 fC, CI and RC      least, CI and RC      greatest, CI and RC
==================  ====================  ====================  ====================
ff_cold, 0.2 pF     153.3  153.9          151.2  151.9          157.3  157.9
ss_hot, 2 pF        246.2  247.0          244.3  245.1          248.4  249.2
ff_highpass_hot,    246.2  247.1          244.8  245.6          248.1  248.9
2 pF
==================  ====================  ====================  ====================

Wire resistance lengthens the peaking time by 0.3 % to 0.4 %, so with it the span is 151.9 ns to 249.2 ns, with 1.3 % of margin at the low end and 0.3 % at the high end. The high end holds with wire resistance only by 0.8 ns.

Resistor model check
--------------------

``python3 -m kisaro.bench.resistors NETLIST`` simulates one 10 um segment of every resistor model that a netlist uses, at 27 C with 1 uA. It rejects a model whose ``.noise`` density at 1 kHz lies more than 5 % from the square root of 4kTR of the segment's resistance, or whose resistance moves by less than 0.5 % between -40 C and 85 C although its model card gives a temperature coefficient. ``make test`` runs it on the channel's schematic netlist. The channel's three high_po widths give 1.0000 of the thermal noise and 5.7 % to 5.8 % of drift, while a segment of xhigh_po_0p35 gives 0.055 of its thermal noise and 0.014 % of drift, and is rejected.

Simulation notes
----------------

The startup bench integrates with ``method=gear``. With the default trapezoidal rule and a 200 ns step limit, one run at ff_hot of an earlier layout threw the output node to a false solution far below vss.

The operating points, noise shares and headroom figures of the schematic in this document were run by ``signoff sim`` in the same HSPICE compatibility mode (``hs a``) that ``signoff`` selects for its own runs. The headroom, overload and noise share runs, the sign-off run and the prediction were made again after Kisaro's input device was drawn. The other runs named with a date in this document (the operating points of the load and the feedback tail, ``startup_device``, ``mos_cap``, ``buffer_op``, the two second loop breaks and the first table of runs with wire resistance) were made with the first 120 um device and were not repeated; none of them measures the input device, and with the change the phase margins of the sign-off run moved by about 0.1 degree and the peaking time by 0.3 % or less. Every run dated 24 December 2026 was also made before XCD grew from 22 um to 22.4 um square, which lengthened the peaking time by about 1 % and moved the phase margins by 0.2 degree or less in the sign-off run. ``kisaro.bench.stb`` and ``kisaro.bench.resistors`` write the same ``.spiceinit`` settings into their run folders.
