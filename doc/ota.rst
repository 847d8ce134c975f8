=====================================
Integrator OTA, ota1 and ota2
=====================================

1 Design
========

Both integrators of mod2 use one fully differential folded-cascode OTA, sized separately for each stage by ``tumsize size ota``. The input pair is PMOS (M1, M2) in a well of its own tied to the tail, laid out as dummy, A, B, B, A, dummy inside a closed ptap guard ring. The fold nodes are fed by NMOS sinks and cascodes, and the outputs are pulled up by PMOS sources and cascodes. The tail is cascoded. The gate voltages of the mirrors and cascodes come from the bias cell (doc/bias.rst), which feeds both OTAs, and each of its mirror references carries a cascode biased like the branch it copies, so the reference sees the drain voltage of its copies.

The common mode is held by two PMOS differential pairs (MF1 to MF4), each comparing one output with VCM. The pairs sit in wells tied to their own sources, so the body effect does not skew them, and their VCM sides feed a cascoded NMOS diode (MFL, MFLC) that drives half of each sink (MQ1, MQ2). The CMFB is continuous, so the ``.op`` and ``.ac`` benches find a defined operating point without a preset.

Each output carries a cap_cmim to VSS inside the cell (CL1, CL2): 200 fF in ota1 (11.49 um square) and 100 fF in ota2 (8.11 um square), from own_load_ff in specs/motion_adc.toml. While an integrator holds, its summing nodes float, and each output sees only its feedback capacitor in series with the summing node's parasitic: the least load of the modulator, where the common-mode loop of the bare ota2 rang on at about 110 ns, and the forced runs of the sndr bench refused every time-point setting until the comparator was kept as its load (doc/mod2.rst, section 6.1). The own load makes the output the common-mode loop's dominant pole whatever the modulator puts beside it (plan, section 4.1), and the sizing counts it in the settling constant. On the schematics (private decks of benches/hold.sp, 4 fC kick), the bare ota1 rang for about 700 ns and the bare ota2 for 270 to 300 ns; with 80 fF on ota1, a second overshoot of 0.6 to 1.4 mV remained, and 200 fF took it below 0.01 mV. ota2 needs less, since Ci2 is half of Ci1, and its own load also takes the comparator's kick (doc/comparator.rst).

The ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.3 V and ground, VSS also ties the substrate
   * - INP, INN
     - input
     - summing nodes; a rise of INP raises OUTP
   * - OUTP, OUTN
     - output
     - integrator outputs, common mode at VCM
   * - VCM
     - input
     - common-mode reference, VDD / 2
   * - VBN, VBP
     - input
     - gates of the NMOS sinks and of the PMOS sources, one mirror unit a finger
   * - VCN, VCP
     - input
     - gates of the NMOS and PMOS cascodes

2 Sizing
========

Currents are counted in mirror units. Both OTAs share one unit, one eighth of the slew current of ota1 (0.144 uA), so that one set of gate voltages biases both. Each input device, top source and sink of an OTA takes as many units as come nearest its slew current (8 for ota1 and 5 for ota2, whose slew current is 0.72 uA against the 0.75 uA asked), the tail twice that, and each CMFB pair 2, so ota1 draws 36 units and ota2 24. The sizing refuses a slew current whose units, with 8 % for the spread of the mirror chain under mismatch, exceed the budget of the stage.

Every finger width comes from the grid of the gm/ID tables (0.3, 0.5, 1, 2 and 4 um), and devices scale by finger count only. The rules are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Devices
     - Length
     - Rule
   * - NMOS mirror (MS, and MB1, MB2 of the bias)
     - 8 um
     - finger width nearest gm/ID 10 at one unit
   * - PMOS mirror (MT, MP, MFT, and MB3 of the bias)
     - 4 um
     - finger width nearest gm/ID 10 at one unit
   * - References (MB1, MB2, MB3 of the bias)
     - as their mirror
     - two branches of two unit fingers in series: one unit on four times the gate area
   * - CMFB sink family (MQ, MFL)
     - 4 um
     - finger width nearest gm/ID 10 at one unit
   * - Input pair
     - 1 um
     - fewest fingers (even) within 1 of gm/ID 15
   * - NMOS cascodes (MC, MFLC, and MB1C, MB2C of the bias)
     - 4 um
     - one unit a finger, finger width nearest gm/ID 17
   * - PMOS cascodes (MCP, MTC, and MB3C of the bias)
     - 1 um
     - one unit a finger, finger width nearest gm/ID 16
   * - CMFB pairs
     - grid
     - 0.3 um finger, longest length whose VSG leaves 0.45 V across the tail
   * - Cascode-bias diodes (MB4, MB6 of the bias)
     - 8 um or more
     - the diode whose VGS at its leg current puts the sink drain at 0.22 V and the top source drain 0.30 V below VDD

The current of each half-width leg that feeds a cascode-bias diode is read from the table column of its own finger width, at the gate voltage of the composite reference and at its own drain voltage, since a 0.5 um finger carries 13 % more current for each um than the 1 um reference finger at the same VGS. The prediction check (``tumsize predict``) holds the gm and gds that the sizing uses, and the GBW, to an ngspice operating point and ``.ac`` of the sized netlist at tt within 15 % (design review D9).

3 Characterisation
==================

The figures below were printed by benches/ota.sp in the ``signoff run signoff/mod2.toml`` of ``.ci/run`` on a clean clone of commit 0c8c6e6, on the netlists of the own extraction with merged fingers (doc/extraction.rst), and read from ``build/signoff/mod2/spec/ota/*/run.log``. Gain is read at 1 Hz, GBW is the unity-gain frequency of the open-loop gain in the integrator's load, and the phase margin is that of the loop gain through the feedback capacitor. The gain at a swing point is the lower of the gains with both outputs held that far above and below VDD / 2: 0.66 V is the larger integrator peak of the plan at -3 dBFS, 0.8 V the most that the swing row lets an integrator use, and 1.0 V the range that the plan first asked of the OTA. One bias cell feeds both OTAs, so its corner and its mismatch move their currents, and the current in the table is the OTA's own. The bias cell drew 2.51, 2.37, 2.18 and 2.99 uA at tt, ss_hot, ss_cold and ff_hot, VCM divider included.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Gain dB
     - GBW MHz
     - PM deg
     - Current uA
     - Gain at 0.66 V dB
     - Gain at 0.8 V dB
     - Gain at 1.0 V dB
   * - tt
     - ota1
     - 87.8
     - 6.57
     - 69.3
     - 5.29
     - 81.6
     - 75.5
     - 63.7
   * - tt
     - ota2
     - 88.3
     - 6.55
     - 73.6
     - 3.53
     - 82.2
     - 76.1
     - 64.2
   * - ss_hot
     - ota1
     - 85.8
     - 5.83
     - 70.6
     - 5.57
     - 77.9
     - 69.9
     - 45.0
   * - ss_hot
     - ota2
     - 86.2
     - 5.78
     - 74.7
     - 3.71
     - 78.4
     - 70.4
     - 45.5
   * - ss_cold
     - ota1
     - 89.0
     - 6.05
     - 69.1
     - 4.05
     - 80.3
     - 71.8
     - 60.5
   * - ss_cold
     - ota2
     - 89.5
     - 6.04
     - 73.3
     - 2.70
     - 80.8
     - 72.3
     - 61.1
   * - ff_hot
     - ota1
     - 85.9
     - 7.31
     - 69.2
     - 7.35
     - 79.1
     - 72.0
     - 49.0
   * - ff_hot
     - ota2
     - 86.4
     - 7.28
     - 73.6
     - 4.90
     - 79.6
     - 72.6
     - 49.5

The mismatch figures of the same run are listed in the following table, as the least and greatest over 8 samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Gain dB
     - Gain at 0.66 V dB
     - Gain at 0.8 V dB
     - Current uA
     - Output offset mV
   * - tt
     - ota1
     - 87.5 to 88.7
     - 77.0 to 84.0
     - 68.0 to 81.8
     - 4.96 to 5.28
     - 0.50 to 6.33
   * - tt
     - ota2
     - 88.0 to 89.1
     - 76.1 to 84.8
     - 69.2 to 82.6
     - 3.34 to 3.54
     - 0.23 to 6.74
   * - ss_hot
     - ota1
     - 85.4 to 86.8
     - 75.5 to 80.9
     - 66.8 to 72.6
     - 5.29 to 5.56
     - 0.47 to 6.40
   * - ss_hot
     - ota2
     - 85.8 to 87.2
     - 75.2 to 81.8
     - 66.9 to 78.2
     - 3.55 to 3.72
     - 0.19 to 6.83

The own rows hold the gain at 0.8 V to at least 60 dB and at 0.66 V to at least 70 dB, at every corner and in the samples at tt and at ss_hot, and all of them were met in this run (least 66.8 and 75.2 dB, both at ss_hot). The OTAs now share one mirror unit of 0.144 uA, so ota2 runs 5 units a side instead of 8 units of 0.094 uA, and its gain at every swing point went up against the run of commit 4542fd2 (75.3 to 78.4 dB at 0.66 V at ss_hot). In the clean-clone CI run of commit 7094332, whose bias cell had single-finger PMOS references, the unit spread so far under mismatch that ota1 drew 6.02 uA in one ss_hot sample and its gain at 0.66 V fell to 69.5 dB. The composite references of commit 0c8c6e6 narrowed the ota1 current over the ss_hot samples to 5.29 to 5.56 uA. The currents stay inside the budgets of 6 and 4 uA. A merged instance draws its mismatch once for the whole device where Magic's netlist draws it once a finger, so single samples differ from those of the runs on Magic's netlists, and the spread is the same in distribution only. On Magic's netlists, in the clean-clone CI run of commit 315d93e, the gain at 0.8 V at tt fell to 65.6 dB under mismatch.

The own loads of issue 22 (section 1) lower the GBW in the integrator's load: in the ``signoff run signoff/mod2.toml`` on the working tree of commit 008dbfa (issue 22), on the extracted netlists, ota1 and ota2 read 4.33 and 4.63 MHz at tt and 3.61 and 3.87 MHz at ss_hot, with phase margins of 75.8 to 79.5 deg over the corners, against the figures of the table above. The sizing counts the loads in its settling constant, and its check against the 0.22 us target passed.

benches/hold.sp holds each OTA with its integrator's feedback capacitor, the 20 fF of its summing node and its own load, and kicks its output common mode by 4 fC, up at 0.3 us and down at 1.1 us; ``python3 -m tumsize.hold`` reads the traces. In the same run, on the extracted netlists, the common mode was back within 10 mV of its final value 81 ns (ota1) and 146 ns (ota2) after the kick at tt and at most 166 ns at ss_hot, the largest excursion after the second crossing of the final value was at most 0.06 mV, and the final value lay 5.4 to 7.2 mV above VCM over the corners. In the 8 samples at tt the settling took 141 to 150 ns, the second overshoot at most 0.06 mV, and the final value lay at most 63.0 mV from VCM. The own rows (300 ns, 1 mV and 200 mV, at every corner and in the samples) were met. tests/test_hold.py holds the reading of the traces to hand calculations: an exponential settles at the kick's length plus tau times ln(amplitude / 10 mV), and a damped cosine's second overshoot is its crest one period on.

4 Limits
========

The gain of at least 70 dB across +-1.0 V on each output, which the plan asks of the OTA, is not met, and this CMFB cannot meet it at 3.3 V. The common-mode sense gain is the sum of the transconductances of the two pairs, one at +dV and one at -dV from balance, and it falls to nothing once a pair steers fully. From there on, any current imbalance moves the output common mode until one output stack runs out of headroom, and mismatch supplies that imbalance.

A PMOS pair steers fully when the device that faces the rising output reaches its threshold while the VCM-side device carries the whole tail, so its range is VSG(whole tail) - Vth. The tail node then sits at VCM + VSG(whole tail), and the tail source needs about 0.2 V to stay a current source, so the range is at most VDD - VCM - 0.2 V - Vth. Source degeneration does not help, since its drop raises the same tail node. With Vth near 0.63 V (a square-law fit to the points of the sg13_hv_pmos table that ``make lut`` builds in the clean-clone CI run of commit 315d93e, for the CMFB device, 0.3 um finger and 10 um length, at tt and 27 C: VSG 1.18 V at one unit and 1.41 V at two), the range ends near 0.82 V from VCM at tt, and lower at ss_hot, where VSG at the whole tail is 1.53 V. A range of 1.0 V needs another kind of common-mode sense, switched-capacitor for instance, and the continuous CMFB is a choice of the plan, so the 1.0 V target stays open (design review D1).

The integrators use at most 0.66 V at -3 dBFS, where the gain stayed at least 75.2 dB over the corners and the mismatch samples of the run above, and the swing row holds them to 0.8 V.

The references of the mirrors, in the bias cell, are four unit fingers each, two in series on each of two branches. Single-finger references set the current spread under mismatch: in the clean-clone CI run of commit 2c5a669, ota2 drew 4.13 uA, bias included, in one of 8 samples, above its budget of 4 uA (design review D4).

Since the OTAs take their gate voltages from the bias cell, Magic's netlist holds 130 devices for ota1 and 96 for ota2, against 24 in each schematic, and the own extraction merges them to 22 (the two shorted dummies left out), as counted by tests/test_extraction_compare.py in the clean-clone CI run of commit 0c8c6e6. The layouts take 12061 and 9188 um2 in the run of commit 0c8c6e6, against the 3000 um2 for each OTA that the plan estimates (design review D5). One run of the ota bench at tt, with fourteen OTA copies, took 65.7 s on one core on Magic's netlists, 15.5 s on the merged ones and 13.6 s on the schematic netlists, timed once at commit 32e49c1. In the same timing runs the schematic netlists gave a GBW of 7.70 and 8.02 MHz and a phase margin of 74.5 and 76.9 deg, against 6.29 and 5.93 MHz and 69.5 and 72.8 deg on the merged ones, so extraction costs a fifth to a quarter of the GBW and 4 to 5 deg of phase margin.
