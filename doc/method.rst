Sizing method
=============

Kisaro sizes the input transistor of the CSA for the least noise at a given drain power. It writes the device's transconductance and gate capacitance in terms of the drain power and the normalised overdrive, as the quasi-static model of "Low Noise Amplifier Design for Ultra-WideBand Radio" (Section 2.1) does, refers every noise source to the CSA input, and judges a candidate by the matched filter bound of the same paper (Section 2.2), applied to the detector's charge pulse. The constants of the model are fitted to ngspice runs of the kit's own device, and a sweep over the overdrive and the width at fixed power gives the optimum.

You run it in two steps. ``kisaro fit --kit sky130`` (or ``sg13g2``) runs ngspice on the kit's device and writes ``kits/<kit>/fit.json``; you need it only when the kit's models change, and ``make fit`` does both kits. ``kisaro size`` then sweeps and reports the optimum::

    kisaro size --kit sky130 --power 42u --cdet 2p --tpeak 200n --write --map

``--write`` stores the result in ``design/<kit>/sizing.json`` (or the file given), ``--map`` draws the ENC map into ``build/<kit>/enc_map.png``. ``make size`` runs both kits with the figures of the plan, writes ``build/<kit>/sizing.json`` and copies the maps into ``doc/figures/``. ``make sizing`` sizes the SKY130 channel's input device with the channel's own figures and writes ``design/sky130/sizing.json``, from which its schematic takes the device (see "The SKY130 channel" below). Values take the usual suffixes (``2p``, ``2pF``, ``200n``, ``42u``).

``kisaro predict --kit sky130 --netlist FILE`` then predicts the ENC of a whole channel netlist and compares it with ngspice (see "Prediction").

=======================  ======================================================================
Option                   Meaning
=======================  ======================================================================
``--power``              drain power of the input device, Id times the nominal supply of 1.2 V
``--cdet``               detector capacitance
``--tpeak``              peaking time of the ideal CR-RC shaper, from the start of the pulse
``--cf``                 feedback capacitance, 100 fF by default
``--cpar``               other capacitance at the input node, 0 by default
``--leakage``            detector leakage current, whose shot noise is added, 0 by default
``--feedback-current``   shot-noise current of the feedback element, 0 for a noiseless one;
                         without it the feedback is a resistor of 20 peaking times over Cf
                         with its thermal noise
``--rho-range``          grid of the normalised overdrive, the kit's by default
``--width-range``        grid of the total width, 1 um to 5000 um by default
``--points``             grid points on each axis, 200 by default
``--no-check``           skip the ngspice operating point at the drawn size
=======================  ======================================================================

Device model
------------

In strong inversion Kisaro uses equations (1) and (2) of the reference unchanged. With the drain power Po = Id Vsupply and the normalised overdrive rho = (Vgs - Vth)/(L Esat), they give gm = 2 Po (1 + rho/2) / (Vsupply L Esat rho (1 + rho)) and Cgs = (2/3) Po (1 + rho) / (Vsupply vsat Esat rho^2). Both follow from the current law Id = W Cox vsat Vov^2 / (Vov + L Esat).

This model alone is not usable for sizing. At fixed power it fixes W L by rho and lets gm grow as 1/L, so the sweep returns the shortest length and an overdrive of a few millivolts, where it overstates gm/Id several times. Kisaro therefore replaces Vgs - Vth by the smoothed overdrive Veff = 2 n Ut ln(1 + exp((Vgs - Vth)/(2 n Ut))) and defines rho = Veff/(L Esat). Veff equals the overdrive in strong inversion and falls exponentially below threshold, so the same current law gives Id proportional to exp((Vgs - Vth)/(n Ut)) in weak inversion. Its slope is gm = (equation 1) times (1 - exp(-Veff/(2 n Ut))), which is equation (1) in strong inversion and Id/(n Ut) in weak inversion.

The gate capacitance to source and bulk (both are AC ground at the input device) is (2/3) W L Cox [s + 1.5 (n - 1)/n (1 - s)] + Cov W. Here s is the share of the channel charge that the source sees, taken from the charge-sheet model in saturation as a function of the inversion coefficient kc (Veff/(2 n Ut))^2. It is 1 in strong inversion, where the capacitance is equation (2), and 0 in weak inversion, where only the depletion share (n - 1)/n of the oxide capacitance is left. The factor kc is fitted, because the kits' capacitance rises at a different point than their current. The gate-drain overlap Cgd = Cgdo W is kept apart, as the input node sees it once.

Noise at the input node
-----------------------

Every noise source is referred to an equivalent current at the CSA input, whose capacitance is Cin = Cdet + Cgs + Cgd + Cf + Cpar. A series voltage e at the gate appears there as the current j w Cin e.

=========================  =================================================================
Term                       One-sided density
=========================  =================================================================
drain thermal noise        4kT (gamma/alpha) gm, joined to (n/2) shot 4kT gm in weak
                           inversion by the same share s; it enters as
                           4kT (gamma/alpha) (w Cin)^2 / gm
flicker noise              gate-referred kf (Id/W)^kb / (Cox W L f^af), times (w Cin)^2
induced gate noise         4kT delta alpha (w Cgs,i)^2 / (5 gm), with the intrinsic
                           Cgs,i = (2/3) W L Cox s
correlation                -2 c times the square root of the gate term and the drain
                           term; c is the imaginary part of the correlation of the gate
                           and drain currents, both into the device
feedback and leakage       4kT/Rf, or 2q times the feedback's shot-noise current, and
                           2q times the detector leakage
=========================  =================================================================

The flicker term goes beyond the reference, which has none, because both kits carry 1/f noise and the ENC is judged against ngspice ``.noise``. With a capacitive source the correlation lowers the noise: a current into the gate node moves the gate against the drain current that it induces. ngspice confirms the sign on both kits (see the fit below).

Figures of merit
----------------

The detector delivers its charge as a rectangular current of 10 ns, whose spectrum per unit charge is P(f) = sinc(f T). For an input noise density Sn(f), the matched filter bound is ENC_mfb^2 = 1 / (integral of |P|^2/Sn dw/2pi over all w), which for a one-sided density is 1 / (4 integral of |P|^2/Sn df over f > 0). It is the least ENC that any filter can reach, and it is finite only because the parallel noise is not zero. Kisaro integrates it from 1 Hz to 100 GHz on a log grid and adds the part below 1 Hz with the spectrum held at its value at 1 Hz.

That part is right only where the spectrum is flat below 1 Hz. Every term but the parallel noise rises with frequency (the 1/f term as f^(2-af), the others as f^2, and ``kisaro size`` refuses a fit whose af is 2 or more), so below 1 Hz the spectrum lies between its value at 1 Hz and the parallel noise alone. Kisaro therefore computes at each point a second, least bound with the parallel noise alone below 1 Hz, and counts a point as decided where the least bound lies within 1 % of the bound. Without parallel noise the least bound is zero, because the bound's integral of |P|^2/Sn grows without limit when the spectrum falls towards zero frequency. ``kisaro size`` fails when a kept point that is not decided is the optimum or has a least bound below the optimum's bound, and its message gives that point's parallel noise and 1/f term at 1 Hz and asks for the detector leakage or the feedback element's noise. A zero ``--feedback-current`` with no leakage fails this way. On SKY130 at 42 uW, 2 pF and 205 ns the condition flipped between feedback currents of 2.701e-16 A and 2.702e-16 A in a scratch bisection of 24 December 2026 with the committed fit (its script is not committed). Just above it, in the 2.8e-16 A case of ``tests/cases/kisaro/flat_bound.txt``, the 1/f term at 1 Hz is already 0.67 of the parallel noise, and the bound is still decided, because only a small part of its information comes from below 1 Hz.

ENC_crrc is the ENC of an ideal CR-RC after an ideal charge integrator, integrated over the specification's noise band of 1 kHz to 1 GHz. Its time constant tau is chosen so that the response to the 10 ns pulse peaks at the given peaking time after the start of the pulse, tau = -T / ln(1 - T/tpeak), 195 ns for 200 ns. The shaper efficiency is ENC_mfb/ENC_crrc. For white series and parallel noise and a short pulse, ENC_mfb^2 is e_n i_n Cin and ENC_crrc^2 is (e^2/8)(e_n^2 Cin^2/tau + i_n^2 tau), so a CR-RC at its best tau reaches 0.736 of the bound; ``tests/test_bound.py`` checks both closed forms.

Fit
---

``kisaro fit`` simulates the device at each length of ``kits/<kit>/kit.toml`` with four fingers of the channel's finger width (10 um on SKY130, 5 um on SG13G2) at Vds = 0.6 V, typical corner, 27 C. Each length takes three ngspice runs in batch mode with one thread: a DC sweep of Vgs in 5 mV steps at Vds = 0.6 V and at Vds = 0, the same sweep at the ff corner and 85 C for the headroom, and one deck of noise runs at seven drain current densities from 0.01 to 10 uA/um. The runs share a pool of as many workers as ``nproc`` gives, each in its own folder under ``build/runs/<kit>/``, and a fit stops with an error above 100 runs. Nothing in the fit is random.

==================  ==============================================================================
Constant            How it is fitted
==================  ==============================================================================
Esat, vsat, n       least squares of log gm/Id over 0.01 to 30 uA/um, gm taken as the slope of the
                    swept current, so that it is the terminal gm
Vth                 the mean of Vgs less the model's overdrive over the same points
Cox, Cov, kc        linear least squares of the gate capacitance to source and bulk for each kc of a
                    log grid, alternated four times with the current law
Cgdo                the median gate-drain capacitance per width
shot, gamma/alpha   least squares of Sid/(4kT gm) against the inversion share
alpha               the mean of gm over the gate-source conductance at Vds = 0
delta               the geometric mean over the biases of the value that gives the gate noise
c                   the mean over the biases
kf, af, kb          slope and level of the gate-referred 1/f noise from 10 Hz to 10 kHz, with a power
                    law in the current density
==================  ==============================================================================

On SKY130 the drain noise is the white level of ``.noise`` at 100 MHz with the drain current sensed by a 0 V source and a noiseless current-controlled voltage source, the gate noise is sensed the same way in the gate lead, and c follows from a third run with 2 pF at the gate, biased through a 1e12 H inductor. On SG13G2 the PSP operating point gives ``sid``, ``sig`` and ``cigid``. Note that ``sig`` is the induced gate noise density at 1 kHz, in A^2/Hz, not a density per hertz squared: ngspice's ``.noise`` gate current equals sig (f/1 kHz)^2 at 10 MHz and 100 MHz.

Fitted on its own at each length, the product L Esat Cox vsat trades against Esat and loses its order in L, although it is what fixes which length carries the current at a given rho. Kisaro therefore fits it once as a power law over the lengths, leaving out the lengths more than a factor of 2 from the median line, and then fits Esat and n at each length with the product held. vsat follows from the product, and the free fit bounds it to 10 km/s to 120 km/s.

After the fit, the model's gm and Cgs are compared with the swept points. The longest run of points where both lie within 10 % gives rho_min and rho_max of each length, and the sweep drops every point outside them.

What the kits give
~~~~~~~~~~~~~~~~~~

The tables give some lengths of the committed ``kits/sky130/fit.json`` and ``kits/sg13g2/fit.json``, both written by ``make fit`` on 24 December 2026. The last two columns are the largest error of the model's gm and Cgs over 0.01 to 30 uA/um.

SKY130, nfet_01v8_lvt (L Esat Cox vsat = 146.9 A/m (L/1 um)^0.774):

=====  =====  ======  ====  =====  =====  =====  ======  ======  =======  ====  ====  =====  =====
L um   Vth V  L Esat  n     shot   alpha  gamma  delta   c       kf       af    kb    gm %   Cgs %
=====  =====  ======  ====  =====  =====  =====  ======  ======  =======  ====  ====  =====  =====
0.15   0.711  0.053   1.58  1.48   2.11   3.77   0.028   -0.068  1.9e-25  1.20  0.06  7.4    2.7
0.25   0.622  0.157   1.44  1.59   1.11   1.79   0.062   -0.077  3.6e-25  1.20  0.16  1.7    4.0
0.5    0.550  0.377   1.42  1.62   1.01   1.88   0.029   -0.115  1.0e-24  1.20  0.24  1.7    5.4
1      0.504  0.831   1.38  1.59   0.91   1.86   0.019   -0.152  2.1e-24  1.20  0.36  4.2    5.3
2      0.466  1.73    1.33  1.49   0.86   2.14   0.012   -0.200  3.5e-24  1.20  0.48  2.5    5.1
8      0.419  6.88    1.24  2.09   0.83   1.57   0.006   -0.763  7.0e-24  1.20  0.61  8.1    2.2
=====  =====  ======  ====  =====  =====  =====  ======  ======  =======  ====  ====  =====  =====

SG13G2, sg13_lv_nmos (L Esat Cox vsat = 15230 A/m (L/1 um)^1.073):

=====  =====  ======  ====  =====  =====  =====  ======  ======  =======  ====  ====  =====  =====
L um   Vth V  L Esat  n     shot   alpha  gamma  delta   c       kf       af    kb    gm %   Cgs %
=====  =====  ======  ====  =====  =====  =====  ======  ======  =======  ====  ====  =====  =====
0.13   0.409  1.49    1.30  0.91   2.13   2.38   0.162   0.539   5.2e-25  1.00  0.14  7.1    0.5
0.15   0.380  1.67    1.26  0.94   2.07   2.35   0.194   0.538   6.6e-25  1.00  0.14  6.7    0.7
0.5    0.250  4.88    1.15  1.05   1.47   1.38   0.420   0.527   1.9e-24  1.00  0.14  4.9    1.3
1      0.222  9.70    1.14  1.06   1.27   1.12   0.515   0.515   2.5e-24  1.00  0.13  5.3    1.7
3      0.192  30.1    1.12  1.08   1.08   0.90   0.681   0.494   3.2e-24  1.00  0.12  6.7    1.3
10     0.134  114     1.04  1.12   0.95   0.82   1.00    0.464   3.5e-24  1.00  0.12  47.5   5.9
=====  =====  ======  ====  =====  =====  =====  ======  ======  =======  ====  ====  =====  =====

Several constants are far from the long-channel values of the reference (alpha = 1, gamma = 2/3, delta = 4/3, c = 0.395):

- SKY130's model has no induced gate noise. Its BSIM4 card uses the holistic thermal noise model (tnoimod = 1), in which ngspice puts all channel noise between drain and source. The gate current noise that ngspice reports is the thermal noise of the source, drain and body resistances coupled through the capacitances, so delta comes out at 0.006 to 0.07, and its spread over the biases is several times its value. c is negative (the parasitic coupling raises the noise a little) and reaches -0.76 at 8 um, where the gate noise is so small that the ratio is not meaningful; its effect on the ENC is below 0.1 %.
- SKY130's drain noise is 1.5 to 2.1 times the shot noise in weak inversion and gamma/alpha is 1.6 to 2.5 in strong inversion, because the card sets rnoia = 0.912.
- alpha is above 1 at short lengths on both kits, 2.1 at the shortest, because drain-induced barrier lowering raises the threshold at Vds = 0 and so lowers the zero-bias conductance. It enters only as the product delta alpha, which the fit keeps.
- SG13G2 gives c = 0.46 to 0.54, above the long-channel 0.395, and delta = 0.16 to 1.0.
- The flicker noise of neither kit scales as 1/(W L) at fixed bias. SKY130's density exponent kb rises from 0.06 at 0.15 um to 0.61 at 8 um, and its 1/f slope is 1.2; the fit of the level leaves up to 69 % error over the biases on SKY130 and 25 % on SG13G2.
- SG13G2 shows little velocity saturation: L Esat is 1.5 V at the shortest length and vsat sits near its upper bound, so rho stays below about 0.14 in the valid region. Its grid of rho therefore starts at 1e-4 instead of 0.01.
- Above 3 um on SG13G2, gm/Id falls in strong inversion faster than the model allows (mobility degradation and series resistance), and the gm error reaches 44 % to 48 %. Those lengths are valid only at low current densities, which the valid region records.

Sweep
-----

``kisaro size`` spans a grid of 200 by 200 points, rho logarithmic over the kit's range (0.01 to 10 on SKY130, 1e-4 to 10 on SG13G2) and the total width from 1 um to 5000 um. At each point the length follows from the current law at the drain current Po/1.2 V, and the constants between fitted lengths follow a monotone cubic in log L. A point is dropped and counted for each reason that holds:

==========  ===================================================================================
Reason      Dropped when
==========  ===================================================================================
length      the length lies outside the fitted lengths or the kit's legal range
width       the width lies below the kit's least finger width
valid       rho lies outside rho_min to rho_max of its length, or the current density outside
            the fit's range
headroom    at the ff corner, 85 C and 1.32 V, the CSA output level is less than the saturation
            voltages of the input device and the cascode plus 50 mV
==========  ===================================================================================

The CSA output level is the channel's. On SKY130 the DC feedback holds it at 0.43 of vdd, and on SG13G2 at 0.5 of vdd (``doc/channel_sg13g2.rst``, "Headroom"). On both kits the cascode is 20 um by 0.25 um, as in the channels.

The optimum is the kept point of least ENC_mfb. ``kisaro size`` fails when it lies on an edge of the rho or width grid, because the true optimum is then outside the grid. Otherwise it names the reasons that dropped a neighbour with a lower ENC_mfb as the bound that holds the optimum, or ``none``. The optimum is then drawn on the kit's grid as instances of at most 100 um, with fingers near the fit's finger width, and one ngspice operating point at the drawn size, found by a DC sweep at the drain current and an AC run at 1 MHz, gives the model's error in gm and Cgs.

Results
-------

``make size`` with the committed fits sizes both kits for the figures of the plan: 42 uW (35 uA), a 2 pF detector, 200 ns, Cf = 100 fF and a feedback resistor of 40 MOhm. The SKY130 column is from its run of 24 December 2026, and the SG13G2 column from its run of 25 December 2026, after the SG13G2 headroom took the channel's output level.

======================  ==========================  ==========================
Figure                  SKY130                      SG13G2
======================  ==========================  ==========================
rho                     0.083                       0.0072
W, L                    110.8 um, 0.245 um          260.9 um, 0.191 um
drawn                   2 x 6 fingers of 9.235 um   3 x 17 fingers of 5.115 um
Vgs at tt               0.499 V                     0.254 V
gm, Cgs, Cgd (model)    830 uS, 137 fF, 28 fF       985 uS, 172 fF, 115 fF
ENC_mfb                 96.8 e-                     81.7 e-
ENC_crrc                167.6 e-                    121.3 e-
efficiency              0.578                       0.674
bound                   none                        none
gm error at the drawn   +1.5 %                      -1.9 %
Cgs error at the drawn  -0.7 %                      +6.2 %
points dropped          length 31520, valid 13655,  length 31894, valid 20464,
                        headroom 6195               headroom 8378
======================  ==========================  ==========================

On SKY130 the optimum lies inside the kept region and nothing holds it. It is close to the channel's first input device (120 um by 0.25 um), which was sized without Kisaro, and the ENC surface is flat: ENC_mfb stays within 10 % of its least value over widths of 12 um to 670 um along the band of legal lengths (the grid of ``make size``). On SG13G2 nothing holds the optimum either. With the output at the input's Vgs and one follower, as the plan first had it, the headroom held it at 249.9 um by 0.161 um (81.8 e- of ENC_mfb, run of 24 December 2026), and with a plain output at Vgs a scratch run of that day put it at 14.2 um by 0.13 um with 204 e- of ENC_crrc, held by the length limit and the headroom.

.. figure:: figures/enc_map_sky130.png
   :width: 80%

   ENC_mfb over rho and width on SKY130 at 42 uW and 2 pF. The white band is the kept region, the star the optimum.

.. figure:: figures/enc_map_sg13g2.png
   :width: 80%

   The same on SG13G2, with the CSA output at half of vdd.

ENC_mfb and ENC_crrc cover the input device, the feedback and the detector only. The load, the cascode and the shaper of the channel add to the channel's ENC, which ``kisaro predict`` gives (see "Prediction").

The SKY130 channel
------------------

``make sizing`` sizes the SKY130 channel's input device for the channel as it is drawn: the drain power of its input branch, 38.8 uW (32.4 uA at tt, ``input_id_ua`` of ``kisaro predict`` on the schematic), the 2 pF detector, 200 ns, the feedback capacitor XCF of 117 fF (its value at tt in the same run) and a feedback current of 3.3 nA, the ``feedback_shot_na`` that the same run gives for the feedback transconductor. Its run of 24 December 2026 gave:

=======================  ==========================================
Figure                   SKY130 channel
=======================  ==========================================
rho                      0.0831
W, L                     101.7 um, 0.2475 um
drawn                    2 x 5 fingers of 10.175 um, L 0.25 um
Vgs at tt                0.499 V
gm, Cgs, Cgd (model)     766 uS, 126 fF, 26 fF
ENC_mfb                  125.0 e-
ENC_crrc                 186.5 e-
efficiency               0.670
bound                    none
gm error at the drawn    +1.5 %
Cgs error at the drawn   -0.8 %
=======================  ==========================================

ENC_mfb is higher than the 96.8 e- at 42 uW with the 40 MOhm resistor, because the transconductor's 3.3 nA of shot noise, 1.06e-27 A^2/Hz, is 2.6 times the resistor's parallel noise, and the power is lower. The schematic draws the device as the file says, two instances XM1A and XM1B of 50.875 um in 5 fingers, and ``tests/test_sizing_file.py`` compares the xschem netlist with the file and runs ``kisaro size`` again with the arguments of ``make sizing`` to check that the file is what they give now.

Prediction
----------

``kisaro predict`` puts the channel netlist into the fixture of ``benches/<kit>/predict.spice`` (the 2 pF detector, the load and a current source at ``in``) and runs one ngspice deck at the kit's typical corner and 27 C, or at the corner of a header file given with ``--header``: an operating point, a noise analysis from 1 kHz to 1 GHz at 50 points per decade that keeps the spectrum of every device on the input node, and the transient of a 1 fC charge in 10 ns, as the ``noise`` bench runs them. The input device is every MOS device whose gate is on ``in``, found in the flattened netlist, so the fingers of an extracted netlist count as one device.

The input device enters only through Kisaro's model. From the netlist the prediction takes the drawn width and length and, from the operating point, the total drain current. The model gives gm, Cgs and Cgd at that bias and the input-referred terms of "Noise at the input node", with Cin made of the model's Cgs and Cgd and every other capacitance on the input node read from the operating point: the detector, XCF, the terminals of the other devices and, on an extracted netlist, the wiring. Every other device of the channel enters through ngspice's noise of that device at the netlist's operating point, taken at the output as the noise analysis gives it. Its transfer to the output is the channel's own, so the load and cascode at the input drain are referred through the netlist's gm of the input device, the feedback devices sit in parallel at the input, and the shaper's devices are referred through the CSA's gain, each as the channel really does it. The prediction therefore tests the model of the input device, and nothing else.

Two shaper weightings are printed. ``enc_crrc_e`` weighs the input device's terms by the ideal CR-RC of ENC_crrc, with the channel's own peaking time taken from the 1 fC transient, and adds the other devices in quadrature. ``enc_shaper_e`` weighs them by the channel's own transfer from the input current to the output, the ratio of ngspice's output noise to its input-referred noise in the same run, and divides by the 1 fC amplitude as the ``noise`` bench does. The other devices cannot be put through the ideal CR-RC: referred to the input through the channel's transfer, which falls fast above the channel's band, the noise of the buffer and of the last pole grows without bound, while the ideal CR-RC falls only as the square of the frequency. The ``prediction`` row takes ``enc_crrc_e`` as ``enc_predicted_e``, as the plan sets it, and ``enc_error_pct`` is 100 |predicted - simulated| / simulated, with ngspice's ENC of the same run as ``enc_simulated_e``.

==========================================  ===========  ===========  ===========
Run, at tt with 1 pF                        simulated    crrc         shaper
==========================================  ===========  ===========  ===========
schematic, first 120 um device              262.2 e-     260.9 e-     265.7 e-
                                                         (0.51 %)     (1.33 %)
schematic, Kisaro's 101.75 um device        261.2 e-     260.2 e-     265.0 e-
                                                         (0.41 %)     (1.44 %)
extracted, Kisaro's 101.75 um device        269.6 e-     267.7 e-     275.2 e-
                                                         (0.68 %)     (2.08 %)
==========================================  ===========  ===========  ===========

The schematic rows are runs of ``kisaro predict`` on ``build/sky130/csa_shaper.spice`` of 24 December 2026, before and after the device was drawn from ``design/sky130/sizing.json``. The extracted row is the ``predict`` bench of the whole sign-off run of the same day. Through the channel's own transfer the model's input device gives 192.4 e- on the extracted netlist against ngspice's 184.3 e-, 4.4 % high. At the drawn size the model's gm lies 1.5 % above ngspice's and its Cgs 0.8 % below, so most of the excess lies in the model's drain noise factor at this bias. Through the ideal CR-RC the same terms give 181.6 e-, because an ideal CR-RC of the channel's peaking time passes 5.6 % less of them than the channel's own transfer does. The crrc weighting is thus closer partly by cancellation, and the shaper weighting is the fairer test of the model alone; both lie well inside 25 %. The terms beside ngspice's per-device noise are in the channel document.

The same run prints ``feedback_shot_na``, the shot-noise current 2qI that gives the noise of the other MOS devices on the input (the feedback transconductor's XT1 and XT5 and the start-up device XK1) at the ideal CR-RC's centre frequency, 1/(2 pi tau). It was 3.30 nA on the schematic and 3.56 nA on the extracted netlist. In a scratch run of the schematic that wrote each of the three devices' spectra, XT5 alone gave 2.9 nA of it, against its DC current of 1.7 nA, and XT1 0.25 nA to 0.4 nA from 100 kHz to 1 MHz.

Checks
------

``tests/test_model.py`` and ``tests/test_bound.py`` compare every formula at one point with a hand calculation: equations (1) and (2), the weak-inversion limit, the drain, gate, flicker and parallel noise, the CR-RC ENC, the bound and its least value below 1 Hz in their closed forms. ``tests/test_noise_ngspice.py`` simulates one device near each kit's optimum with 2 pF and 100 fF at its gate, biased through the 40 MOhm feedback resistor, and compares ngspice's equivalent input current with the model's. In its run of 24 December 2026 the model's ENC_crrc was 3.2 % above ngspice's on SKY130 and 2.6 % above on SG13G2, its ENC_mfb 1.8 % and 1.9 % above, and its input noise density within 7.6 % and 6.0 % from 1 kHz to 100 MHz; the test allows 6 % on the ENC. At 1 GHz the model's density is 33 % and 47 % higher, because ngspice's device has more than a quasi-static response there; a density 47 % higher above 100 MHz raises the ENC_crrc of a white series noise by 0.2 %. ``tests/test_fit.py`` refits 0.5 um on each kit and compares every constant with the committed file, recovers known constants from synthetic points, and tests the valid region and the product law. ``tests/test_predict.py`` tests ``enc_error_pct`` with predictions just past 25 % low and high, an exact one and garbled figures, the ENC of the other devices and of an input device with four times the model's noise power against a closed form, the ideal CR-RC against the closed form of white noise, the finding of the input side on small netlists of its own (``tests/cases/predict/``), missing and garbled runs, and one prediction of the schematic. ``tests/test_sweep.py`` and ``tests/test_cli.py`` test each reason to drop a point just inside and just past its limit, the choice of the optimum and its bound in both orders, the grid edges, the points where 1 Hz does not decide the bound (the cases of ``tests/cases/kisaro/flat_bound.txt``, just on each side of the condition), and bad input.

Weak points
-----------

- The model's largest errors are in gm: 7.4 % at 0.15 um and 8.1 % at 8 um on SKY130, and 44 % to 48 % above 3 um on SG13G2 in strong inversion (those points are dropped as invalid). At the two optima the drawn device's gm lies within 1.8 % and its Cgs within 6.7 % of ngspice.
- The ENC surface is flat near the optimum, and the constants change from one fitted length to the next, so the least ENC_mfb can sit a few grid steps inside a grid edge while the ENC still falls beyond it. With the width grid cut to 20 um to 60 um, the SKY130 optimum lay at 58.7 um and was not reported as an edge.
- Outside the fitted lengths the sweep estimates a dropped point's length from the end slope of the product law but holds the constants at their end values; such points are only used to decide whether a dropped neighbour would have been better.
- The headroom is checked at ff and 85 C only, with a fixed cascode and the CSA output at a fixed fraction of vdd. The gate leakage of SG13G2 and its gate resistance, which ngspice includes, are not in the model.
