=====================================
Comparator, StrongARM with SR latch
=====================================

1 Design
========

The quantizer of mod2 is a StrongARM latch on sg13_hv_nmos and sg13_hv_pmos at 3.3 V, followed by two inverters on each output and a NAND SR latch. Its inputs are the outputs of the second integrator, at a common mode of 1.65 V. The latch resets while CLK is low and decides on the rising edge of CLK, which the clock generator places at the end of phi1, and the SR latch holds the decision through the next phi2, where it drives DOUT and the DAC selection. Q is high when INP is above INN.

The input pair (M1, M2) is NMOS with a clocked tail (M0). The cross-coupled pairs M3, M4 and M5, M6 regenerate the outputs ON and OP, and four PMOS devices (M7 to M10) reset ON, OP and the pair's drains DN and DP to VDD. Once decided, no path is left from VDD to VSS. The two inverters give ON and OP the same load whatever the SR latch holds, and the first one has a long PMOS, so that it switches only once the latch has decided (design review D6).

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
     - outputs of the second integrator
   * - CLK
     - input
     - strobe, rising edge at the end of phi1; reset while low
   * - Q, QB
     - output
     - decision, held until the next strobe; Q high for INP above INN

2 Sizing
========

``tumsize size comparator`` sizes the cell from the targets in specs/motion_adc.toml and the gm/ID tables. The rules are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Devices
     - Rule
   * - Input pair (M1, M2)
     - even finger count of 2 um by 1 um whose threshold spread, from the kit's mismatch coefficient (7 mV um for sg13_hv_nmos), is 6 times inside the 20 mV offset limit: 12 um by 1 um each, 2.86 mV of spread
   * - Tail (M0)
     - the finger and length that put the pair nearest gm/ID 10 as integration starts, with both drains at VDD: 0.5 um by 2 um
   * - Latch, reset, inverters and SR latch
     - 1 um long; 2 um wide for the cross-coupled pairs and 1 um for the others, so that each device has room for three risers in the layout
   * - PMOS of the first inverters (MAP1, MBP1)
     - 1 um by 4 um, which puts the switching point well below mid-supply

A clocked tail that is only a switch leaves the pair at an overdrive of about 0.9 V, and the offset that an unequal load capacitance gives grows with that overdrive. The narrow tail keeps the pair in moderate inversion while it integrates (design review D8).

The sizing also predicts the balanced operating point with the strobe high and both inputs at 1.65 V, where the latch sits at its metastable point with every device of the stack conducting. The prediction check holds the gm and gds of the input pair there to ngspice within 15 %. The sizing's estimate of the decision time covers the integration and the regeneration of the latch alone, and reads 0.84 ns for commit 3ff5aea, well below the bench's figures, which also hold the two inverters and the SR latch.

3 Layout
========

The input pair is drawn as dummy, A, B, B, A, dummy inside a closed ptap guard ring, and the other devices sit in rows of one polarity. The routing of the differential nets is mirrored: DN and DP, ON and OP, the inverter outputs and the inputs take adjacent tracks in mirror order with a supply track on each side, their tracks run over the same length, and the devices of each row are placed as mirror images. A first, uncommitted layout with the tracks in the order of appearance put CLK next to DN (5.2 fF against 0.9 fF to DP) and read 18 mV of systematic offset after extraction, against 3 uV on the schematic (design review D8).

Each latch output reaches its Metal2 track through risers that start on Via1, and the open_latch_via fault removes the Via1 of one gate riser of Q, which LVS must catch.

4 Bench
=======

benches/comparator.sp strobes the comparator at 256 kHz. The offset is found by bisection over +-30 mV, 12 runs of two strobes each, from the decision of the second strobe, since the tail node starts each strobe from where the last one left it and not from its operating point. Six strobes then follow with the inputs 1 mV beyond that offset, up and down in turn, and give the decision time (strobe edge to Q at half supply), the wrong decisions, and the supply current averaged over 0.55 us late in a strobe after each kind of decision. A second comparator loads the outputs of ota2, held by its feedback capacitors and fed by the bias cell (since commit be270d7), for the kickback onto the second integrator. The integration step is limited to 20 ns, and Gear integration is used: under the trapezoidal rule one mismatch sample at tt stopped with a collapsed step as the SR latch regenerated, after the redrawn bias cell changed the random draw (doc/mod2.rst, section 5). With Gear, the comparator rows were met at every corner and in the 8 samples in the ``signoff run signoff/mod2.toml --only spec`` on the working tree of commit e139d9a (offset at most 3.14 mV over the corners and 6.82 mV in the samples, decision time at most 21.95 ns at ss_hot and 16.67 ns in the samples).

5 Characterisation
==================

The figures below were printed by benches/comparator.sp in the ``signoff run signoff/mod2.toml`` of ``.ci/run`` on a clean clone of commit 3ff5aea, on the extracted netlists with merged fingers, and read from ``build/signoff/mod2/spec/comparator/*/run.log``. The offset is the magnitude of the balance point of the inputs, and the decision time is the longest of the six strobes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset mV
     - Decision ns
     - Wrong decisions
     - Current once decided nA
     - Kickback peak mV
   * - tt
     - 3.02
     - 16.7
     - 0
     - 0.082
     - 26.6
   * - ss_hot
     - 3.11
     - 22.5
     - 0
     - 0.042
     - 26.4
   * - ss_cold
     - 2.91
     - 15.4
     - 0
     - 0.017
     - 26.2
   * - ff_hot
     - 3.19
     - 19.0
     - 0
     - 0.080
     - 28.3

Over the 8 mismatch samples at tt the offset lay between 0.62 and 6.92 mV, the decision time between 16.6 and 16.9 ns, the current once decided between 0.008 and 0.076 nA, and no decision was wrong. The own rows (at most 100 ns, 20 mV, 10 nA and no wrong decision, at every corner and in the 8 samples) were all met. The loop model reads 82.6 dB SNDR with an offset of 20 mV at the quantizer against 82.7 dB without it (``tumsize plan``, 8 seeds), so the offset limit is set by the room it leaves, not by the SNDR.

The kickback onto the outputs of ota2 peaks at 26 to 29 mV differential just after the strobe and has decayed to between 1.5 and 35 uV when the strobe ends, which is what the next integration sees. The residual is printed and is not a row.

On the schematic netlists the offset stayed between 0.007 and 0.2 mV over the corners and at most 3.7 mV in the 8 samples, and the decision took 6.2 to 9.3 ns (``signoff sim --schematic`` on the working tree of commit 3ff5aea). The 3 mV of the extracted netlist come from the remaining difference of the wiring of ON and OP, 41.4 against 40.0 fF in the klayout-pex netlist of that commit, and the wiring also makes the decision slower.

6 Prediction check
==================

``tumsize predict build/mod2`` (``make prediction``) runs an ngspice operating point of each sized netlist at tt, each OTA in its integrator load with a DC servo and the comparator strobed with both inputs at 1.65 V, and an ``.ac`` of each OTA for its unity-gain frequency. It fails when any figure lies more than 15 % from the sizing's prediction. In the clean-clone CI run of commit 3ff5aea the 22 figures lay within 15 %, the worst being the GBW of ota2 (9.08 MHz predicted, 8.02 MHz simulated, +13.2 %). The comparator's input pair read 93.7 uS and 295 uS against 93.5 uS and 301 uS.

The swapped_tables fault makes the OTA predictions read the PMOS table for the NMOS devices and the reverse, and the open_latch_via fault removes one Via1 of Q. ``signoff run`` caught both in that run (its faults check, 2 of 2, 76 s).
