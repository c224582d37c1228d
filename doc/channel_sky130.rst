SKY130 channel
==============

The ``csa_shaper`` block is one detector channel on SKY130. It takes the charge of a 2 pF detector at ``in`` and gives a shaped, negative-going voltage pulse at ``out`` into a 1 pF load. It needs only ``vdd`` and ``vss``, because it contains its own bias.

=======  =========  ===============================================================
Port     Direction  Description
=======  =========  ===============================================================
in       input      detector node, held at the input device's Vgs by the feedback
out      output     shaper output, DC level near 0.79 of vdd, pulses go down
vdd      supply     1.2 V nominal, 1.08 V to 1.32 V
vss      supply     ground and substrate
=======  =========  ===============================================================

The circuit source is ``design/sky130/csa_shaper_cells.spice``. The xschem schematics beside it are generated from that file by ``gen_schematics.py``, and every device is a kit device. The block has three subcircuits: ``bias``, ``csa`` and ``shaper``.

Charge-sensitive amplifier
--------------------------

The CSA is a single cascoded common-source stage. The input device is an nfet_01v8_lvt of W = 300 um and L = 0.25 um, drawn as three instances of 100 um with 10 fingers each (XM1A to XM1C), so that no single device exceeds the 100 um the model covers. It carries about 30 uA at tt. XM2 is the NMOS cascode, and XM3 over XM4 is the cascoded PMOS current-source load.

The feedback capacitor XCF is a 7 um by 7 um MIM capacitor of about 100 fF, so the CSA output rises by about 10 mV for each femtocoulomb. The DC path is XF1, an nfet_01v8_lvt of 0.42 um by 3 um in the subthreshold region. Its gate voltage ``vgf`` comes from a replica (XD1, XD2, XD3 and XDR): XD2 copies the input device's Vgs at ``vr``, and XDR, diode-connected from ``vgf`` to ``vr`` at a few nanoamperes, sets XF1's gate-source voltage. The small-signal resistance of XF1 is 58 MOhm at tt and 41 MOhm at ff_hot (``gds`` from the operating point of the schematic). With Cf and its wiring, Rf Cf is then about 4 us at ff_hot, 26 times the peaking time there, and longer at the other corners. Pole-zero cancellation is not used, because the CSA pulse decays with Rf Cf, which is long against the shaping. In a schematic run at tt with 20 fC, the output 1 us after the charge is 0.25 mV (0.15 % of the peak) past its baseline, in the direction opposite to the pulse.

During power-on the CSA output is driven to the rail and XF1 can only return a few hundred picoamperes, so the input would need more than a millisecond to reach its working point. XK1, a plain nfet_01v8 from vdd to ``in`` with its gate on the CSA output, conducts only while the output is more than its threshold (about 0.6 V) above the input and pulls the input up quickly. During a 20 fC pulse the difference stays below 0.25 V, where XK1 leaks femtoamperes, which is why the higher-threshold device is used there.

The gates of both cascodes and of the load are each filtered by an xhigh_po resistor and a MOS capacitor (XRN1 to XRN4 with XCN, XRP1 to XRP4 with XCP, and XRF1 to XRF10 with XCB). Without the filters, the noise of the bias branches, multiplied by the 47:1 mirror ratio of the load, gave an ENC of 2800 electrons in the first schematic simulation. The load filter corner is near 10 kHz.

Input device
------------

The input device is sized here from the hand calculation below. Kisaro's sweep will replace this choice once it is built.

The input branch takes about 32 uA of the 55 uW budget. At that current and L = 0.25 um, an nfet_01v8_lvt wider than about 100 um is in weak to moderate inversion, where gm is close to Id/(n Ut) and grows only slowly with width, while its gate capacitance keeps growing. The width is therefore chosen so that the gate capacitance stays well below the 2 pF detector. In a sweep of the device alone at 35 uA (CR-RC of 200 ns, series noise only, not committed), 200 um, 300 um and 400 um gave 162, 166 and 181 electrons, and 300 um was taken because its gate-source voltage at ss and -40 C, 0.56 V, leaves the cascode its headroom. L = 0.25 um is above the kit's minimum of 0.15 um, which keeps the excess drain noise of the shortest devices away.

The operating point of the schematic at tt gives, for the three instances together, Id = 31.6 uA, gm = 0.776 mS (gm/Id = 24.6 per volt) and Cgg = 0.287 pF, with Vgs = 0.465 V below Vth = 0.566 V. With these values the white series noise of a CR-RC shaper is, in closed form,

.. math::

   S_v = \frac{2 q I_d}{g_m^2} = 1.68\times10^{-17}\ \mathrm{V^2/Hz}, \qquad
   C_T = C_{det} + C_{gg} + C_f = 2.39\ \mathrm{pF},

.. math::

   ENC^2 = \frac{e^2}{8}\,\frac{S_v\,C_T^2}{\tau\,q^2}, \qquad ENC = 139\ e^-
   \quad (\tau = 179\ \mathrm{ns}),

where tau is the peaking time of the schematic at tt. The ngspice noise summary of the schematic at tt (``noise`` with per-device totals) gives 249 uV of the 326 uV at the output from the three input instances, which is 181 electrons at the 8.60 mV peak of 1 fC. The simulation is 1.30 times the hand figure. The difference comes from the drain noise of a 0.25 um device above the weak-inversion shot-noise value, from the input device's flicker noise, and from the shaper, whose three poles pass more white noise than the ideal CR-RC of the same peaking time. The next contributions are the PMOS load XM4 (158 uV), the amplifier's input pair (69 uV and 65 uV) and the feedback device XF1 (40 uV).

Shaper
------

The shaper is a CR differentiator followed by an active integrator and a passive RC section. XCD (a 16 um by 16 um MIM capacitor) and XR1 form the differentiator into the virtual ground ``ny`` of a two-stage amplifier. The integrator feedback is XR21 and XR22 (together 73.6 um of xhigh_po) in parallel with XCL (8 um by 8 um MIM). XR3 and the MOS capacitor XCO form the last pole together with the 1 pF load. The amplifier's reference ``vref`` is a divider of xhigh_po segments (XRA1, XRA2, XRB1 to XRB6), decoupled by the MOS capacitor XCR. The amplifier is an NMOS pair (XO1, XO2) with a PMOS mirror, a PMOS second stage XO6 and an NMOS sink XO7, compensated by XCC (6 um by 6 um MIM). Its tail XO5 and sink XO7 carry about 5.7 uA and 6.4 uA at tt, because the sink must pull the 1 pF load and XCO down at the pulse's slope without slewing.

The capacitors of the differentiator and the integrator are floating, so they are MIM capacitors. The last capacitor, XCO, is an nfet_01v8_lvt of 25 um by 5 um with its gate on ``out``, which sits near 0.95 V at tt and about 0.85 V at ss_cold, so the device stays in strong inversion over the whole pulse. A cap_var_lvt varactor was tried there first. Its model stops ngspice with "out of range for cosh" during the operating-point search, which voids a run in ``signoff``, so it was replaced.

Bias
----

The reference is a weak-inversion PTAT loop: XB1 (8 um by 2 um) and XB2 (8 fingers, 64 um by 2 um) at equal currents through the PMOS mirror XB3 and XB4 put the difference of their gate-source voltages, about 68 mV at tt, across five high_po segments of 30 um (XRB1 to XRB5). This gives about 0.44 uA at tt. Every mirror device that copies ``vbn`` has L = 2 um and every one that copies ``vbp`` has L = 4 um. In a first layout with 1 um devices, one of two mismatch samples at 1.08 V lost half of the channel's current and reached 347 electrons, mostly through the threshold mismatch of the small XB1, which moves every NMOS mirror at once. XBN and XBP are MOS capacitors on ``vbn`` and ``vbp``. They filter the reference noise and, during a slow supply ramp, keep ``vbp`` near vdd, so the loop rests at zero current until the start-up circuit acts.

The start-up circuit is XS1 to XS6. Four long PMOS devices in series (XS3 to XS6, gates at vss) pull the node ``st`` up. While the reference carries no current, XS1 pulls ``vbp`` down and starts the loop. Once the loop runs, XS2 (a copy of XB1) pulls ``st`` down to a few millivolts and XS1 turns off.

Operating point at ss_cold
--------------------------

At ss, -40 C and 1.08 V (schematic operating point), the gate of the NMOS cascode ``vcn`` is at 0.737 V, the gate of the PMOS cascode ``vcp`` at 0.148 V and the load gate ``vbpc`` at 0.332 V. The CSA output sits at 0.536 V. The PMOS cascode XM3 has 0.326 V across it against a saturation voltage of 0.063 V, and the load XM4 has 0.218 V against 0.088 V. A 20 fC pulse raises the CSA output by about 0.17 V there, which leaves XM3 about 0.15 V, still above its saturation voltage, so the top headroom holds at the coldest, lowest supply.

Results
-------

The table gives the figures of the whole ``signoff run signoff/csa_shaper_sky130.toml`` of 24 December 2026 on the extracted netlist (Magic extraction with capacitance only). The last three columns are the crossings that the project keeps as corners: ``ss_lowpass_cold`` is ss at -40 C and 1.08 V with low passives, ``ff_highpass_hot`` is ff at 85 C and 1.32 V with high passives, and ``ff_hot_lowvdd`` is ff at 85 C and 1.08 V with low passives.

===========================  ======  =======  ======  ======  =======  ===========  ===========  ===========
Row                          tt      ss_cold  ss_hot  ff_hot  ff_cold  ss lowpass   ff highpass  ff hot
                                                                       cold         hot          1.08 V
===========================  ======  =======  ======  ======  =======  ===========  ===========  ===========
enc (e- rms, at most 350)    249     235      275     267     218      237          263          279
power (uW, at most 100)      55.0    28.5     49.4    92.8    59.9     40.2         67.9         69.6
gain (mV/fC, 6 to 12)        8.03    7.24     7.41    8.61    8.61     8.57         7.30         8.49
peaking (ns, 150 to 250)     194     245      237     154     155      161          235          156
inl (%, at most 1)           0.19    0.16     0.12    0.24    0.41     0.48         0.18         0.13
startup (1)                  1       1        1       1       1        1            1            1
===========================  ======  =======  ======  ======  =======  ===========  ===========  ===========

In the same run, all 40 mismatch samples at tt and 1.08 V met the enc and gain rows (yield 1). Their ENC lay between 239 and 287 electrons and their gain between 7.66 and 8.36 mV/fC. The ``double_cf`` fault lowered the gain to 3.88 mV/fC to 4.65 mV/fC and the ``no_startup`` fault failed the startup row at ss_cold, ss_lowpass_cold and ff_cold. The prediction row is open, because Kisaro's ``predict`` bench is not built yet. The area, a stretch row, is 57800 um2 against 10000 um2, because the router gives every net its own track in every channel.

The startup bench was also run once outside CI at ff, 85 C and 1.08 V on the extracted netlist (``signoff sim signoff/csa_shaper_sky130.toml startup --corner ff_hot --at vdd=1.08``). The reference settled with ``vptat`` at 79.7 mV, the CSA output at 0.403 V and the start-up gate at 4.9 mV after both ramps.

The peaking time is the tightest row. Its spread between ff_hot (154 ns) and ss_cold (245 ns) is a ratio of 1.60, against 1.67 allowed by the row, because the differentiator and the integrator capacitors are MIM capacitors whose corners move with the resistors. The margin is about 2 % at each end.

Simulation notes
----------------

The startup bench integrates with ``method=gear``. With the default trapezoidal rule and a 200 ns step limit, one run at ff_hot threw the output node to a false solution far below vss, where the gate-current model of the output MOS capacitor held it. The mismatch bench sets ``gminsteps=0``: in one sample, gmin stepping drove the voltage term of an xhigh_po resistor's model out of range, and ngspice reports that as an error, which voids a run.

The operating points, noise summaries and hand comparisons of the schematic in this document were run in ngspice directly, without the HSPICE compatibility mode (``hs a``) that ``signoff`` selects for its own runs. The two modes give slightly different model values: at ff_hot the reference voltage ``vptat`` differs by 3 % between them. The figures in the results table are all from ``signoff``.
