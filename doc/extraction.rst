=====================================
Own extraction with merged fingers
=====================================

1 Design
========

Every bench that ``signoff`` runs simulates the netlists that ``tumsize extract build/mod2`` writes to build/mod2/extracted/CELL.spice. The wiring capacitance comes from klayout-pex 0.11.1 (2.5D engine, coupled capacitance, ``--mode CC``), which runs in a Python 3.12 environment of its own under build/kpex, one thread and one run folder for each cell. The project stays on Python 3.11.

klayout-pex writes one device for each finger, as Magic does. The parallel fingers of one device are then merged into one instance whose w, as, ad, ps and pd are the sums and whose ng is the count of fingers, and the inner nets and devices take the schematic's names through KLayout's netlist comparer. Every MOS instance carries ``pre_layout=0``, as in Magic's netlists, so the kit's allowance for wiring next to the gate is not counted twice. The netlists go to build/mod2/extracted and not to build/extracted, because ``signoff extract`` writes its own netlists there.

signoff/mod2.toml names these netlists as each cell's ``extracted``. The ``lvs`` check of ``signoff`` still extracts the layout with Magic and matches it against the schematic, and its ``pex`` check holds the own netlist to at least half of Magic's capacitance.

2 Merge rules
=============

The rules of the merge are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Rule
   * - Fingers of one model, length, gate, bulk and unordered pair of source and drain nets
     - one instance, w, as, ad, ps and pd summed, ng the count of fingers
   * - A finger drawn with source and drain swapped
     - its as and ps count as drain area and perimeter, and the reverse
   * - Another length, bulk, gate or pair of nets, a series stack
     - kept apart
   * - Every terminal on one net (a shorted dummy)
     - left out, since it carries no current and its junctions see no voltage
   * - Capacitors between the same two nets
     - summed; a capacitor from a net to itself is dropped
   * - A wire resistor
     - the netlist is refused, since only a capacitance-only extraction has one node for each net
   * - An rppd device
     - kept as drawn, one instance a strip, and named through the comparer like a MOS device
   * - A cap_cmim device
     - put back from the kit's device extraction that klayout-pex leaves beside its netlist, and its nominal plate capacitance (1.5 fF/um2 and 40 aF/um of edge) taken out of the capacitance that klayout-pex reports between its nets

PSP evaluates an instance with ng fingers finger by finger, so the merge changes no DC or small-signal result of a capacitance-only netlist. The kit draws the threshold and mobility mismatch of an instance from its whole area, which gives a merged instance the spread of its fingers together. The width offset of the mismatch model is drawn once for the merged instance and once for each finger of Magic's netlist, which is a small difference for fingers of 0.3 um and more.

klayout-pex reports the plates of a MIM capacitor as a plain capacitor between its nets and leaves the device out of its netlist. The merge puts the kit's cap_cmim back, so the corners and the temperature coefficient of the MIM are simulated, and refuses a cell where klayout-pex found less than 90 % of the nominal plate capacitance, since that capacitance would then be counted twice. For the bias cell of commit be270d7, klayout-pex found 10.042 pF between VCM and VSS against 10.006 pF nominal for the two 5 pF capacitors, and 36 fF of wiring stayed.

A netlist that does not match the schematic is still written, with its inner nets under layout names, and the command warns. The ``lvs`` check of ``signoff`` is the judge of that case.

3 Stack engine
==============

``tumsize extract build/mod2 --engine stack`` serves a machine where klayout-pex does not run. It is chosen by name only, and a failed klayout-pex run stops the command with its reason. The engine builds the devices and nets of a cell with KLayout's LayoutToNetlist and takes the layer heights, permittivities, sheet resistances and cut resistances from the kit's ITF stack. It refuses a layout that holds a device or conductor that it does not extract, such as a MIM capacitor, a poly resistor or a top metal. Since issue 22 each OTA carries a cap_cmim load on each output, so the engine extracts no cell of mod2 but the comparator, and the comparisons of section 4 on ota1 stand for their commits only; the tests that made them are listed misses (tumsize:miss:stack_engine_mim).

The capacitance of a net is the sum of three parts. Plate capacitance goes to the nearest conductor of another net below, with each layer shielding the ones beneath it, and what lies over nothing goes to the substrate. Facing edges on one layer within 2 um couple through the side plates and the coplanar-strip fringe. The edge fringe to the substrate follows Sakurai and Tamaru, reduced where an edge faces another net.

The resistance of a net is an upper bound of any path through it: every piece of wire in series, counted long side over short side, and every cluster of cuts in series with the cuts of one cluster in parallel. The engine writes a capacitance-only netlist with merged fingers for sign-off, since a netlist with wire resistors keeps one instance a finger, and it writes the R, C and R C product of each net to build/mod2/extracted/CELL.rc.txt.

4 Comparisons
=============

The figures below were printed by ``make test`` in the ``.ci/run`` on a clean clone of commit 32e49c1 (tests/test_extraction_compare.py), on the layouts of that run and Magic's netlists from ``signoff extract``. The ota bench at tt on both kinds of netlist is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Netlist
     - Gain dB
     - GBW MHz
     - PM deg
   * - ota1
     - Magic
     - 87.88
     - 6.000
     - 68.45
   * - ota1
     - merged klayout-pex
     - 87.88
     - 6.290
     - 69.47
   * - ota2
     - Magic
     - 83.16
     - 5.555
     - 72.14
   * - ota2
     - merged klayout-pex
     - 83.16
     - 5.932
     - 72.79

The gains agree to the second decimal, and the GBW and phase margin lie inside the bounds of the test (10 % and 3 deg). klayout-pex finds 971.5 fF of wiring on ota1 and 978.9 fF on ota2, where Magic finds 1175.6 and 1171.4 fF, so the own netlists read a GBW 5 to 7 % higher than Magic's.

The capacitance of the OUTP net of ota1, coupling included, is listed in the following table. The test holds each figure within a factor of 1.5 of the others.

.. list-table::
   :header-rows: 1

   * - Engine
     - OUTP fF
   * - klayout-pex 2.5D
     - 59.4
   * - Magic
     - 74.1
   * - stack engine
     - 64.5

The instance counts are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Schematic
     - Magic
     - Merged
   * - ota1
     - 43
     - 149
     - 41
   * - ota2
     - 43
     - 157
     - 41

The merged netlists hold two instances fewer than the schematics, because the two shorted dummies of the input pair are left out.

The stack engine's resistance report was compared once with a resistive extraction of ota1 by ``make extraction-rc`` at commit 32e49c1 (tests/test_extraction_rc.py). klayout-pex in ``--mode RC`` wrote 7554 resistors and 149 instances, which the merge refuses. In a loop bench of ota1 alone at tt (tests/cases/ota1_loop.sp), the resistive netlist gave a GBW of 6.215 MHz and a phase margin of 69.08 deg, against 6.290 MHz and 69.47 deg on the merged capacitance-only netlist, and the same gain within 0.02 dB. The stack engine's largest R C product was 2.66 ns (vbp, a bias net), 83 times below the 0.22 us settling constant, and the R C products of the signal path (INP, INN, fn, fp, OUTP and OUTN) add up to 0.236 ns, which bounds the phase lost at 6.29 MHz to 0.53 deg. The resistive run lost 0.39 deg.

5 Cost
======

One run of the ota bench at tt (14 OTA copies), timed once on one core with tumsize's deck at commit 32e49c1, took 65.7 s on Magic's netlists, 15.5 s on the merged ones and 13.6 s on the schematic netlists. klayout-pex took 22 s for ota1 on one core, timed once on the layout of commit ba11089.

The time of ``.ci/run`` on a clean clone with ``taskset -c 0,1`` is listed in the following table. The second run had an empty HOME.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - CI on 2 cores
   * - before the own extraction
     - ba11089
     - 670 s (``signoff run`` 507 s of spec)
   * - own extraction, with 8 more ota runs for the mismatch rows at ss_hot
     - 32e49c1
     - 453 s (``signoff run`` 171 s of spec)
   * - comparator bench (12 runs), two faults, finer tables
     - 4542fd2
     - 842 s (``signoff run`` 412 s: 315 s of spec, 96 s of faults)
   * - comparator with a skewed first inverter
     - 3ff5aea
     - 888 s (``signoff run`` 415 s: 339 s of spec, 76 s of faults)

6 Limits
========

In the run of commit 32e49c1, klayout-pex read about 17 % less wiring capacitance than Magic on both OTAs (971.5 against 1175.6 fF and 978.9 against 1171.4 fF), so the figures that ``signoff`` signs off are slightly optimistic in GBW and phase margin against an extraction with Magic. In the same run, the stack engine put 24.2 fF of OUTP to ground where klayout-pex put 14.9 fF and Magic 16.8 fF, because the fringe of a wire over a lower conductor is counted to the substrate. Its resistance is an upper bound, and the poly heads of long gates count as many squares, so the bias nets lead its R C ranking.

Resistor strings are merged by the own extraction into one rppd each, since ``signoff``'s lvs merges series resistors before it compares. On the bias this leaves the own netlist with under half of Magic's wiring capacitance, and ``signoff`` refuses it: Magic makes the poly body of each rppd strip a node of its own and counts its capacitance as wiring (934 fF on the bias's 89 strips, against 810 fF on every other node), while the kit's rppd model carries the same capacitance to the bulk terminal (8.87 fF for one strip of 92.2 um in an ngspice AC run). The bias is therefore simulated in sign-off on Magic's netlist, as doc/bias.rst describes.

The resistive extraction of ota1 (tests/test_extraction_rc.py) runs in ``make test`` again, with ota1 fed by the bias cell's schematic. In its run on the working tree of commit e139d9a it read the same loop within the test's bounds (GBW 6.557 against 6.470 MHz, phase margin 69.30 against 68.92 degrees, gain 88.59 against 88.57 dB, capacitance only against resistive), and the largest wire R C of 1.54 ns on VBP. It takes about 80 s on one core.
