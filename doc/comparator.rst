=====================================
Comparator, StrongARM with SR latch
=====================================

1 Design
========

The quantizer of mod2 is a StrongARM latch on sg13_hv_nmos and sg13_hv_pmos at 3.3 V, followed by two inverters on each output and a NAND SR latch. Its inputs are the outputs of the second integrator, at a common mode of 1.65 V. The latch resets while CLK is low and decides on the rising edge of CLK, which the clock generator places at the end of phi1, and the SR latch holds the decision through the next phi2, where it drives DOUT and the DAC selection. Q is high when INP is above INN.

The input pair (M1, M2) is NMOS with a clocked tail (M0). The cross-coupled pairs M3, M4 and M5, M6 regenerate the outputs ON and OP, and four PMOS devices (M7 to M10) reset ON, OP and the pair's drains DN and DP to VDD. Once decided, no path is left from VDD to VSS. The two inverters give ON and OP the same load whatever the SR latch holds, and the first one has a long PMOS, so that it switches only once the latch has decided (design review D6).

Two compensation devices, MK1 on INP and MK2 on INN, have their source and drain on CLK. While CLK is low they carry a channel under the input; as the strobe rises they give its charge back to the input while the input devices take the charge of their own channels, and at the reset the exchange runs the other way. They stand at the ends of the pair's row, where the dummies stood. The comparator's inputs are the outputs of ota2, held by Ci2 while the strobe ends phase 1, so every charge that the comparator draws from them moves the second integrator's output: in a 60-clock run of the sndr bench with the comparator of step 4 (12 um by 1 um pair, no compensation), the strobe pulled that common mode down by about 0.8 V and the reset threw it up to 3.2 V (doc/mod2.rst, section 6.1). Plan section 4.2 therefore sizes the comparator for kick and decision time, not for offset, which the loop divides by the gain ahead of it.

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
     - even finger count of 1 um by 1 um whose threshold spread, from the kit's mismatch coefficient (7 mV um for sg13_hv_nmos), is 3 times inside the 20 mV offset limit, and no fewer than the two fingers that ABBA splits: 4 um by 1 um each, 4.95 mV of spread
   * - Compensation (MK1, MK2)
     - one finger of 0.65 times its input device's width, 2.6 um by 1 um
   * - Tail (M0)
     - two fingers of 2 um by 1 um, twice the pair's width, so that the tail node falls within the strobe's edge and the input channels form while the compensation devices give their charge back
   * - Latch, reset, inverters and SR latch
     - 1 um long; 2 um wide for the cross-coupled pairs and 1 um for the others, so that each device has room for three risers in the layout
   * - PMOS of the first inverters (MAP1, MBP1)
     - 1 um by 4 um, which puts the switching point well below mid-supply

A clocked tail that is only a switch leaves the pair at a larger overdrive, and the offset that an unequal load capacitance gives grows with that overdrive (design review D8); the narrow tail of step 4 (0.5 um by 2 um) kept the pair in moderate inversion, but it let the tail node fall slowly, after the compensation devices had given their charge back. The shielded routing of section 3 keeps the load capacitances of DN and DP, ON and OP equal enough that the wide tail leaves at most 6.9 mV of systematic offset on the extracted netlist (section 5).

The pair is the smallest that keeps the offset rows under mismatch, for the least kick, and the compensation devices are sized on the extracted layout. On the schematics at tt, with ota2 holding Ci2 of 400 fF and carrying its own 100 fF load on each output (doc/ota.rst), the strobe moved ota2's output common mode by 88 mV with a pair of 2 um by 1 um and no compensation, and by 22 to 34 mV over the corners with compensation devices of 0.65 times the input width. On the extracted comparator of section 3 the kick depends on the ratio and the pair as follows (tt, larger of the two Ci2; private decks of this step):

.. list-table::
   :header-rows: 1

   * - Pair
     - Compensation
     - Strobe kick mV
     - Reset kick mV
     - Largest offset mV at the three common modes
   * - 2 um by 1 um (2 sigmas)
     - 0.65
     - 66
     - 66
     - 7.1
   * - 2 um by 1 um
     - 1.0
     - 51
     - 47
     - 6.0
   * - 2 um by 1 um
     - 1.4
     - 57
     - 27
     - 6.9
   * - 4 um by 1 um (3 sigmas)
     - 0.65
     - 49
     - 44
     - 4.0
   * - 4 um by 1 um
     - 0.8
     - 59
     - 31
     - 4.0
   * - 4 um by 1 um
     - 1.0
     - 97
     - 19
     - 4.5

The rows of the 2 um pair and the last row ran ota2 on its schematic, the 4 um rows at 0.65 and 0.8 on its extracted netlist, which reads lower. With the 2 um pair and devices of 1.0 times, the first ``signoff run`` of this step met every comparator row but the offset under mismatch: 25.96 mV in sample 4 and one more sample above 20 mV, from a spread of 7 mV, about 6 mV of it systematic at 2.00 V. With the small pair, the falling drains pull the inputs through the wiring as well as through the channels, and wider devices make up for it; with the 4 um pair the channels dominate again and 0.65 times stands, as on the schematic.
3 Layout
========

The input pair is drawn as MK1, A, B, B, A, MK2 inside a closed ptap guard ring, and the other devices sit in rows of one polarity. The routing of the differential nets is symmetric and shielded (tumsize/layout/plan.py, track_order and column_order). In the channel above each row, the two members of each pair take neighbouring tracks, so that their risers differ in length by one track, with a track of the row's supply net (VSS or VDD) below and above each pair; the inputs lie lowest, nearest to the devices, and the other nets stay an empty track away. Both tracks of a pair start where the earlier one does and end at the farther of their two bus columns, so that each crosses the same columns, its partner's included, and the supply tracks run as far. In the bus, the columns of each pair are mirrored about the middle one column apart, and two empty columns part them from the other nets.

Each step was measured by extracting the comparator alone, with compensation devices of 0.65 times the input width, and running the comparator bench at tt, with ota2 and the bias on their schematics (private decks, working tree of this step); the kick is the larger of the two Ci2:

.. list-table::
   :header-rows: 1

   * - Routing
     - Offset mV at 1.30, 1.65 and 2.00 V
     - Strobe kick mV
     - Largest wiring capacitances to the inputs
   * - pairs mirrored about a supply track on one side, as in step 4
     - at most 22.2 over the three (at most 20.4 to 25.4 over the corners)
     - 99
     - DN to DP 11.5 fF, DN to INP 4.3 fF against DP to INN 5.1 fF, ON to VDD 5.2 against OP to VDD 3.2 fF
   * - supply in the middle, pairs end at the farther column
     - 12.3, 19.8, 29.7
     - 145
     - the DN and INP tracks side by side over 38 um
   * - shield tracks between pairs
     - 8.1, 13.2, 20.5
     - 88
     - DN and INP risers side by side over 5.4 um, DP and INN over 8.7 um
   * - pairs on neighbouring tracks between shields, inputs lowest
     - 3.1, 4.9, 7.1
     - 65
     - DN to INP 1.9 fF, DP to INN 2.0 fF, tail to INP 1.6 and to INN 1.3 fF

The remaining kick comes from DN, DP and the tail falling at the strobe through 1.3 to 2.0 fF of wiring and device edges to each input; the compensation devices take up most of it (section 2).

Each latch output reaches its Metal2 track through risers that start on Via1, and the open_latch_via fault removes the Via1 of one gate riser of Q, which LVS must catch.

4 Bench
=======

benches/comparator.sp strobes the comparator at 256 kHz on ideal inputs. At each of three input common modes, 1.30, 1.65 and 2.00 V, which hold ota2's output common mode with the kicks below and the 0.2 V of the hold rows to spare, the offset is found by bisection over +-30 mV, 12 runs of two strobes each, from the decision of the second strobe, since the tail node starts each strobe from where the last one left it and not from its operating point. Seven strobes then follow with the inputs 1 mV beyond that offset: the first, down, only brings the tail node to where the strobes leave it, and the six after it, up and down in turn, give the decision time (strobe edge to Q at half supply, each measured from its own strobe), the wrong decisions, and at 1.65 V the supply current averaged over 0.55 us late in a strobe after each kind of decision. The bench prints the largest offset and decision time and the sum of the wrong decisions over the three common modes, and a line for each. A figure whose measure fails keeps a value that fails its row. The integration step is limited to 20 ns, and Gear integration is used: under the trapezoidal rule one mismatch sample at tt stopped with a collapsed step as the SR latch regenerated, after the redrawn bias cell changed the random draw (doc/mod2.rst, section 5).

The first strobe after the operating point decides differently from the later ones: at ss_cold on the extracted netlist of an earlier sizing of this step (pair of 2 um by 1 um), with six strobes judged from the first, one strobe 1 mV beyond the offset at 1.65 V and one at 2.00 V came out wrong, both the first (private deck of the bench). The bisection reads the second strobe, so the offset is that of a comparator strobed every clock, and the alternating run now starts with a strobe that is not judged. With the final pair of 4 um by 1 um, a private copy of the bench that judged the first strobe too decided all six strobes right at every common mode at ss_cold and tt (extracted netlist of commit cbb2deb). In mod2 the first decisions after a burst starts from power-down meet the same effect, which no row holds; tumsize:miss:comparator_first_strobe keeps it until the duty-cycle bench holds the first samples.

benches/kick.sp puts the comparator on the outputs of ota2, held by its feedback capacitors, its summing-node parasitic of 20 fF and its own load, and fed by its own bias cell as in mod2. Around the second strobe it gives the largest common-mode change of the outputs from just before the strobe until the strobe ends (the strobe's kick), from then until just before the next strobe (the reset's kick), and the differential change from just before the strobe to the end of the strobe and to the end of the clock (the residue that the next integration sees), with Ci2 at 400 fF and at the 100 fF of the small_feedback_cap fault; each figure is the larger of the two. It ran inside the comparator bench in step 4, where every bisection run also simulated ota2, its bias cell and the second comparator; on the extracted netlists at tt, a run of the combined bench had not ended after 3 minutes in a sign-off run on 6 loaded cores, and the comparator bench alone took 28 s on the same loaded machine (private runs of this step).

5 Characterisation
==================

The figures below were printed by benches/comparator.sp and benches/kick.sp in ``signoff run signoff/mod2.toml`` on the working tree of commit 008dbfa (issue 22), on the extracted netlists with merged fingers (the bias on Magic's netlist), and read from ``build/signoff/mod2/spec/comparator/*/run.log`` and ``.../kick/*/run.log``. The offset is the largest magnitude of the balance point over the three input common modes, the decision time the longest of the 18 judged strobes, and each kick the larger of the two Ci2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset mV
     - Decision ns
     - Wrong decisions
     - Current once decided nA
     - Strobe kick mV
     - Reset kick mV
     - Residue uV
   * - tt
     - 3.98
     - 11.0
     - 0
     - 0.077
     - 48.8
     - 43.7
     - 0.54
   * - ss_hot
     - 4.55
     - 14.7
     - 0
     - 0.096
     - 40.5
     - 40.8
     - 1.79
   * - ss_cold
     - 4.15
     - 10.3
     - 0
     - 0.050
     - 38.8
     - 39.5
     - 0.62
   * - ff_hot
     - 4.65
     - 12.1
     - 0
     - 0.141
     - 48.3
     - 48.8
     - 0.34

Over the 8 mismatch samples at tt the offset lay between 1.18 and 10.07 mV, the decision time between 10.95 and 11.13 ns, the current once decided between 0.063 and 0.093 nA, the strobe's kick between 46.0 and 52.5 mV, the reset's between 42.5 and 46.1 mV and the residue between 0.25 and 0.83 uV, and no decision was wrong. Every comparator row (at most 100 and 30 ns, 20 mV, 10 nA, no wrong decision, 100 mV of kick and 1000 uV of residue, at every corner and in the 8 samples) was met. The loop model reads 82.6 dB SNDR with an offset of 20 mV at the quantizer against 82.7 dB without it (``tumsize plan``, 8 seeds, commit 3ff5aea), so the offset limit is set by the room it leaves, not by the SNDR.

Against the comparator of step 4 (figures of the clean-clone CI run of commit 3ff5aea, from the bench of step 4 at 1.65 V only), the offset at the corners rose from about 3.0 to about 4.5 mV and under mismatch from at most 6.9 to at most 10.1 mV, with a third of the pair's area, while the decision became faster (at most 14.7 ns against 22.5 ns at ss_hot), with the wider tail.

6 Prediction check
==================

``tumsize predict build/mod2`` (``make prediction``) runs an ngspice operating point of each sized netlist at tt, each OTA in its integrator load with a DC servo and the comparator strobed with both inputs at 1.65 V, and an ``.ac`` of each OTA for its unity-gain frequency. It fails when any figure lies more than 15 % from the sizing's prediction. In the clean-clone CI run of commit 3ff5aea the 22 figures lay within 15 %, the worst being the GBW of ota2 (9.08 MHz predicted, 8.02 MHz simulated, +13.2 %). The comparator's input pair read 93.7 uS and 295 uS against 93.5 uS and 301 uS. With the cells of issue 22 (``tumsize predict build/mod2`` on the working tree of commit 008dbfa) the 24 figures lay within 15 %, the worst being the gds of ota2's MP1 (+13.1 %), and the comparator's input pair read a gm of 45.75 uS against 45.73 uS predicted.

The swapped_tables fault makes the OTA predictions read the PMOS table for the NMOS devices and the reverse, and the open_latch_via fault removes one Via1 of Q. ``signoff run`` caught both in that run (its faults check, 2 of 2, 76 s).
