SKY130 channel
==============

The ``csa_shaper`` block is one detector channel on SKY130. It takes the charge of a 2 pF detector at ``in`` and gives a shaped, negative-going voltage pulse at ``out`` into a 1 pF load. It needs only ``vdd`` and ``vss``, because it contains its own bias.

=======  =========  ===============================================================
Port     Direction  Description
=======  =========  ===============================================================
in       input      detector node, held at the input device's Vgs by the CSA
out      output     shaper output, DC level 0.30 V to 0.58 V over the corners,
                    pulses go down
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

The CSA is a single cascoded common-source stage. The input device is an nfet_01v8_lvt of W = 120 um and L = 0.25 um, drawn as two instances of 60 um with 6 fingers each (XM1A, XM1B). At tt it carries 32.4 uA, with gm/Id = 23.6 per volt, in weak to moderate inversion.

.. figure:: views/sky130/csa.svg
   :width: 100%

   CSA cell ``csa.sch``: the cascode and gate-filter biases on the left, the charge amplifier in the middle, the feedback capacitor with the start-up device XK1 and the feedback transconductor on the right.

Most of that current does not come through the PMOS load. The resistor XRL (high_po, 0.69 um wide, 70 um long, about 34 kOhm) feeds 29.3 uA from vdd straight into the cascode node ``nd``, and the cascoded load XM3 over XM4 carries only 3.1 uA. A current source made of a resistor with the voltage V across it has the noise 4kT I/V, while a MOS current source in weak inversion has about 2qI. With 0.9 V across XRL, the resistor is about 17 times quieter for the same current, so the load's noise falls with its current. The price is that the input current follows the supply: at tt it is 28.7 uA at 1.08 V against 32.4 uA at 1.2 V (schematic operating points by ``signoff sim --schematic``), which is why the ENC is highest at the two hot 1.08 V corners.

XM2 is the NMOS cascode. The gates of the load and of both cascodes are filtered by high_po resistors and MOS capacitors: XRF (800 um of 0.35 um high_po, about 0.8 MOhm) with XCB on the load gate ``vbpc``, XRN (300 um) with XCN on ``vcn``, and XRP (100 um) with XCP on ``vcp``. The PMOS cascode gate comes from the diode XC4, whose size sets the drain voltage of XM4 so that both PMOS devices keep their saturation at ss, -40 C and 1.08 V during a 20 fC pulse.

The feedback capacitor XCF is a 7.5 um by 7.5 um MIM capacitor. The DC feedback is a transconductor of the Krummenacher type, whose largest current is set by its tail and whose small-signal resistance by its transconductance, so that the two are set apart. A pair of pfet_01v8_lvt devices compares the CSA output ``co`` (gates of XT2A and XT2B, 1 um and 5 um by 2 um) with the reference ``vfb`` (gate of XT1, 6 um by 2 um). The tail XT3 (1 um by 8 um) copies through the diode XT7 the current of three nfet_01v8_lvt of 1 um by 16 um in series on ``vbn`` (XT8A to XT8C), 3.2 nA at tt and 2.1 nA at ss_cold (schematic operating points). XT1's drain feeds the input. The 1 um device XT2A carries one sixth of the other side into the diode XT4 (nfet_01v8_lvt, 0.5 um by 10 um), whose gate node ``ng`` is held by the NMOS capacitor XT6 (10 um by 10 um); XT5, six times XT4, returns that current to the input, and XT2B sends the rest to vss.

At DC the net current into the input is the current of XT5 less that of XT1, which spans plus and minus the tail current, so the feedback takes detector leakage of either sign up to the tail current. Within the signal band only XT1 moves, because ``ng`` is held, and it moves with half the transconductance of one pair device: the small-signal resistance is about 4 n Ut over the tail current, and both figures follow the same PTAT tail. The ratio of six between XT5 and XT4 makes the time constant of the hold node six times longer for the same capacitor, so that the slow path does not shorten the CSA's decay after a pulse. The CSA output decays to 1/e in 4.6 us to 9.5 us after 1 fC, 28 to 42 peaking times (``feedback`` bench, extracted netlist). A PMOS pair was chosen because a large positive swing of ``co`` turns XT2A and XT2B off and sends the whole tail through XT1 into the input, so an overload of the signal's polarity returns at the tail current; with an NMOS pair, the same overload lifted the pair's sources above the hold diode and the slow path stopped (in a schematic trial, the operating point at ss_cold held ``co`` at 1.08 V with 2 nA of leakage). The lvt diode XT4 keeps ``ng`` low enough that XT2A still conducts when ``co`` falls to vss; with a nfet_01v8 diode in a schematic trial, the CSA output fell to a few millivolts and stayed there in the leakage runs at five of the eight corners.

``vfb`` is 0.43 of vdd, a tap of the shaper's reference divider, so the CSA output sits at 0.47 V to 0.58 V over the corners. That keeps it above the NMOS cascode's source ``nd`` at the hot corners, where the input device's Vgs, which set the output level of the earlier subthreshold feedback, falls to 0.43 V, and low enough at ss_cold and 1.08 V that the pair's tail keeps 0.16 V. XK1, a plain nfet_01v8 of 0.42 um by 16 um from vdd to ``in`` with its gate on the CSA output, pulls the input up during power-on. In schematic runs of a scratch deck through ``signoff sim --schematic`` (devices are renumbered in the extracted netlist), XK1 carried at most 3.0 pA with 2 nA of leakage in the signal's direction and passed 0.11 fC of a 20 fC charge, both at ff_highpass_hot; without XK1, the fast power-on at ss_cold left ``co`` at 0.35 V after 1 ms instead of 0.48 V.

Shaper
------

The peaking time of an RC shaper moves with its resistors and capacitors. In operating-point and AC runs of single kit devices with the model set of each of the eight corners of the configuration (ngspice, outside CI), a 1.41 um wide high_po segment moves from 0.822 (ss_lowpass_cold) to 1.186 (ff_highpass_hot) of its tt value, the MIM capacitor from 0.873 to 1.136, and an NMOS capacitor biased near 0.9 V by less than 1 %. The product of high_po and MIM spans 1.875, more than the 250/150 = 1.667 that the peaking row allows, so at most one time constant may use a MIM capacitor. Only the differentiator's capacitor, which floats, is MIM. The integrating poles use an NMOS capacitor at a node biased at 0.84 V to 1.03 V and the fixed 1 pF load.

.. figure:: views/sky130/shaper.svg
   :width: 100%

   Shaper cell ``shaper.sch``: differentiator, shaping amplifier, integrator and output follower, with the reference divider below.

The signal path is as follows.

- XCD (22 um by 22 um MIM, top plate on ``nd``) and XR1 (0.69 um high_po, 158 um) differentiate the CSA output into the virtual ground ``ny`` of the shaper amplifier.
- XR2 (0.35 um high_po, 321 um) sets the gain against XR1. The small MIM capacitor XCL across XR2 cancels the pole of the resistors with the input capacitance at ``ny``.
- XR3 (0.69 um high_po, 269 um) and the NMOS capacitor XC3 (8 um by 5 um) form the first integrating pole at ``n3``.
- The NMOS source follower XF, with the current sink XFS, separates that pole from the second one, so that the ladder does not load the first pole.
- XR4 (1.41 um high_po, 196 um) and the 1 pF load form the second integrating pole at ``out``.

The amplifier's reference ``vref`` is 0.78 of vdd, from the divider XRA, XRB1 and XRB2 (0.35 um high_po, 220 um, 350 um and 430 um), decoupled by the MOS capacitor XCR. The tap between XRB1 and XRB2, 0.43 of vdd, is the CSA feedback's reference ``vfb``. The amplifier is an NMOS pair (XO1, XO2, 10 um by 1 um) with the PMOS mirror XO3 and XO4, a tail of 6.2 uA (XO5A, XO5B), a PMOS second stage XO6 (32 um by 1 um) and an NMOS sink of 7.0 uA (XO7A, XO7B). The sink must pull ``nl`` down at the pulse's slope without slewing. The amplifier is compensated by the MIM capacitor XCC (9 um by 9 um) in series with XRZ (1.41 um high_po, 40 um).

The resistor lengths are set from the extracted netlist. The extracted layout puts every resistor segment's head resistance and the wiring capacitance on top of the schematic values, which lengthened the peaking time at tt by 16 % in the first extraction. The schematic's own peaking time at tt is therefore 168.3 ns (``signoff sim`` of the pulse bench with ``--schematic``), against 197.3 ns extracted.

Stability
---------

The ``stb`` bench breaks the amplifier's loop at the gates of XO1 and injects a voltage and a current there (``python3 -m kisaro.bench.stb``). The phase margin on the extracted netlist, with the 1 pF load, in the whole ``signoff run`` of 24 December 2026 that the results table below quotes, is:

============  ======  =======  ======  ======  =======  ===========  ===========  ===========
Figure        tt      ss_cold  ss_hot  ff_hot  ff_cold  ss lowpass   ff highpass  ff hot
                                                        cold         hot          1.08 V
============  ======  =======  ======  ======  =======  ===========  ===========  ===========
PM (deg)      59.0    64.5     61.9    53.5    57.0     54.4         64.9         52.1
UGF (MHz)     9.2     6.9      7.5     11.4    11.7     10.4         7.9          10.5
============  ======  =======  ======  ======  =======  ===========  ===========  ===========

As a second method at tt, the loop was broken in its feedback path instead, at the ``nl`` ends of XR2 and XCL, with the same tool on the same extracted netlist (``--net xsh.nl --model res_high_po_0p35,cap_mim --terminal any``). That gives 63.4 degrees at 8.1 MHz and the same low-frequency loop gain of 57.9 dB (``signoff sim`` of the stb bench at tt with that command, on the extraction of this layout). Double injection gives the same loop gain at every break point only where the loop has a single path, and the two figures here differ by 4.4 degrees, so the sign-off keeps the break at the gates, which gives the lower one. On a loop of ideal elements with a single path the tool matches the closed form within 0.5 degree (``tests/test_stb.py``).

The row ``phase_margin`` of the configuration holds at least 50 degrees at every corner, and a ``[[goal]]`` holds the same bound. The ``half_cc_sky130`` fault draws XCC with half its area and lowers the margin to 41.5 degrees at ff_hot, which fails the row.

Noise
-----

The table gives each device's share of the output noise power at tt on the extracted netlist, over 1 kHz to 1 GHz. It was taken from an ngspice noise analysis with the per-device summary, with the ``noise`` bench's source and load, run by ``signoff sim`` on the extracted netlist of this layout, written by the sign-off run of 24 December 2026 that the results table quotes; that deck is not in the repository. The segments of each resistor are added together.

==========================================  ======
Device                                      Share
==========================================  ======
XM1A, XM1B (input devices)                  44.1 %
XO1, XO2 (amplifier input pair)             9.8 %
XR2 (gain resistor)                         8.3 %
XR1 (differentiator resistor)               7.0 %
XT5 (feedback, return to the input)         4.8 %
XM4 (PMOS load)                             4.7 %
XO3, XO4 (amplifier mirror)                 3.5 %
XR3 (first integrating pole)                3.4 %
XR4 (second integrating pole)               3.2 %
XM2 (NMOS cascode)                          2.4 %
current sinks on ``vbn``                    1.8 %
XRL (bleed resistor)                        1.4 %
XT1 (feedback, input side)                  1.1 %
XT2A, XT2B, XT3, XT7, XT8A to XT8C          0.9 %
all others                                  3.7 %
==========================================  ======

The ENC meets the specification's 350 e- at every corner, but it is above the 300 e- aimed at for margin at four corners, all at 85 C: 336.4 e- at ss_hot, 329.1 e- at ff_hot_lowvdd, 309.7 e- at ff_highpass_hot and 305.0 e- at ff_hot. The feedback transconductor raised the ENC by 6 e- to 11 e- over the subthreshold device that it replaced (325.6 e- at ss_hot in the run before), because XT1 and XT5 together carry the whole tail current into the input, 2.9 nA at ss_hot, against about 1 nA of equivalent shot noise for the subthreshold device at its own limit. XT5 gives four times the noise power of XT1 at the same current in the kit's model; a nfet_01v8 in its place would save 2 e-, but its diode would sit too high for XT2A when ``co`` is low (see above). The shaper's resistors carry their full thermal noise, and XR1 and XR2 alone take 15 % of the power. Larger differentiator capacitance with smaller resistors would lower both, but it loads the CSA output, whose closed-loop output impedance, 1/(gm beta) of the input device, is about 26 kOhm at tt, computed from gm and beta at the operating point. That makes the differentiator's time constant depend on gm. A schematic trial with a 1.5 pF differentiator capacitor and 2.5 uA in the load gave an INL of 1.3 % at ss_lowpass_cold, where the load must charge that capacitor through XR1 during the pulse.

Bias
----

The reference is a weak-inversion PTAT loop: XB1 (8 um by 2 um) and XB2 (8 fingers, 64 um by 2 um) at equal currents through the PMOS mirror XB3 and XB4 put the difference of their gate-source voltages, about 68 mV at tt, across XRB, a high_po resistor of 0.35 um by 150 um. This gives about 0.44 uA at tt. XBN and XBP are MOS capacitors on ``vbn`` and ``vbp``. The start-up circuit is XS1 to XS6: four long PMOS devices in series pull ``st`` up, XS1 then pulls ``vbp`` down and starts the loop, and once the loop runs, XS2 pulls ``st`` down and XS1 turns off.

.. figure:: views/sky130/bias.svg
   :width: 100%

   Bias cell ``bias.sch``: PTAT reference, decoupling capacitors and start-up.

Operating point and headroom
----------------------------

The CSA output level follows ``vfb``, 0.43 of vdd, and moves with the leakage: from -2 nA to +2 nA it rises by 0.11 V at tt and by 0.19 V at ss_cold, where +2 nA comes near the tail current (``co_*_v`` figures of the ``leakage`` bench, extracted netlist). The table gives the least margin of each CSA device above its saturation voltage during a 20 fC charge, with a DC input current of -2 nA, 0 and +2 nA, from schematic transients run by ``signoff sim --schematic`` of a scratch deck that reads ``vdsat`` (devices are renumbered in the extracted netlist). A leakage in the signal's direction lifts the output and eats the margin of the PMOS cascode XM3; one against it lowers the output and eats the margin of the NMOS cascode XM2.

==================  ==========================  ==========================  ==========================
Device              -2 nA                       0                           +2 nA
==================  ==========================  ==========================  ==========================
XM3 (PMOS cascode)  149 mV at ff_hot_lowvdd     106 mV at ff_hot_lowvdd     61 mV at ff_hot_lowvdd
XM4 (PMOS load)     69 mV at ss_lowpass_cold    67 mV at ss_lowpass_cold    63 mV at ss_cold
XM2 (NMOS cascode)  88 mV at ss_hot             147 mV at ss_hot            197 mV at ff_hot_lowvdd
==================  ==========================  ==========================  ==========================

At ss_lowpass_cold, where the subthreshold feedback held the output at 0.586 V and left XM3 116 mV during 20 fC, the output now sits at 0.479 V and XM3 keeps 224 mV without leakage.

Results
-------

The table gives the figures of the whole ``signoff run signoff/csa_shaper_sky130.toml`` of 24 December 2026 on the extracted netlist of this layout (Magic extraction with capacitance only). The last three columns are the crossings that the project keeps as corners: ``ss_lowpass_cold`` is ss at -40 C and 1.08 V with low passives, ``ff_highpass_hot`` is ff at 85 C and 1.32 V with high passives, and ``ff_hot_lowvdd`` is ff at 85 C and 1.08 V with low passives.

===========================  ======  =======  ======  ======  =======  ===========  ===========  ===========
Row                          tt      ss_cold  ss_hot  ff_hot  ff_cold  ss lowpass   ff highpass  ff hot
                                                                       cold         hot          1.08 V
===========================  ======  =======  ======  ======  =======  ===========  ===========  ===========
enc (e- rms, at most 350)    270.6   231.1    336.4   305.0   209.7    225.7        309.7        329.1
power (uW, at most 100)      62.2    43.5     46.4    87.6    84.5     57.5         66.7         61.1
gain (mV/fC, 6 to 12)        7.41    6.81     6.51    7.69    8.26     7.34         7.14         7.23
peaking (ns, 150 to 250)     197.3   230.7    240.7   168.3   158.4    161.7        240.2        173.6
inl (%, at most 1)           0.32    0.52     0.28    0.41    0.33     0.66         0.29         0.39
startup (1)                  1       1        1       1       1        1            1            1
phase_margin (deg, >= 50)    59.0    64.5     61.9    53.5    57.0     54.4         64.9         52.1
leakage_gain (%, <= 5)       0.18    0.05     0.24    0.61    0.12     0.03         0.72         0.31
rate (%, <= 5)               0.27    0.80     0.73    0.12    0.04     0.21         0.35         0.05
feedback_time (>= 20)        33.7    42.1     39.6    28.5    29.3     36.7         32.1         29.3
===========================  ======  =======  ======  ======  =======  ===========  ===========  ===========

The last three rows are the project's own (see "Leakage and rate" below). The peaking time spans 158.4 ns to 240.7 ns, a ratio of 1.52, with 5.6 % of margin at the low end and 3.7 % at the high end. In the same run, all 40 mismatch samples at tt and 1.08 V met the enc and gain rows (yield 1). Their ENC lay between 277 and 286 electrons and their gain between 6.96 and 7.33 mV/fC. The ``double_cf`` fault lowered the gain to 3.79 mV/fC to 4.71 mV/fC, the ``no_startup`` fault failed the startup row at three corners, the ``half_cc`` fault failed the phase_margin row (41.5 degrees at ff_hot), and the ``low_feedback_limit`` fault failed the leakage_gain row at every corner (99.2 % to 100.0 %). The prediction row is open, because Kisaro's ``predict`` bench is not built yet. The area, a stretch row, is 69779 um2 against 10000 um2, because the router gives every net its own track in every channel; the new feedback added 5100 um2 net.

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
gain at -2 nA (mV/fC)          7.420   6.812    6.505   7.730   8.281    7.336        7.179        7.231
gain at 0 nA (mV/fC)           7.411   6.809    6.512   7.691   8.271    7.334        7.138        7.226
gain at +2 nA (mV/fC)          7.397   6.808    6.497   7.644   8.265    7.332        7.087        7.203
co at -2 nA (V)                0.478   0.420    0.424   0.534   0.532    0.438        0.518        0.429
co at 0 nA (V)                 0.530   0.484    0.484   0.576   0.577    0.484        0.576        0.474
co at +2 nA (V)                0.588   0.611    0.560   0.620   0.622    0.542        0.636        0.521
decay after 1 fC (us)          6.57    9.55     9.45    4.75    4.56     5.82         7.65         5.04
tenth against first (%)        99.73   99.20    99.27   100.12  99.96    99.79        99.65        99.95
baseline shift (mV)            -0.50   -1.18    -1.01   -0.14   -0.14    -0.36        -0.72        -0.17
highest co in the train (V)    0.683   0.657    0.633   0.735   0.743    0.662        0.710        0.632
ENC, no leakage (e-)           270.6   231.1    336.4   305.0   209.7    225.7        309.7        329.1
ENC, 1 nA (e-)                 271.5   231.9    337.0   306.2   210.9    226.3        311.2        329.9
shot noise of 1 nA (e-)        35.4    37.7     39.4    32.9    31.4     31.7         39.2         33.5
=============================  ======  =======  ======  ======  =======  ===========  ===========  ===========

The baseline shift is negative, away from the signal: each pulse's CSA output decays with the feedback's time constant, and the differentiator turns that slow tail into a small undershoot that the next pulses sit on. The shot noise of 1 nA through this shaper is 35 e- at tt rather than the 48 e- of an ideal CR-RC of 200 ns, because the shaper has two integrating poles. Added in quadrature to 270.6 e- it would give 272.9 e-; the ENC at +1 nA is 271.5 e-, because at that operating point XT5 carries more of the tail and XT1 less, and the kit's model gives XT5 less noise there (a schematic noise summary at tt, from a scratch deck through ``signoff sim --schematic``, put XT5 at 4.6 % of the output noise power without leakage and 3.2 % with +1 nA). The ``low_feedback_limit`` fault draws the diode XT7 36 times wider, which lowers the tail, the feedback's current limit, to about 0.2 nA at tt; the channel then saturates at plus or minus 2 nA. After a charge of 200 fC of either sign, ten times the range, the CSA output was back at its level 380 us later at every corner (schematic transients of a scratch deck through ``signoff sim --schematic``); a charge of the signal's sign drains at no more than the tail current, 2.1 nA at ss_cold, so 200 fC needs at least 93 us there, and the output was still at 1.0 V 100 us after the charge.

The measurements of these benches are compared with closed forms on ideal circuits in ``tests/test_measure_leakage.py``: the gain, decay time and peaking time of an ideal CSA with an ideal CR-RC shaper, the shot noise of 1 nA through that shaper, and the pulse amplitudes and baseline shift of a ten-pulse train, from the partial fractions of the CR-RC response to the CSA's decaying step.

Resistor model check
--------------------

``python3 -m kisaro.bench.resistors NETLIST`` simulates one 10 um segment of every resistor model that a netlist uses, at 27 C with 1 uA. It rejects a model whose ``.noise`` density at 1 kHz lies more than 5 % from the square root of 4kTR of the segment's resistance, or whose resistance moves by less than 0.5 % between -40 C and 85 C although its model card gives a temperature coefficient. ``make test`` runs it on the channel's schematic netlist. The channel's three high_po widths give 1.0000 of the thermal noise and 5.7 % to 5.8 % of drift, while a segment of xhigh_po_0p35 gives 0.055 of its thermal noise and 0.014 % of drift, and is rejected.

Simulation notes
----------------

The startup bench integrates with ``method=gear``. With the default trapezoidal rule and a 200 ns step limit, one run at ff_hot of an earlier layout threw the output node to a false solution far below vss.

The operating points, noise shares and headroom figures of the schematic in this document were run by ``signoff sim`` in the same HSPICE compatibility mode (``hs a``) that ``signoff`` selects for its own runs. ``kisaro.bench.stb`` and ``kisaro.bench.resistors`` write the same ``.spiceinit`` settings into their run folders.
