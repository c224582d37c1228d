Design review
=============

This table follows the project's first design review and the second review of the plan. Each row gives the failing case, its severity, what the design does about it, and the test, run or pending row that covers it. Figures of the SKY130 channel come from the whole ``signoff run`` of CI unless a row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 34 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A pfet_01v8 load, mirror or reference cannot carry its current at ss, -40 C and 1.08 V, where its threshold is near 1.0 V.
     - high
     - Every PMOS of the channel is a pfet_01v8_lvt. The cascode and load gate voltages at ss_cold and 1.08 V are recorded in the channel document.
     - The ss_cold corner of every bench in ``signoff run``, and the recorded operating point.
   * - 2
     - The strong-inversion model puts the sizing optimum at the shortest length, where its gm is about three times too high, and a single device above 100 um has no model.
     - high
     - The input device is sized from a hand calculation at its operating point in weak to moderate inversion and drawn as three instances of 100 um. Kisaro's model, validity limits and sweep are not built yet.
     - Pending rows ``kisaro:fit:sky130``, ``kisaro:bound``, ``kisaro:sweep``, ``kisaro:sizing:sky130`` and ``csa_shaper_sky130:spec:prediction``.
   * - 3
     - The SG13G2 CSA output sits at 0.15 V to 0.17 V at ff_hot, too low for the input device and its cascode.
     - high
     - Not built yet. The SG13G2 channel comes in a later issue.
     - Pending row ``csa_shaper_sg13g2:*``.
   * - 4
     - A poly resistor with a MIM capacitor spreads the peaking time by 1.70 or more, more than the 150 ns to 250 ns window allows.
     - high
     - The output pole uses xhigh_po with an nfet MOS capacitor in strong inversion. The differentiator and the integrator capacitors are floating and stay MIM, so the spread is only partly reduced. No trim is used.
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
     - Covered by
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
     - Not built yet. ``enc_error_pct`` must be defined as 100 |predicted - simulated| / simulated, and tested with predictions just past 25 % low and 25 % high.
     - Pending row ``csa_shaper_sky130:spec:prediction``.
