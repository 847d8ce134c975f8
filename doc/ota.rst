=====================================
Integrator OTA, ota1 and ota2
=====================================

1 Design
========

Both integrators of mod2 use one fully differential folded-cascode OTA, sized separately for each stage by ``tumsize size ota``. The input pair is PMOS (M1, M2) in a well of its own tied to the tail, laid out as dummy, A, B, B, A, dummy inside a closed ptap guard ring. The fold nodes are fed by NMOS sinks and cascodes, and the outputs are pulled up by PMOS sources and cascodes. The tail is cascoded, and every mirror reference carries a cascode biased like the branch it copies, so the reference sees the drain voltage of its copies.

The common mode is held by two PMOS differential pairs (MF1 to MF4), each comparing one output with VCM. The pairs sit in wells tied to their own sources, so the body effect does not skew them, and their VCM sides feed a cascoded NMOS diode (MFL, MFLC) that drives half of each sink (MQ1, MQ2). The CMFB is continuous, so the ``.op`` and ``.ac`` benches find a defined operating point without a preset.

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
   * - IBN
     - input
     - bias current into a cascoded NMOS diode, one mirror unit

2 Sizing
========

Currents are counted in mirror units, one unit being one eighth of the slew current of each side. The tail takes 16 units, each top source 8, each CMFB pair 2 and the vbp leg 1. Each cascode-bias leg takes half a unit where the table grid holds a finger of half the mirror width, and a whole unit where it does not, so an OTA draws 38 to 39 units from VDD besides IBN. The sizing refuses a slew current whose units, with 8 % for the spread of the mirror chain under mismatch, exceed the budget of the stage.

Every finger width comes from the grid of the gm/ID tables (0.3, 0.5, 1, 2 and 4 um), and devices scale by finger count only. The rules are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Devices
     - Length
     - Rule
   * - NMOS mirror (MB1, MB2, MS)
     - 8 um
     - finger width nearest gm/ID 10 at one unit
   * - PMOS mirror (MB3, MT, MP, MFT)
     - 4 um
     - finger width nearest gm/ID 10 at one unit
   * - CMFB sink family (MQ, MFL)
     - 4 um
     - finger width nearest gm/ID 10 at one unit
   * - Input pair
     - 1 um
     - fewest fingers (even) within 1 of gm/ID 15
   * - NMOS cascodes (MC, MB1C, MB2C, MFLC)
     - 4 um
     - one unit a finger, finger width nearest gm/ID 17
   * - PMOS cascodes (MCP, MTC, MB3C)
     - 1 um
     - one unit a finger, finger width nearest gm/ID 16
   * - CMFB pairs
     - grid
     - 0.3 um finger, longest length whose VSG leaves 0.45 V across the tail
   * - Cascode-bias diodes (MB4, MB6)
     - 8 um or more
     - the diode whose VGS at its leg current puts the sink drain at 0.22 V and the top source drain 0.30 V below VDD

3 Characterisation
==================

The figures below were printed by benches/ota.sp in the ``signoff run signoff/mod2.toml`` of ``.ci/run`` on a clean clone of commit 1dd1bf6, on the netlists that ``signoff`` extracted from the layouts, and read from build/signoff/mod2/spec/ota/*/run.log. Gain is read at 1 Hz, GBW is the unity-gain frequency of the open-loop gain in the integrator's load, and the phase margin is that of the loop gain through the feedback capacitor. The edge gain is the lower of the gains with the outputs held 1 V above and 1 V below VDD / 2. The current includes the bias current fed into IBN.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cell
     - Gain dB
     - GBW MHz
     - PM deg
     - Current uA
     - Edge gain dB
   * - tt
     - ota1
     - 87.9
     - 6.10
     - 68.5
     - 5.62
     - 67.9
   * - tt
     - ota2
     - 83.1
     - 5.67
     - 72.1
     - 3.72
     - 66.4
   * - ss_hot
     - ota1
     - 85.9
     - 5.21
     - 70.0
     - 5.62
     - 55.4
   * - ss_hot
     - ota2
     - 79.9
     - 4.79
     - 73.6
     - 3.72
     - 56.4
   * - ss_cold
     - ota1
     - 88.7
     - 6.74
     - 67.4
     - 5.62
     - 67.5
   * - ss_cold
     - ota2
     - 84.8
     - 6.32
     - 71.0
     - 3.72
     - 66.1
   * - ff_hot
     - ota1
     - 86.1
     - 5.39
     - 69.5
     - 5.62
     - 69.0
   * - ff_hot
     - ota2
     - 80.3
     - 4.94
     - 73.2
     - 3.72
     - 67.1

Over the 8 mismatch samples at tt the gain stayed between 87.3 and 88.3 dB for ota1 and between 81.1 and 83.5 dB for ota2, the output offset below 7.4 mV, and the current at most 6.04 uA for ota1 and 3.94 uA for ota2, bias included. The edge gain fell to between 25 and 58 dB.

4 Limits
========

The gain of at least 70 dB across +-1.0 V on each output, which the plan asks of the OTA, is not met. The CMFB pairs steer fully before the outputs reach 1 V from VCM, because VDD / 2 leaves a PMOS pair about 0.7 V of overdrive at most. Once both pairs are steered, any current imbalance moves the output common mode until one output stack runs out of headroom. Mismatch makes it worse, since it adds the imbalance that the saturated CMFB cannot correct.

The extracted netlist holds one device for each finger, 140 for ota1 and 148 for ota2, against 34 in the schematic (the netlists that ``signoff`` extracted in the clean-clone CI run of commit 1dd1bf6). One run of the ota bench at tt, with six OTA copies, took 22.5 s on one core on those extracted netlists and 3.8 s on the schematic netlists, each timed once with ngspice 45 on the deck that ``signoff`` wrote in that run. On the schematic netlists the same deck printed a GBW of 7.75 and 8.07 MHz and a phase margin of 74.4 and 76.8 deg, so extraction costs about a fifth of the GBW and 6 deg of phase margin.
