Design review
=============

This table follows the project's first design review, the second review of the plan, the review of the first SKY130 layout, the review of the repaired channel with its output load, and the faults found in the landed tool and its documents. Each row gives the failing case, its severity, what the design does about it, and the test, run or pending row that checks it. Figures of the SKY130 channel come from the whole ``signoff run`` of CI unless a row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test, run or pending row
   * - 1
     - A pfet_01v8 load, mirror or reference cannot carry its current at ss, -40 C and 1.08 V, where its threshold is near 1.0 V.
     - high
     - Every PMOS of the channel is a pfet_01v8_lvt. The cascode and load gate voltages at ss_cold and 1.08 V are recorded in the channel document.
     - The ss_cold corner of every bench in ``signoff run``, and the recorded operating point.
   * - 2
     - The strong-inversion model puts the sizing optimum at the shortest length, where its gm is about three times too high, and a single device above 100 um has no model.
     - high
     - Kisaro joins equations (1) and (2) to the weak-inversion limit through a smoothed overdrive, fits its constants per length, drops points whose gm or Cgs error exceeds 10 %, fails on a grid edge, names the bound that holds the optimum and draws instances of at most 100 um (``doc/method.rst``). For the channel's own input branch (38.8 uW), feedback capacitor and feedback noise its SKY130 optimum is 101.7 um by 0.2475 um (``make sizing`` of 24 December 2026), and the channel draws it as two instances of 50.875 um from ``design/sky130/sizing.json``. The predicted ENC of the extracted channel at tt lies 0.62 % from ngspice's, with the model's own gm and Cgs.
     - ``tests/test_sweep.py``, ``tests/test_fit.py``, ``tests/test_noise_ngspice.py`` and ``tests/test_sizing_file.py``; the ``prediction`` row of ``signoff run``.
   * - 3
     - The SG13G2 CSA output sits at 0.15 V to 0.17 V at ff_hot, too low for the input device and its cascode.
     - high
     - On the SG13G2 schematic the feedback transconductor holds the CSA output at half of vdd, whatever the input's Vgs, so no follower is needed. The cascode node is set by a diode of the cascode's own length above an rppd resistor, 0.175 V at ss_cold to 0.273 V at ff_hot. Before the shaper was sized, the CSA alone gave at most 0.51 % INL and 63 dB to 80 dB of loop gain over the eight corners (0.43 % and 79.8 dB at ss_cold, 0.42 % and 65.6 dB at ff_hot). The PMOS cascode keeps no margin at ff_hot_lowvdd with +2 nA during 20 fC (``doc/channel_sg13g2.rst``, "Headroom").
     - The ``headroom``, ``csa_pulse`` and ``stb_csa`` benches of ``signoff/csa_shaper_sg13g2_records.toml`` and the inl row, on the schematic; pending row ``csa_shaper_sg13g2:*`` until the extracted netlist is signed off.
   * - 4
     - A poly resistor with a MIM capacitor spreads the peaking time by 1.70 or more, more than the 150 ns to 250 ns window allows.
     - high
     - Replaced by findings 8 and 9 of the review of the first layout, which found that xhigh_po looks noiseless and free of drift only in ngspice. The differentiator and the integrating capacitor in the amplifier's feedback use MIM; the pole behind the amplifier uses high_po with an NMOS capacitor (finding 9 of that review, and finding 14 of the review of the repaired channel). No trim is used. On SG13G2 all three time constants use rppd with cmim, and the schematic's peaking time spans 153.4 ns to 244.1 ns over the eight corners and both loads.
     - The peaking row at the five corners and at the three crossing corners.
   * - 5
     - Every bench starts from an operating point, which finds the working state of a self-biased reference even without a start-up circuit.
     - high
     - A startup bench ramps vdd from 0 V with ``uic`` in 1 us and in 1 ms, and the ``no_startup`` fault removes the start-up device XS1.
     - The startup row at every corner, the ``no_startup_sky130`` fault entry, and one run at ff, 85 C and 1.08 V in the channel document.
   * - 6
     - Supply and PTAT current raise the power at ff_hot by 44 % to 75 %, depending on the reference.
     - medium
     - A weak-inversion PTAT reference with high_po. The power is 55.0 uW at tt and 92.8 uW at ff_hot in the extracted netlist.
     - The power row at ff_hot and ff_cold.
   * - 7
     - The wildcard row ``csa_shaper_sky130:*`` hides a regression of any row already met.
     - medium
     - After the first whole run the wildcard is replaced by one row for each item that still fails.
     - ``signoff/pending`` and the lock check of ``signoff run``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test, run or pending row
   * - 1
     - The crossings of the ranges are run with the ``op`` bench only, which measures power alone, so gain, peaking time, INL and ENC are never judged there.
     - high
     - The crossings are corners of the project's configuration (``ss_lowpass_cold``, ``ff_highpass_hot`` and ``ff_hot_lowvdd``), so every bench and every row runs there on the extracted netlist.
     - ``signoff run`` at those three corners.
   * - 2
     - On SG13G2 the follower lifts the cascode node by one more Vgs, which at ss_cold and 1.08 V leaves too little for the PMOS load during a 20 fC pulse.
     - high
     - Not built yet. The SG13G2 design must budget the cascode node at ss_cold with the follower and the full 200 mV swing, and check the CSA's INL there as well as at ff_hot, before it chooses between the follower and the headroom bound.
     - Pending row ``csa_shaper_sg13g2:*``.
   * - 3
     - The ``no_startup`` fault could fail its row only because a reading of the removed device is missing.
     - high
     - The startup bench reads node voltages only: ``vptat`` (the reference current times the high_po resistor), the CSA output ``co`` and the start-up gate ``st``. None of them belongs to the removed device, so in the fault every value is still printed. In the fault run of ``signoff run`` the reference stays dead at ss_cold, ss_lowpass_cold and ff_cold, where ``vptat`` ends below 5 uV against a window of 40 mV to 120 mV, which fails the row. At the warmer corners the reference starts without the device in this bench, so the fault is caught at the cold corners only.
     - The ``no_startup_sky130`` fault entry.
   * - 4
     - A signed prediction error passes however far Kisaro predicts too low.
     - high
     - ``enc_error_pct`` of the ``predict`` bench is 100 times the magnitude of the difference between the predicted and the simulated ENC, over the simulated ENC. It is 0.68 % at tt in the sign-off run of 24 December 2026.
     - ``tests/test_predict.py``: predictions just past 25 % low and 25 % high, an exact one and garbled figures; the ``prediction`` row.

Review of the first layout
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test, run or pending row
   * - 8
     - The kit's xhigh_po is noiseless and drift-free in ngspice, because its body is a resistor whose value depends on its own voltage. The channel passed its sign-off only through that.
     - high
     - No xhigh_po in the channel. Every resistor is high_po, whose model carries thermal noise and a temperature coefficient in ngspice. The bias filters use long high_po resistors with MOS capacitors.
     - ``tests/test_resistors.py``, which runs ``kisaro.bench.resistors`` on every resistor model of the schematic netlist and on xhigh_po_0p35 in ``tests/cases/resistors/``, which it must reject; ``tests/test_schematics.py`` for the absence of xhigh_po.
   * - 9
     - No nominal peaking time fits the window when both the differentiator and the integrator use MIM capacitors.
     - high
     - Only the floating capacitors are MIM: the differentiator's and the integrating capacitor across the amplifier's gain resistor. The pole behind the amplifier uses an NMOS capacitor biased at 0.84 V to 1.03 V, and a buffer drives ``out`` (finding 14 below). The resistor lengths are set from the extracted netlist; the peaking time spans 152.1 ns to 244.3 ns over the eight corners with 0.2 pF to 2 pF.
     - The peaking row at the five locked corners and the three crossing corners in ``signoff run``.
   * - 10
     - The shaper resistors' real noise takes the ENC margin.
     - medium
     - The differentiator is 1 pF of MIM with 132 um of 0.69 um high_po, and most of the input current comes through a resistor, which is quieter than the PMOS load. In the sign-off run of 25 December 2026, the ENC is at most 331.6 e- (ss_hot with 0.2 pF), which meets the 350 e- row. It misses the 300 e- aimed at for margin at the four 85 C corners: ss_hot (330.2 e- with 1 pF), ff_hot_lowvdd (328.3 e-), ff_hot (304.6 e-) and ff_highpass_hot (303.4 e-).
     - The enc row at every corner; the per-device noise shares at tt in the channel document.
   * - 11
     - The shaper amplifier has too little phase margin, and nothing would catch a loss.
     - medium
     - The amplifier is compensated by a 9 um by 9 um MIM capacitor with a nulling resistor, and a lead capacitor across the gain resistor cancels the pole at the virtual ground. The margin is 65.1 to 77.5 degrees over the eight corners and the three loads on the extracted netlist.
     - The ``stb`` bench and the ``phase_margin`` row with its ``[[goal]]``, both at least 50 degrees, and the ``half_cc_sky130`` fault, which fails the row.
   * - 12
     - The feedback saturates at about 0.5 nA, so detector leakage and high rates push the CSA out of its range.
     - medium
     - The DC feedback is a current-limited transconductor of the Krummenacher type: a PMOS pair with a PTAT tail of 2.1 nA at ss_cold, whose slow side returns its current through a held NMOS mirror. It carries leakage of either sign up to the tail current, while its small-signal resistance keeps the CSA's decay at 29 to 41 peaking times. On the extracted netlist the gain moves by at most 0.69 % from -2 nA to +2 nA, the tenth of ten 20 fC charges at 50 kHz lies within 0.83 % of the first, and the feedback raised the ENC by 6 e- to 11 e- when it replaced the subthreshold device. The start-up device XK1 is 16 um long and carries at most 3.0 pA with 2 nA of leakage (``startup_device`` bench on the schematic, recorded in the channel document).
     - The ``leakage``, ``feedback`` and ``rate`` benches with the rows ``leakage_gain``, ``feedback_time`` and ``rate`` and their ``[[goal]]`` entries, and the ``low_feedback_limit_sky130`` fault, which fails ``leakage_gain``.
   * - 13
     - The PMOS cascode is close to the triode edge at a crossing.
     - medium
     - XM3 and XM4 carry only about 3 uA, and the diode XC4 sets the drain voltage of XM4 so that XM3 keeps 116 mV above its saturation voltage during 20 fC at ss_lowpass_cold.
     - A schematic transient at ss_lowpass_cold, recorded in the channel document; the inl row at that corner in ``signoff run``.
   * - 14
     - The layout script repeats every device of the circuit source in its own table, so a change of the circuit reaches the layout only through an LVS failure.
     - low
     - The layout script reads every device's model, size and nets from the schematic netlist and keeps only the placement. ``make layout`` stops and names a device of the netlist without a place, a placed device that the netlist lacks, and a garbled netlist line.
     - ``tests/test_layout_netlist.py``, which runs Magic on the layout script with an added, a removed and a cut device and with a renamed net of the script's channel order, and the reader on a small two-cell netlist with sixteen kinds of garbled line; LVS in ``signoff run``.

Review of the repaired channel and of the output load
-----------------------------------------------------

The figures come from the whole ``signoff run`` of 24 December 2026 on the extracted netlist, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test, run or pending row
   * - 14
     - The last integrating pole was the bench's ideal 1 pF load, so the gain and the peaking time moved with what the block drives, and 2 pF failed the gain row.
     - high
     - Every pole is set by a kit capacitor inside the block: XCD and XCL (MIM) and XC3 (NMOS capacitor), and a buffer with an active fall drives ``out``. At tt the gain is 8.77, 8.80 and 8.82 mV/fC and the peaking time of 10 fC 194.5, 196.2 and 198.9 ns with 0.2, 1 and 2 pF.
     - The rows ``enc_load``, ``gain_load``, ``peaking_load`` and ``inl_load`` at 0.2 pF and 2 pF at every corner; ``load_peaking`` (1.38 %, at most 5 %) with its ``[[goal]]``; the ``no_buffer_sky130`` fault, which takes ``out`` from ``n3`` and fails ``load_peaking`` with 14.2 %; ``tests/test_measure_load.py``.
   * - 15
     - The input branch follows the supply, so a supply step reaches the output.
     - medium
     - None in this channel. The specification names no supply rejection, so the datasheet gives it: in the run that ``doc/datasheet_sky130.md`` copies, on the extracted netlist, a 1 mV step of the supply moves the output by 0.66 mV in the signal's direction at tt, as much as 478 e- on the input, and by 0.92 mV (670 e-) at ff_hot_lowvdd.
     - The ``supply`` bench with ``python3 -m kisaro.bench.measure supply`` and ``tests/test_measure_supply.py``; "Supply step" in ``doc/datasheet_sky130.md``.
   * - 16
     - The extraction holds no wire resistance.
     - low
     - CI keeps the capacitive extraction. The noise, pulse and stb benches were run once with ``parasitics = "rc"`` at tt and at the worst corner of each of their rows, outside CI, through ``signoff/csa_shaper_sky130_rc.toml``.
     - The figures beside CI's in the channel document ("Wire resistance").
   * - 17
     - The worst ENC is at the smallest load, because the buffer's noise is bounded only by its gm over the load.
     - high
     - The MIM capacitor XCO (22 um by 22 um) at ``out`` bounds the buffer's noise bandwidth. The ENC at ss_hot is 331.6, 330.2 and 329.7 e- with 0.2, 1 and 2 pF in the sign-off run of 25 December 2026, and the buffer takes 5.0 % of the output noise power at tt.
     - The ``enc`` row and ``enc_load`` at 0.2 pF and 2 pF at every corner; the ``noise_shares`` bench of ``signoff/csa_shaper_sky130_records.toml``.
   * - 18
     - A plain follower still puts the load into the peaking time.
     - high
     - The buffer's sink is coupled to the follower's drain by XCX, a local loop of 9 dB to 13 dB in its flat band that divides the output resistance and gives an active fall. The loop's phase margin is 56.8 to 69.8 degrees over the corners and loads at its high crossing, and at least 103.8 degrees at its low one (row 23).
     - ``load_peaking`` and ``peaking_load``; the ``stb_buffer`` bench with the row ``buffer_margin`` and its ``[[goal]]``; a closed-form value of the loop gain at tt in the ``buffer_op`` bench (12.15 dB against a greatest loop gain of 11.82 dB by ``stb_buffer`` on the schematic, ``signoff sim --schematic`` of 24 December 2026).
   * - 19
     - An NMOS capacitor at the output's level is not flat over a pulse.
     - high
     - XC3 sits at ``n3``, the amplifier output's level of 0.84 V to 1.03 V, and moves by 2.3 % to 6.6 % at the bottom of a 20 fC pulse (``mos_cap`` bench on the schematic). The output's level carries no capacitor but the MIM capacitor XCO.
     - The ``peaking``, ``peaking_load``, ``inl`` and ``inl_load`` rows; the INL is at most 0.60 % (ss_lowpass_cold, 2 pF).
   * - 20
     - A follower slews at 2 pF on the cold slow corners.
     - medium
     - The sink's current rises on the falling edge through XCX. The buffer carries 2.89 uA at ss_cold and 3.93 uA at ss_lowpass_cold (``buffer_op`` bench on the schematic), and the INL with 2 pF is 0.15 % at ss_cold and 0.60 % at ss_lowpass_cold. The power at ff_hot is 87.6 uW.
     - ``inl_load`` at 2 pF at every corner; the ``power`` row.

Faults found in the landed tool
-------------------------------

These faults were found by running the tool as it had landed and by reading its benches and documents.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test, run or pending row
   * - 21
     - With a feedback element of almost no noise (``kisaro size --kit sky130 --power 42u --cdet 2p --tpeak 205n --feedback-current 1e-18``), the bound was set by its grid's lowest frequency of 1 Hz, and ``kisaro size`` reported a device of 1574 um with 5.8 e- of ENC_mfb without a word (run at d156894).
     - high
     - At each kept point Kisaro also computes the least bound, with the parallel noise alone below 1 Hz, and counts the point as decided where it lies within 1 % of the bound. ``kisaro size`` fails when an undecided point is the optimum or could beat it, and names that point's parallel noise and 1/f term at 1 Hz (see the method document, "Figures of merit").
     - The cases of ``tests/cases/kisaro/flat_bound.txt`` in ``tests/test_cli.py`` (the case above, 2.6e-16 A and 2.8e-16 A on each side of the condition), and ``tests/test_bound.py`` and ``tests/test_sweep.py`` for the least bound, the 1 % limit and the choice of the point named.
   * - 22
     - ``--feedback-current 0`` gave the output of no option, because the command line took a zero current as absent and put in the 40 MOhm resistor.
     - medium
     - Only an absent option gives the resistor. A zero current is a noiseless feedback element, which goes to the check of row 21, so without detector leakage ``kisaro size`` fails with a parallel noise of 0.
     - Two cases of ``tests/cases/kisaro/flat_bound.txt``: without leakage the run fails, and with ``--leakage 1n`` the parallel noise at 1 Hz is 2q times 1 nA alone.
   * - 23
     - ``stb_buffer`` swept from 300 kHz, so the buffer loop's crossing near 25 kHz was judged only by a closed-form estimate, and the ``buffer_margin`` row did not see it.
     - medium
     - ``kisaro.bench.stb`` measures every crossing of unit loop gain and gives the least margin as ``pm_deg``, with each crossing's frequency and margin. It fails when the loop gain never exceeds 1, is still at least 1 at the sweep's end, or is at least 1 at its start without being flat over the first decade, where a crossing may lie below the sweep. Both stb benches sweep from 1 Hz. In the whole ``signoff run`` of 24 December 2026 the low crossing lies at 15.6 kHz to 38.6 kHz with 103.8 to 111.1 degrees, and the high one at 5.9 MHz to 12.7 MHz with 56.8 to 69.8 degrees, which the row takes at every corner and load.
     - The ``buffer_margin`` row; ``tests/test_stb.py``, with two crossings of unequal margins in both orders, a crossing at each edge of the sweep, a loop without a crossing, the flatness limits just inside and past, and an ngspice loop with a coupling capacitor whose two crossings matched the closed form within 0.04 degree and 0.05 % in its run of 24 December 2026 (the test allows 0.5 degree and 2 %); both crossings at every corner and load in the channel document ("Stability").
   * - 24
     - The documents did not name the charge pulse of the peaking time, and a shorter pulse peaks earlier.
     - low
     - The datasheet and channel documents name the 10 ns rectangular pulse.
     - None, a change of words.
   * - 25
     - The pulse bench timed 10 fC only, and 1 fC peaked in 149.7 ns at ff_cold with 0.2 pF.
     - high
     - XCD grew to 22.4 um square, centring the span at 151.2 ns to 248.4 ns.
     - The ``peaking_charge`` row.
