=====================================
mod2 schematic, switches and clocking
=====================================

1 Design
========

mod2 is the second-order, 1-bit, fully differential modulator of the plan, assembled from the cells below. Each integrator samples its input on a pair of capacitors in phase 1 and moves the charge, less the DAC charge, onto its feedback capacitors in phase 2. Bottom-plate sampling is used: the top plates, which face the summing nodes, are switched by the early phases P1E and P2E, and the bottom plates by the delayed phases P1 and P2. The comparator is strobed as phase 1 ends, and the SR latch holds the bit through the next phase 2, where it selects the DAC rail of both integrators and drives DOUT.

The cells are sized by ``tumsize size switches|capacitors|clockgen|mod2`` and netlisted with xschem. The mod2 schematic instantiates each cell through a generated symbol. The switches, capacitor arrays and clock generator are not drawn yet, so each is listed in signoff/mod2.toml without a layout, and its rows hold the schematics (section 4).

The cells of mod2 are listed in the following table, with their schematic devices. ``tumsize size mod2`` prints the same count for each instance, and tests/test_mod2.py holds the total to the 200 devices of the plan, the unit capacitors of the arrays not counted, and each cell to its own entry.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Function
     - Devices
   * - xb
     - bias
     - references, VCM, fast start and RST
     - 36
   * - x1, x2
     - ota1, ota2
     - integrator OTAs
     - 24 each
   * - xq
     - comparator
     - StrongARM latch and SR latch
     - 29
   * - xc
     - clockgen
     - phases, strobe, DAC selection and DOUT
     - 48
   * - xs1, xs2
     - switches1, switches2
     - sampling, DAC and reset switches
     - 16, 19
   * - xk1, xk2
     - capacitors1, capacitors2
     - unit cap_cmim arrays
     - 36, 26 units, not counted
   * - total
     -
     -
     - 196

The nets vbn, vbp, vcm, o1p, o1n, o2p and o2n carry the names of the plan in the top cell.

2 Clock generator and reset
===========================

CLK meets RST at the first gate of the clock generator (a NOR), where RST comes from the bias cell and is high while PD is high and until the fast-start pulse ends. While RST is high, phase 1 is held on and phase 2 off, the strobe is low, so the comparator rests in its reset, and the reset switches hold both plates of each Ci at VCM. The sampling capacitors therefore follow VCM through the fast start, and no internal node toggles while CLK runs.

Each phase is a NOR or NAND of the gated clock and the delayed end of the other phase, followed by an early phase and a delayed phase. Every delay is a slow stage: an inverter whose weak device (one finger of 0.5 by 2 um, l/w of 4) charges or discharges a cap_cmim, restored by minimum-length inverters. No MOS capacitor is used, and no device of l/w above 4 sits on a node that switches.

- The lead stages delay the falling edge of the delayed phase behind its early phase, so that the top plates open first.
- The gap stages hold the other phase off after a phase ends. The strobe rises as phase 1 ends, so the gap after phase 1 also gives the comparator its decision time before the DAC selection closes.

The DAC selection (DH, DL and their complements) is a NAND of P2 with Q or QB and an inverter each, and DOUT is QB inverted. The sizing picks the smallest cap_cmim whose slow edge meets its target at the fastest table corner, from the charge that the node must move to the next gate's switching level over the weak device's current, with the gates on the node counted. The stages of the sizing are listed below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Weak device
     - cap_cmim
     - Target at the fastest corner
     - Hand calculation, tt 27 C
   * - lead1
     - PMOS 0.5/2 um
     - 12.0 um square (218 fF)
     - 10 ns
     - 12.9 ns
   * - lead2
     - NMOS 0.5/2 um
     - 18.8 um square (533 fF)
     - 10 ns
     - 13.8 ns
   * - gap1
     - NMOS 0.5/2 um
     - 60.1 um square (5.43 pF)
     - 100 ns
     - 137.7 ns
   * - gap2
     - PMOS 0.5/2 um
     - 38.8 um square (2.26 pF)
     - 100 ns
     - 128.2 ns

3 Switches and capacitors
=========================

The switches follow section 4.3 of the plan. The input and integrator-1 sampling switches are transmission gates, the top-plate, DAC-to-VSS, shorting and reset switches are NMOS devices, and the DAC switches to VDD are PMOS devices. The bottom plates of Cs2 are shorted together in phase 2 instead of being switched to VCM, which moves the same differential charge with one device. Cd2 has its own plate switches (VCM in phase 1, a rail in phase 2) and shares the top plate of Cs2.

Each switch is sized from the gm/ID tables of all three MOS corners at -20, 27 and 85 C: its on-resistance at VDS = 0, over its signal range (the rails for a transmission gate, the level where the plate settles for the others), times the capacitor that it charges, must stay below 22 ns. The narrowest device that meets this is taken, and every switch came out at one finger of 0.3 um at the minimum length. The largest product in the sizing is 14.0 ns, for the reset switches of Ci1 (800 fF at 17.5 kohm, ss, 85 C); the tables count the NMOS of a transmission gate as off above 1.8 V of source-bulk voltage, which puts the gates at 51 kohm where the bench reads 29 kohm at ss_hot.

Each capacitor is made of unit cap_cmim squares of 5.72 um (49.99 fF at cap_typ): Cs1 2, Ci1 16, Cs2 4, Ci2 8 and Cd2 1 on each side. The top plate (PLUS) faces the summing node and the bottom plate the driven side. The arrays have no dummy units yet; they come with the layout.

4 Cell benches
==============

benches/switches.sp drives every plate of both switch cells from a bench source and reads each switch's current at 1 mV across it, in phase 1 (with a DC sweep of the level from VSS to VDD), in phase 2 with each bit, and in reset. It prints each switch's largest resistance times its capacitor as switch_tau_ns. benches/clockgen.sp drives both switch cells and the comparator from the clock generator and prints the two gaps, the two leads, the time from the strobe to phase 2, and the outputs that toggle or leave their reset state while PD is high with CLK running. A swapped edge reads negative. The own rows are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
   * - sw_tau_ns, sw_tau_mc_ns
     - switches.switch_tau_ns
     - at most 22 ns
   * - cg_gap_ns, cg_gap_mc_ns
     - clockgen.gap_ns
     - at least 50 ns
   * - cg_lead_ns, cg_lead_mc_ns
     - clockgen.lead_ns
     - at least 5 ns
   * - cg_strobe_ns, cg_strobe_mc_ns
     - clockgen.strobe_ns
     - at least 100 ns
   * - cg_pd_toggles, cg_pd_mc
     - clockgen.pd_toggles
     - 0
   * - cg_pd_state
     - clockgen.pd_wrong_state
     - 0

Since the cells have no layout, ``signoff`` fails each row and judges the schematics under the item ROW/schematic. The rows stand in signoff/pending until the layouts exist. In the ``signoff run signoff/mod2.toml --only spec`` on the working tree of commit e139d9a, every schematic item was met at the four corners and in the 8 samples at tt. The figures are listed below, the worst of each row first.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst, corners
     - Range, corners
     - Worst, 8 samples at tt
   * - sw_tau_ns
     - 14.05 ns at ss_hot
     - 0.21 to 14.05 ns
     - 10.41 ns
   * - cg_gap_ns
     - 136.3 ns at ff_hot
     - 136.3 to 223.9 ns
     - 139.6 ns
   * - cg_lead_ns
     - 11.4 ns at ss_cold
     - 11.4 to 19.0 ns
     - 11.3 ns
   * - cg_strobe_ns
     - 173.6 ns at tt
     - 173.6 to 260.0 ns
     - 170.5 ns
   * - cg_pd_toggles, cg_pd_state
     - 0
     - 0
     - 0

The largest switch time constant is that of the Ci1 reset switches; the sampling and DAC switches stay below 6 ns. ss_hot is the slowest corner of the clock generator, whose weak devices lose most current there.

The hand calculations were compared once with a simulation. The VCM switch and the DAC switch to VDD read 12.32 and 12.27 kohm in benches/switches.sp at tt, against 12.3 kohm from the tables (tests/test_switches.py holds them within 15 %). The gaps read 149.4 and 140.4 ns in benches/clockgen.sp at tt in the sign-off run above, against 137.7 and 128.2 ns from the sizing's estimate of charge over the weak device's current, 8.5 % and 9.5 % high, since the estimate leaves out the restoring inverter's own delay and the Miller charge of the next gate. tests/test_clockgen.py holds them within 45 %, which a factor of 2 misses.

5 Transient convergence
=======================

No transient of mod2 on the kit's model cards runs to its end. ``make convergence`` runs benches/sndr.sp, with its own setting (Gear, a 100 ns step limit, rshunt of 1 Tohm), over the whole 4160 clocks at tt, ss_hot and ff_hot, and at tt with each capacitor fault planted in a copy of the tree. Every run stopped with "Timestep too small" within the first clock after the release, as listed below (run on the netlists of commit 3ceca64, which the later commits of this step leave unchanged, one ngspice thread a run).

.. list-table::
   :header-rows: 1

   * - Run
     - Stop
     - Clocks completed
     - Accepted points a clock
     - Newton iterations a point
     - CPU s a clock
   * - tt
     - 6.25 us
     - 1
     - 208
     - 20.3
     - 7.9
   * - ss_hot
     - 6.33 us
     - 1
     - 189
     - 18.3
     - 4.9
   * - ff_hot
     - 8.18 us
     - 1
     - 372
     - 16.4
     - 4.7
   * - small_feedback_cap, tt
     - 8.20 us
     - 1
     - 368
     - 15.9
     - 6.5
   * - small_feedback_cap_swing, tt
     - 8.20 us
     - 1
     - 375
     - 16.2
     - 6.2

Every run names the node xdut.vbn, which does not locate the fault. ngspice names the first node, in the order of the matrix, whose Newton update is outside tolerance, and when the cells of mod2 were put in another order in private decks, the named node moved to the first node of whichever cell came first (the clock generator's gcx, the comparator's dn, an OTA's rt, a switch's plate). Once the step collapses, the whole solution has diverged.

The cause was narrowed with private decks built from the bench, each over 40 to 60 clocks, on the kit's unmodified cards and the netlists of commit eedc247 (the last row also on those of commit 3ceca64). A screen ran each variant at tt (100 and 70 ns step limits), ss_hot (100 ns) and ff_hot (100 and 50 ns). The results are listed below.

.. list-table::
   :header-rows: 1

   * - Variant
     - Completed
     - Newton iterations a point
   * - the whole schematic
     - 0 of 5
     - 14 to 21
   * - bias cell replaced by sources, phases from the clock generator
     - 0 of 5
     - 14 to 21
   * - bias cell and clock generator replaced by pulse sources with 3 ns edges
     - 5 of 5
     - 3.5 to 3.8
   * - clock generator replaced by pulse sources, bias cell kept
     - 3 of 5 (stops at the release)
     - 3.4 to 16
   * - the same pulse waveforms made by B sources, which set no breakpoints
     - 0 of 5
     - 13 to 15
   * - only the strobe from a B source, the rest from pulse sources
     - 0 of 5
     - 8.8 to 10.7
   * - only P2 from a B source
     - 3 of 5
     - 3.6 to 8.9
   * - only P1, P1E or P2E from a B source
     - 5 of 5 each
     - 3.4 to 3.7
   * - the whole schematic, breakpoints every 2 ns in the windows where edges fall at any corner, and every 0.5 ns over the comparator's decision
     - 5 of 5
     - 2.7

The analog cells run when every edge of the phases begins at a breakpoint, where ngspice restarts with a short step of first order. An edge that arrives between breakpoints, from the clock generator's own delays or from a source that sets none, stops the run, and the comparator's strobe is the edge that matters most: the StrongARM latch and the SR latch regenerate within about a nanosecond of it, and the step that holds the regeneration does not converge. Slower edges (20 ns on every phase) and a delayed DAC selection did not stop the pulse-source runs, so the edge rate and the order of the phases are not the cause. The bias cell's release stops runs in the same way when the one-shot's restoring inverters switch between breakpoints. A tighter reltol (1e-4), a chgtol of 1e-16, a 20 ns step limit, itl4 of 200, maxord 1 or 2, KLU, cshunt, gmin, trtol, xmu and pivot settings each stopped within 1 to 7 clocks, except reltol 1e-4 with chgtol 1e-16, which completed 40 clocks at about 1400 points a clock. Capacitors on the comparator's latch nodes did not help.

The comparator bench met the same effect in the sign-off run of commit 3ceca64: one mismatch sample at tt stopped with a collapsed step at the SR latch (node b1) under the trapezoidal rule, after the bias cell changed the random draw. The bench now uses Gear integration, which completed that sample and every other (doc/comparator.rst, section 4).

6 Cost of the long benches
==========================

No setting of benches/sndr.sp completes, so the cost of a clock of section 5.6 of the plan (the largest over the CI corners, over at least 820 clocks, two runs side by side under ``taskset -c 0,1``) is not measured. The stopped runs of section 5 read 4.7 to 7.9 CPU s a clock over their first clock, which holds the start-up. The only setting that completed every screen run, the breakpoint windows of section 5, took 1520 accepted points a clock and 3.9 to 4.3 CPU s a clock over 60 clocks at 2.7 Newton iterations a point (five runs sharing 4 cores, on the netlists of commit 3ceca64). Breakpoints every 5 ns in the same windows cost 800 points a clock and completed 2 of 5 runs (netlists of commit eedc247).

``signoff`` runs the sndr and duty benches at the corners that its report lists, so the long benches hold about 31900 clocks (section 5.6 of the plan). At 3.9 s a clock that is about 35 hours of one core, or about 17.5 hours on 2 cores on top of today's CI, against the ceiling of 110 minutes and the 60 minutes of the specification. CI without the long benches took 2226 s (37 minutes) on a clean clone of commit 979e7dd under ``taskset -c 0,1`` with an empty HOME, 644 s of it in ``make test`` and 1052 s in ``signoff run``. The sndr, swing, supply and duty rows stay in signoff/pending with this projection, and tumsize:miss:ci_time_2_cores, tumsize:miss:cost_a_clock and tumsize:miss:newton_iterations are listed.

The per-cycle comparison of section 5.5 of the plan, which would accept a time-point setting, is built (``python -m tumsize.percycle CANDIDATE REFERENCE``, with tests/test_percycle.py) and has not been run: it may choose only among settings that completed every convergence run, and none did. It compares, in every clock, each integrator's step less the step that the plan's ratios give from that run's own samples, between two runs of one forced DAC sequence, within 0.01 % of full scale. The bench that forces the sequence is not built yet.

The next lever is the comparator and the clock generator. The decision must happen where the simulator takes short steps anyway, for example a strobe that is a direct, buffered copy of a CLK edge with a latch whose regeneration ends within that edge's breakpoint window, and the delayed phase edges must be few and late enough in each window. The dense breakpoint setting shows that the analog cells themselves run at 2.7 iterations a point on the kit's cards.

7 SNDR
======

No SNDR of the mod2 schematic has been measured, since no run reaches the 4096 bits after the settling prefix (section 5), so the comparison with the behavioural model's 82 dB at tt could not be made, and the figures of both capacitor faults are not known. A capacitor fault counts as caught only where its run reached its last clock and printed its figure past the row, which neither did. In an earlier 100-clock run on a private copy of the model cards (with the junction-side bulk resistances at zero, a diagnosis only), the first integrator's differential output swung to 2.19 V about 50 ns into phase 2 against 0.90 V settled, since the DAC step on Cs1 reaches the output ahead of the OTA; tumsize:miss:phase2_excursion keeps that case. The sndr post step prints both the settled peaks and the excursions.
