Design review
=============

This table follows the project's first design review, the second review of the plan and the review of the first SKY130 layout. Each row gives the failing case, its severity, what the design does about it, and the test, run or pending row that checks it. Figures of the SKY130 channel come from the whole ``signoff run`` of CI unless a row says otherwise.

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
     - Kisaro joins equations (1) and (2) to the weak-inversion limit through a smoothed overdrive, fits its constants per length, drops points whose gm or Cgs error exceeds 10 %, fails on a grid edge, names the bound that holds the optimum and draws instances of at most 100 um (``doc/method.rst``). Its SKY130 optimum at 42 uW is 110.8 um by 0.245 um (``make size`` of 24 December 2026); the channel's input device is still the hand-sized 120 um by 0.25 um, drawn as two instances of 60 um.
     - ``tests/test_sweep.py``, ``tests/test_fit.py`` and ``tests/test_noise_ngspice.py``; pending rows ``kisaro:sizing:sky130`` and ``csa_shaper_sky130:spec:prediction``.
   * - 3
     - The SG13G2 CSA output sits at 0.15 V to 0.17 V at ff_hot, too low for the input device and its cascode.
     - high
     - Not built yet. The SG13G2 channel comes in a later issue.
     - Pending row ``csa_shaper_sg13g2:*``.
   * - 4
     - A poly resistor with a MIM capacitor spreads the peaking time by 1.70 or more, more than the 150 ns to 250 ns window allows.
     - high
     - Replaced by findings 8 and 9 of the review of the first layout, which found that xhigh_po looks noiseless and free of drift only in ngspice. Only the differentiator uses a MIM capacitor; both integrating poles use high_po with an NMOS capacitor or the fixed 1 pF load. No trim is used.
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
     - Not built yet. ``enc_error_pct`` must be defined as 100 times the magnitude of the difference between the predicted and the simulated ENC, over the simulated ENC, and tested with predictions just past 25 % low and 25 % high.
     - Pending row ``csa_shaper_sky130:spec:prediction``.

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
     - Only the differentiator's capacitor is MIM. The first integrating pole uses an NMOS capacitor biased at 0.84 V to 1.03 V, and a source follower separates it from the second pole, high_po into the 1 pF load. The resistor lengths are set from the extracted netlist; the peaking time spans 158.4 ns to 240.7 ns over the eight corners.
     - The peaking row at the five locked corners and the three crossing corners in ``signoff run``.
   * - 10
     - The shaper resistors' real noise takes the ENC margin.
     - medium
     - The differentiator is 1 pF of MIM with 158 um of 0.69 um high_po, and most of the input current comes through a resistor, which is quieter than the PMOS load. The ENC is at most 336.4 e- (ss_hot), which meets the 350 e- row. It misses the 300 e- aimed at for margin at the four 85 C corners: ss_hot (336.4 e-), ff_hot_lowvdd (329.1 e-), ff_highpass_hot (309.7 e-) and ff_hot (305.0 e-).
     - The enc row at every corner; the per-device noise shares at tt in the channel document.
   * - 11
     - The shaper amplifier has too little phase margin, and nothing would catch a loss.
     - medium
     - The amplifier is compensated by a 9 um by 9 um MIM capacitor with a nulling resistor, and a lead capacitor across the gain resistor cancels the pole at the virtual ground. The margin is 52.1 to 64.9 degrees over the eight corners on the extracted netlist.
     - The ``stb`` bench and the ``phase_margin`` row with its ``[[goal]]``, both at least 50 degrees, and the ``half_cc_sky130`` fault, which fails the row.
   * - 12
     - The feedback saturates at about 0.5 nA, so detector leakage and high rates push the CSA out of its range.
     - medium
     - The DC feedback is a current-limited transconductor of the Krummenacher type: a PMOS pair with a PTAT tail of 2.1 nA at ss_cold, whose slow side returns its current through a held NMOS mirror. It carries leakage of either sign up to the tail current, while its small-signal resistance keeps the CSA's decay at 28 to 42 peaking times. On the extracted netlist the gain moves by at most 0.72 % from -2 nA to +2 nA, the tenth of ten 20 fC charges at 50 kHz lies within 0.80 % of the first, and the ENC rose by 6 e- to 11 e- (336.4 e- at ss_hot). The start-up device XK1 is 16 um long and carries at most 3 pA with 2 nA of leakage (schematic run of a scratch deck, recorded in the channel document).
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
