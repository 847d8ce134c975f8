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
     - integrator OTAs, each with a cap_cmim load on each output
     - 26 each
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
     - 200

The nets vbn, vbp, vcm, o1p, o1n, o2p and o2n carry the names of the plan in the top cell.

2 Clock generator and reset
===========================

CLK meets RST at the first gate of the clock generator (a NOR), where RST comes from the bias cell and is high while PD is high and until the fast-start pulse ends. While RST is high, phase 1 is held on and phase 2 off, the strobe is low, so the comparator rests in its reset, and the reset switches hold both plates of each Ci at VCM. The sampling capacitors therefore follow VCM through the fast start, and no internal node toggles while CLK runs.

Each phase is a NOR or NAND of the gated clock and the delayed end of the other phase, followed by an early phase and a delayed phase. Every delay is a slow stage: an inverter whose weak device (one finger of 0.5 by 2 um, l/w of 4) charges or discharges a cap_cmim. No MOS capacitor is used, and no device of l/w above 4 sits on a node that switches.

- The lead stages delay the falling edge of the delayed phase behind its early phase, so that the top plates open first. Both use a weak NMOS: P1 falls from the strobe, the inverse of P1E, and P2 from r2b, the inverse of P2E, and P1B is P1 inverted by two fingers. A weak PMOS, as P1B's rise had until issue 23, ramps more slowly from a quarter to three quarters of VDD for the same lead, and that ramp lies inside the event that ends phase 1.
- The gap stages hold the other phase off after a phase ends. The strobe rises as phase 1 ends, so the gap after phase 1 also gives the comparator its decision time before the DAC selection closes. Each gap ends at an inverter of long devices (0.5 by 2 um), whose gain sharpens the edge that the slow ramp gives.
- The other device of each slow stage, at the shortest length, takes enough fingers that the node returns to the next gate's switching level within 2 ns at every table corner (charge over the fingers' mean current, with the gates on the node counted), so the node's return falls inside the event that starts it. Until issue 23 it was one finger, and the gap stages' returns, on capacitors of 2.3 and 5.3 pF, made edges of their own 100 to 150 ns into a phase.

The strobe's inverter has one finger and P1B's two. With two and four (netlists of commit fce0e29, in the convergence runs from the tree of commit 217a2a3), the sndr bench at ss_cold took 7.0 Newton iterations a point and stopped at clock 255 (1000.390 us), 390 ns into a clock, as phase 1 started; a decision window of 200 ns in place of 24 ns stopped at clock 201 and a slow stage's fast edge of 4 ns in place of 2 ns at clock 102, both 393 ns into a clock, while one and two fingers completed 300 clocks at 3.41 iterations a point (private copies of the tree, one ngspice thread each). The clock generator of commit 008dbfa completed the same 300 clocks at ss_cold at 3.22.

The DAC selection (DH, DL) is a NOR of r2b with QB or Q, with an inverter each for DHB and DLB, and DOUT is QB inverted. r2b falls as phase 2 starts and rises as it ends, so the selection closes with P2E and opens with it, ahead of P2: the DAC switches hold a rail or VCM, whose charge injection depends on the bit alone, which for a 1-bit DAC moves its two levels and adds no distortion (reasoning; no run compares the two timings). Until issue 23 the selection was a NAND of P2 with Q or QB; a NAND's middle node, pulled up through an NMOS whose other input is off, crept past three quarters of VDD over 18 to 25 ns at tt after each change of the bit, and that made an edge of its own, while the series PMOS of a NOR stop about a threshold above VSS, short of a quarter of VDD (private runs of the clockgen bench, below). The NAND that makes phase 2 has f1b at its top for the same reason.

The sizing picks the smallest cap_cmim whose slow edge meets its target at the fastest table corner, from the charge that the node must move to the next gate's switching level over the weak device's current, with the gates on the node counted. The lead target is 5 ns at the fastest table corner (ff, -20 C), the least that cg_lead allows, since the lead's ramp sets the length of its event. The stages of the sizing (commit 2bed8bb) are listed below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Weak device
     - cap_cmim
     - Target at the fastest corner
     - Hand calculation, tt 27 C
     - Fast fingers (0.3 um)
   * - lead1
     - NMOS 0.5/2 um
     - 13.2 um square (263 fF)
     - 5 ns
     - 6.9 ns
     - 4
   * - lead2
     - NMOS 0.5/2 um
     - 13.0 um square (256 fF)
     - 5 ns
     - 6.9 ns
     - 4
   * - gap1
     - NMOS 0.5/2 um
     - 59.4 um square (5.30 pF)
     - 100 ns
     - 138.2 ns
     - 62
   * - gap2
     - PMOS 0.5/2 um
     - 39.3 um square (2.32 pF)
     - 100 ns
     - 127.4 ns
     - 19

2.1 Events
----------

Plan section 3.3 groups the logic's edges of a clock into at most six events, each within 20 ns at every corner, since each breakpoint of the long benches costs time (section 5.7). benches/clockgen.sp writes every node of the clock generator and the comparator from the fifth clock on at a 0.5 ns step limit (at 1 ns, mismatch sample 4 at tt stopped with a collapsed step as the comparator reset, on the netlists of commit fce0e29; at 0.5 and 2 ns it completed), and ``python -m tumsize.events`` finds the edges as the breakpoint plan does (a crossing from a quarter to three quarters of VDD within 30 ns) and joins two edges into one event where the later starts at most 8 ns after the earlier group ends, where their breakpoint windows, each 4 ns wider on either side, merge. It prints the most events in the fifth and sixth clocks (both bits) and the length of each event, first edge's start to last edge's end. The own rows cg_events (at most 6) and cg_event_ns (at most 20 ns), each also in 8 samples, hold them; like every cg row they stay in signoff/pending as rows of an undrawn cell, and their /schematic items hold the schematics to them.

``signoff sim signoff/mod2.toml clockgen --schematic --samples 8`` on the netlists of commit 2bed8bb (one finger on the strobe, two on P1B) with the bench's 0.5 ns step gave 4 events a clock at every corner and in every sample, and the lengths below, read from each run's post.log. Every clockgen row was met on the schematic at every corner and in the 8 samples: gaps at least 132.1 ns, leads at least 5.83 ns (tt, sample 5), strobe to phase 2 at least 151.8 ns, no output toggling in power-down.

.. list-table::
   :header-rows: 1

   * - Event
     - Edges
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - phase 2 ends (CLK rises)
     - gc, r2b, P2E, DH or DL, P2's ramp
     - 11.0 ns
     - 16.0 ns
     - 10.5 ns
     - 11.0 ns
   * - phase 1 starts
     - f2, P1E, strobe falls, the comparator's reset, P1, P1B, g1 and f1b return
     - 11.4 ns
     - 15.8 ns
     - 12.0 ns
     - 11.2 ns
   * - phase 1 ends (CLK falls)
     - gc, P1E, strobe, the decision, Q, QB, DOUT, P1's ramp, P1B
     - 12.2 ns
     - 17.9 ns
     - 12.2 ns
     - 14.9 ns
   * - phase 2 starts
     - f1b, r2b, P2E, DH or DL, P2, g2 and f2 return
     - 7.5 ns
     - 10.8 ns
     - 8.3 ns
     - 7.5 ns

Each figure is the longer of the two clocks; the 8 samples at tt lay between 7.4 and 12.2 ns. The comparator decides 5 mV inputs in this bench, so its decision lies well inside the event that ends phase 1; the breakpoint plan's decision window (section 5.7) covers decisions closer to the offset. The clock generator of commit 008dbfa gave 5 events in the same bench at tt (1 ns step), of 19.9, 14.6, 10.0, 26.4 and 60.9 ns: the return of gap 1 made an event of its own 248 ns into the clock, and the start of phase 2 took 61 ns while P2 rose through one finger into its 533 fF.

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

The sndr bench runs to its end on the kit's model cards with a breakpoint plan over the edges of the logic, which a short pre-run of the same deck finds, and with its kT/C draws changing away from every edge. ``tumsize sndr`` and ``make convergence`` make both steps, each run with one ngspice thread and the seed 1 for the kT/C sources.

5.1 Breakpoint plan
-------------------

The pre-run is the bench's own circuit over 8.5 clocks at a 1 ns step limit, which writes every net of the clock generator, the comparator and the bias cell. Every crossing of VDD / 2 that passes from 25 % to 75 % of VDD within 30 ns is an edge. Slower crossings are the ramps of the slow stages, which the step control follows. The plan that the main run takes from these edges is listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Where
     - Breakpoints
   * - edge windows
     - each edge of clocks 4 to 8 of the pre-run, from 4 ns before to 4 ns after, folded into one clock and repeated
     - every 3 ns
   * - decision window
     - from each rise of STROBE, 24 ns long, repeated (until issue 23: to the next rise of P2E)
     - every 4 ns where no edge window lies
   * - one-time windows
     - each edge before clock 4 (the bias cell's release and the first clocks), from 10 ns before to 20 ns after
     - every 2 ns
   * - elsewhere
     - the main run itself: Gear, a 100 ns step limit, rshunt of 10 Gohm
     - none

Two PWL sources without load carry the breakpoints, one repeating with the clock and one for the start. ngspice restarts at each breakpoint with a first-order step of a tenth of the distance to the next, so no edge of the logic starts within a long step. The decision window covers the comparator while it decides, for every input at least 10 uV beyond its offset (section 5.7). Until issue 23 it ran to the next start of phase 2, the whole gap, since with its inputs far from VCM, as under a planted capacitor fault, the comparator could take most of the gap, and the fault runs of that time stopped there without it; in the tt run of section 7 that plan held 92 breakpoints a clock over 176 ns of edge windows and 162 ns of decision span.

The kT/C draw of each input changes in the middle of phase 2, where the input switches are open and no edge falls. ngspice changes a trrandom value once the point at its breakpoint is accepted, so a draw that changed as CLK rose, as in the first bench, stepped the input within the short step that follows the CLK edge's breakpoint, and the tt run stopped at clock 129 (508.058 us, 4.4 ns after CLK began to rise) after 5.89 Newton iterations a point over its length. The same deck with the noise at zero, or with gmin raised to 1e-10, completed 135 clocks at 2.9 iterations a point, and a draw smoothed by a 1 ns RC at the same instant stopped every pre-run at 11.96 us.

The bench's rshunt is 10 Gohm. At 1 Tohm, with the plan above, the 4160-clock runs at ff_hot and of small_feedback_cap at tt stopped at clocks 102 and 172 after 6.6 to 6.7 Newton iterations a point over their length, and at 10 Gohm both completed 180 clocks at 3.3. gmin of 1e-10 in its place completed ff_hot but stopped the fault's pre-run at 27.6 us. The shunt takes about 1.5e-4 of the charge of a floating 100 fF plate over a 150 ns gap, as a linear load.

5.2 Why runs stopped
--------------------

A run that stops names a node that does not locate the fault. ngspice names the first node, in the order of the matrix, whose Newton update is outside tolerance, and when the cells of mod2 were put in another order in private decks, the named node moved to the first node of whichever cell came first (the clock generator's gcx, the comparator's dn, an OTA's rt, a switch's plate). In the ngspice source that was read (the OSDI load routine and the transient loop), the kit's PSP devices are evaluated at the last Newton iterate, with no predicted start, and a failed step is retried at an eighth of its length from that iterate, so once one step fails, the retries start from a diverged solution and the step collapses. In the tt run that stopped at clock 129 (section 5.1), saved over its last 10 us, every node lay within 0.4 V of the rails at the last accepted point.

The previous step's diagnoses, on private decks of 40 to 60 clocks built from the bench with the kit's unmodified cards and the netlists of commit eedc247, showed that an edge of the phases that starts between breakpoints stops the run. A screen ran each variant at tt (100 and 70 ns step limits), ss_hot (100 ns) and ff_hot (100 and 50 ns). The results are listed below.

.. list-table::
   :header-rows: 1

   * - Variant
     - Completed
     - Newton iterations a point
   * - the whole schematic
     - 0 of 5
     - 14 to 21
   * - bias cell and clock generator replaced by pulse sources with 3 ns edges
     - 5 of 5
     - 3.5 to 3.8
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
   * - the whole schematic, breakpoints every 2 ns in fixed windows that hold the edges of every corner
     - 5 of 5
     - 2.7

A tighter reltol (1e-4), a chgtol of 1e-16, a 20 ns step limit, itl4 of 200, maxord 1 or 2, KLU, cshunt, gmin, trtol, xmu and pivot settings each stopped within 1 to 7 clocks, and capacitors on the comparator's latch nodes did not help. The fixed windows cost 1520 points a clock, since they must hold the edges of every corner. The plan of section 5.1 places them on the edges of the run's own corner instead.

5.3 Screens of the plan
-----------------------

The plan's spacings were chosen on private decks that call the runner of ``tumsize sndr`` with other spacings, on the netlists of commit a9a4a7b, which the later commits of this step leave unchanged. The results are listed below, with the kT/C draws at the CLK edge in the first four rows and in mid phase 2 in the others, and rshunt of 1 Tohm in every row but the last.

.. list-table::
   :header-rows: 1

   * - Plan
     - Runs
     - Completed
     - Newton iterations a point
   * - edges faster than 6 ns only, every 1 ns, 60 clocks
     - tt, ss_hot, ff_hot
     - 2 of 3 (tt stopped at an edge of a restoring inverter that no window held)
     - 3.2 to 6.5
   * - every edge within 30 ns, every 1, 2, 3 or 4 ns, 60 clocks
     - tt, ss_hot, ff_hot at each spacing
     - 12 of 12
     - 2.9 to 3.6
   * - a sine of 25 to 100 ns period on a capacitor in the windows, which shortens the step without breakpoints
     - tt at four periods, ss_hot, ff_hot
     - 0 of 6
     - 6.9 to 7.8
   * - every edge every 2 ns, no decision span, 4160 clocks
     - both faults at tt
     - 0 of 2 (clocks 8 and 12, 68 to 78 ns after CLK fell, while the comparator decided)
     - 6.1 to 6.2
   * - every 2 ns with a decision span every 2 ns, 135 clocks
     - tt, ss_hot, and tt and ff_hot with the draw through a 1 ns RC
     - 4 of 4
     - 2.8 to 3.0
   * - every 4 ns, no decision span, 135 clocks
     - tt, ff_hot, both faults at tt
     - 2 of 4 (tt at clock 76, small_feedback_cap_swing at clock 10)
     - 3.6 to 7.8
   * - every 3 ns, decision span every 4 ns, 135 clocks (the plan)
     - tt, ss_hot, both faults at tt
     - 4 of 4
     - 3.1 to 3.3
   * - the plan, rshunt of 1 Tohm, 4160 clocks
     - ff_hot, small_feedback_cap at tt
     - 0 of 2 (clocks 102 and 172); tt, ss_hot and small_feedback_cap_swing were stopped once the cause was found
     - 6.6 to 6.7
   * - the plan, rshunt of 10 Gohm, 180 clocks
     - ff_hot, small_feedback_cap at tt
     - 2 of 2
     - 3.3

A uniform step limit of 2 ns also completed 20 clocks at tt (2.5 iterations a point, 2100 points a clock), and 5 and 10 ns stopped. The plan is the cheapest that completed every screen.

5.4 The whole stimulus at the default step control
--------------------------------------------------

``make -j5 convergence`` runs the whole 4160 clocks with the plan at tt, ss_hot and ff_hot, and at tt with each capacitor fault planted in a copy of the tree. The runs of commit c84333e, whose bench left ngspice's trtol at its default of 7, were started together on 6 cores. The run at ff_hot completed all 4160 clocks. The tt and ss_hot runs and both fault runs stopped while the comparator decided. The runs are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Stop
     - Clocks completed
     - Accepted points a clock
     - Newton iterations a point
     - CPU s a clock
   * - ff_hot
     - none
     - 4160
     - 601
     - 3.29
     - 1.86
   * - tt
     - 9318.610 us, 7 ns after CLK fell
     - 2385
     - 608
     - 6.80
     - 1.83
   * - ss_hot
     - 9674.090 us, 18 ns after CLK fell
     - 2476
     - 706
     - 6.33
     - 1.95
   * - small_feedback_cap, tt
     - 2193.610 us, 12 ns after CLK fell
     - 561
     - 664
     - 6.70
     - 2.03
   * - small_feedback_cap_swing, tt
     - 1408.460 us, 18 ns after CLK fell
     - 360
     - 631
     - 6.65
     - 1.96

The ff_hot run held the Newton iterations of its screens over its whole length. Each run that stopped ran past its screens at about twice their Newton iterations a point, the sign of the runs that stopped before (section 5.1). The tt run's first 820 clocks, run alone with the same seed in section 7, held 3.40, so the iterations rose later in the run, at about 8.6 a point over its last 1565 clocks, and the cause is not found. In a 40-clock screen of small_feedback_cap both integrators swung from rail to rail, so the comparator's inputs leave VCM under the faults, but the tt and ss_hot runs stopped at the decision as well. Neither fault counted as caught, and at that setting the plan did not carry every run through the whole stimulus. Each run's report (build/convergence/corner/CORNER.txt and build/convergence/fault/FAULT.txt) gives the clocks completed, the points a clock, the Newton iterations a point, the CPU seconds a clock with the pre-run, and the SNDR and integrator peaks of a run that completes. At 2.1 to 2.2 CPU s a clock, the cost of the 180-clock runs above, each takes about 2.5 hours.

5.5 Where the runs stopped
--------------------------

Every stop of section 5.4 and of the screens below fell within 20 ns after CLK began to fall (the log gives the time to six digits, about 10 ns at these times), while the comparator decided. One screen saved every node of the circuit: its last accepted point lies 7.8 ns after CLK began to fall and 3.8 ns after the strobe crossed VDD / 2, where the latch regenerated (the losing output fell by 0.31 V and the first inverter after it rose by 0.77 V over that last step of 0.68 ns). ngspice then cut the step from 0.68 ns to 1.25e-19 s on the next point and reported 1174 Newton iterations on it. At that last point every node lay between -0.010 and 3.307 V. Over the last 3000 points, edges of the strobe had lifted the comparator's dn and dp up to 0.22 V above VDD and the outputs of its first inverters up to 0.38 V above it, and pulled a node of the SR latch to -0.30 V.

The screens ran small_feedback_cap_swing at tt, the run that stopped soonest (clock 360), on the netlists of commit edd04b7, whose cells are those of commit c84333e. Each ran in its own copy of the tree with one option of the bench or one spacing of tumsize/steps.py changed, up to 800 clocks, eight at a time on 8 cores. These copies were made by a private script that calls the runner of ``tumsize sndr``. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Variant
     - Result
     - Newton iterations a point
     - Accepted points a clock
   * - the bench (trtol 7), every node saved
     - stopped at clock 360
     - 6.65
     - 631
   * - itl4 of 50 (the default is 10)
     - stopped at the same point, with the same counts
     - 6.65
     - 631
   * - itl4 of 200
     - stopped at clock 230
     - 6.66
     - 634
   * - decision span every 1 ns (the plan's is 4 ns)
     - stopped at clock 216
     - 5.88
     - 924
   * - decision span every 0.5 ns
     - stopped at clock 63
     - 5.31
     - 1323
   * - rshunt of 1 Gohm
     - stopped at clock 23
     - 6.53
     - 714
   * - the KLU solver
     - the pre-run stopped at 19.777 us
     - not run
     - not run
   * - small_feedback_cap, itl4 of 50
     - stopped at clock 561, as without it
     - 6.70
     - 664
   * - trtol of 1 (the default is 7)
     - completed 800 clocks
     - 3.19
     - 826

Four more screens (reltol of 1e-4, the trapezoidal rule, abstol of 1e-11 with vntol of 1e-5, and gmin of 1e-11) were stopped by hand without a result once the screen at trtol of 1 had completed, to free the cores for the whole stimulus at that setting. Of those runs (``make -j5 convergence`` with trtol of 1), ss_hot stopped at clock 37, 1.8 ns after CLK began to rise, where the clock generator's first gate switched, after 6.13 Newton iterations a point over all its clocks; the other four were stopped by hand after 38 minutes without a result. Further 60-clock runs at ss_hot, and then at every corner and fault of the convergence runs, gave the figures below.

.. list-table::
   :header-rows: 1

   * - trtol
     - Runs of 60 clocks
     - Newton iterations a point
     - Accepted points a clock
   * - 1
     - ss_hot (stopped at clock 37, as in the whole run); tt
     - 6.13; 3.15
     - 979; 859
   * - 2
     - ss_hot, tt, ff_hot, small_feedback_cap and small_feedback_cap_swing at tt
     - 3.07 to 3.21
     - 743 to 854
   * - 3, 4, 5
     - ss_hot
     - 3.06 to 3.13
     - 767 to 833

Each run that stopped within 600 clocks took 5.3 or more Newton iterations a point over its length, and each run that completed or ran past 2000 clocks took 3.16 to 3.40 over its first 820 clocks (section 7), so the 60-clock runs screen a setting and prove nothing. The bench sets trtol of 2, which held all five screens at 3.1 to 3.2 iterations a point; 3 to 5 were screened at ss_hot only.

The iteration limit does not stop the runs: at itl4 of 50 the run took the same points to the same stop, so no point of it had needed 10 iterations until then. Denser breakpoints in the decision span, which begins where the strobe's edge window ends, made the runs stop sooner. A tighter truncation-error control completed the screen at half the Newton iterations a point. The mechanism is not proven: one reading is that the default control lets the step grow to 0.5 to 0.7 ns while the latch regenerates, and that one failed Newton solve there leaves the retries a diverged start (section 5.2). Why trtol of 1 doubles the Newton iterations at ss_hot, at every point of the run and not only at its edges, is not known.

The saved run showed a second effect of the decision, in the design itself. As the strobe rises, the comparator's input pair turns on and draws its channel charge from the outputs of the second integrator. In a 60-clock run of the bench at tt on the same netlists (no fault, nodes of the comparator and the second integrator saved at every point), both outputs fell by 0.78 to 0.81 V in common mode at every decision and came back to within 70 mV of their common mode 140 ns later, as phase 2 begins; the differential input moved by at most 0.198 V before the latch decided, and every one of the 56 decisions after the fourth clock took the sign of the input before the strobe. Under small_feedback_cap_swing the dip reached 0.72 to 1.51 V. The comparator's bench drives its inputs from ideal sources and does not show it. tumsize:miss:comparator_kickback keeps the figures; a preamplifier, a smaller input pair or a load on the integrator's outputs would lower it, each at a cost that is not yet weighed.

5.6 The whole stimulus at trtol of 2
------------------------------------

``make -j5 convergence`` on commit 515c3d4, whose bench sets trtol of 2 and whose netlists are those of commit fd098ea, ran the five runs side by side under ``taskset -c 3-7``, while other work held cores 0 to 2. Every run completed all 4160 clocks. The runs are listed below, with the pre-run's CPU seconds counted in each run's clocks.

.. list-table::
   :header-rows: 1

   * - Run
     - Stop
     - Clocks completed
     - Accepted points a clock
     - Newton iterations a point
     - CPU s a clock
   * - tt
     - none
     - 4160
     - 728
     - 3.24
     - 2.370
   * - ss_hot
     - none
     - 4160
     - 819
     - 3.10
     - 2.521
   * - ff_hot
     - none
     - 4160
     - 710
     - 3.20
     - 2.283
   * - small_feedback_cap, tt
     - none
     - 4160
     - 779
     - 3.26
     - 2.537
   * - small_feedback_cap_swing, tt
     - none
     - 4160
     - 741
     - 3.23
     - 2.406

Every run held 3.10 to 3.26 Newton iterations a point over its whole length, as its 60-clock screen of section 5.5 did, so the rise that came before every stop at trtol of 7 did not appear. Each run took 2.6 to 2.9 hours of one core. An earlier ff_hot run of the same netlists and bench, whose companions were cut off by a restart of the machine, gave the same figures to the last printed digit. The SNDR and the peaks of the runs are in section 8.

5.7 The plan on four events
---------------------------

Issue 23 rebuilt the clock generator's edges into four events a clock (section 2.1) and shortened the decision span to a window of 24 ns from each rise of the strobe. Plan section 5.6 gives the cost of a clock as the core's floor, about 10 ms for each breakpoint a clock, and the logic's own Newton work; each term is budgeted below at ss_hot, the dearest corner, before the runs of this section, from the figures of the plan and a 100-clock screen of the sndr bench at ss_hot on the working tree of commit afc9502 with a decision window of 20 ns (one ngspice thread, while seven other runs held the machine's other cores; 34 breakpoints a clock, 502 accepted points a clock, 3.43 Newton iterations a point).

.. list-table::
   :header-rows: 1

   * - Term at ss_hot
     - Before issue 23
     - Budget with four events
   * - floor: the analog core's 918 iterations a clock at 179 PSP devices
     - 0.80 s
     - 0.80 s (the device count did not change)
   * - breakpoints, about 10 ms a clock each
     - 115 a clock, about 1.15 s, most of them in the decision span of 242 ns
     - 35 a clock, about 0.35 s (94 ns of edge windows, the decision window mostly inside the window of phase 1's end)
   * - the logic's own Newton work
     - 0.70 s at tt over five clusters of edges
     - about 0.35 s, scaled by the edge windows (94 against 196 ns)
   * - sum
     - 2.48 s measured (section 7)
     - about 1.5 s

The budget leaves the 1.0 s bound of plan section 5.6 out of reach at 179 PSP devices: the floor and the breakpoints alone come to 1.15 s. The remaining levers are fewer devices, shorter margins about each edge (4 ns today), and the looser reltol, vntol and abstol that issue 23 asks the per-cycle comparison to screen; none of these was tried in this session.

The decision window must hold the comparator's decision for every input at least 10 uV beyond its offset at every corner (design review J3). Private decks of the comparator's schematic (commit 008dbfa, unchanged since; ideal inputs at the common modes of the comparator bench, a strobe from a source with 2 ns edges, reltol of 1e-5, a 2 ns step limit and Gear, as J3 needs for a figure this close to the offset; the balance point found by 14 bisection steps over +-2 mV lay at 0.1 uV at every corner) gave the decision times below, from the strobe's rise at half supply to Q at half supply, on the second strobe after one of the other sign.

.. list-table::
   :header-rows: 1

   * - Input beyond the balance point, common mode
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - 10 uV, 1.30 V
     - 5.44 ns
     - 7.17 ns
     - 4.91 ns
     - 6.17 ns
   * - 10 uV, 1.65 V
     - 4.71 ns
     - 6.16 ns
     - 4.23 ns
     - 5.41 ns
   * - 10 uV, 2.00 V
     - 4.50 ns
     - 5.86 ns
     - 4.04 ns
     - 5.16 ns
   * - 1 mV, 1.30 V
     - 4.25 ns
     - 5.61 ns
     - 3.85 ns
     - 4.82 ns

Each decade closer to the balance point adds about 0.8 ns at ss_hot. On the extracted comparator the bench of doc/comparator.rst read at most 14.7 ns at 1 mV beyond the offset (signoff run of commit 008dbfa, every corner and 8 samples), 2.6 times the schematic's figure; scaled the same way, two decades closer add about 4.1 ns, so the decision at 10 uV beyond the offset ends within about 19 ns of the strobe on the extracted netlist, and the window of 24 ns holds it with the strobe's own edge. No row holds the decision at 10 uV yet, since the comparator bench's tolerances show tens of uV of numerical hysteresis (tumsize:miss:comparator_numerical_hysteresis). Under a planted capacitor fault the comparator's inputs lie far from VCM and it may decide after the window; the fault screens below completed 300 clocks, and no whole fault run has completed with the window yet.

After the budget, ``make cost COST_CORES=0,1 COST_PAIRS='"tt ss_hot"'`` ran the pair of tt and ss_hot on the netlists of commit 2bed8bb (tree of commit 6e0efcd), two 820-clock runs side by side on cores 0 and 1, while the two sndr runs of section 8.1 and three 300-clock screens held other cores for most of that time. ss_hot cost 2.014 CPU s a clock (496 accepted points, 3.40 Newton iterations a point, 36 breakpoints a clock) and tt 1.934 s (478 points, 3.44, 31 breakpoints), against 2.484 and 2.349 s for commit fd098ea (section 7): the points a clock fell by 40 %, and the cost by 19 %. At 1686 iterations a clock the ss_hot run took 1.19 ms an iteration, where the budget took 0.77 ms from the private breakdown on a machine with one run; no breakdown of the measured cost into its terms was run in this session, so the budget's split stands unchecked, and the sum lies 0.5 s above the budget's 1.5 s. The pair of ff_hot and tt was not run.

Screens of 300 clocks, which prove little about the whole stimulus (plan section 5.6), ran on the same netlists with the bench's setting: ff_hot and both capacitor faults at tt completed at 3.36 to 3.44 Newton iterations a point (``make convergence CLOCKS=300`` for those three targets, side by side on three cores), and ss_cold completed 300 clocks at 3.41 (private copy of the tree, section 2). The whole 4160-clock convergence runs of issue 23 were started on commit 217a2a3 (strobe of two fingers, P1B of four) at tt, ss_hot, ss_cold and ff_hot and for both faults; ss_cold stopped at clock 255 (section 2), and the others were stopped after about two hours to free the cores for CI, before their end, so no whole-stimulus run of the clock generator of issue 23 has completed yet.

6 Time-point setting
====================

``tumsize percycle`` (``make percycle``) accepts or refuses the bench's setting by the per-cycle comparison of section 5.5 of the plan. A closed-loop run of the sndr bench gives a bit sequence, which sources then play on Q and QB in two runs of the same deck, one with the bench's setting and one with a 5 ns step limit, each with its own breakpoint plan. The comparator stays in both runs, strobed as in the closed loop, with its outputs on nodes of their own, so that the second integrator keeps its load. In every clock after the fourth, each integrator's step, less the step that the plan's ratios give from that run's own input and DAC sign, must agree between the two runs within 0.01 % of full scale (0.33 mV). Both runs are read late in phase 1, where both integrators hold. tests/test_percycle.py holds a step just inside and just past the bound, the larger of two differences in either order, runs of two sequences or lengths, the comparator's replacement and the kept load, the rows of a trace, and garbled and missing traces, which fail.

The comparison accepts the bench's setting (trtol of 2 with the breakpoint plan). ``make percycle`` ran it over 120 clocks at the three corners of the sndr bench, on the netlists and bench of commit 515c3d4 with the forced runs of commit 2f09b91 (tt on cores 0 to 2, then ss_hot and ff_hot under ``taskset -c 0,1``), and gave the figures below, over 115 compared clocks each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Integrator 1, largest difference
     - Integrator 2, largest difference
     - Points a clock, bench's setting
     - Points a clock, 5 ns
   * - tt
     - 0.0256 mV (clock 6)
     - 0.0223 mV (clock 84)
     - 735
     - 1355
   * - ss_hot
     - 0.0417 mV (clock 117)
     - 0.0085 mV (clock 117)
     - 852
     - 1444
   * - ff_hot
     - 0.0185 mV (clock 76)
     - 0.0197 mV (clock 109)
     - 724
     - 1345

The bound is 0.33 mV, so both integrators agree with the reference within an eighth of it at every corner. The comparison chooses only among settings that completed every convergence run (section 5.6).

6.1 Forced runs without the comparator
--------------------------------------

Until commit 2f09b91 the forced runs took the comparator out of the circuit, and with it the only load on the second OTA's outputs besides Ci2. Those runs refused every setting. They were run at tt over 120 clocks on the netlists and bench of commit c84333e (ngspice's default trtol of 7), with the forced runs' pre-runs at a 0.5 ns step limit, since at 1 ns the pre-run of the circuit without its comparator stopped at 31.5 us. Further candidates were compared with the same sequence and the same 5 ns reference, and a 2 ns run against that reference as well. These runs were made by a private script that calls the same runner. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Candidate step limit
     - Integrator 1, largest difference
     - Integrator 2, largest difference
     - Points a clock
   * - 100 ns (the bench)
     - 0.063 mV
     - 3.42 mV
     - 591
   * - 50 ns
     - 0.065 mV
     - 3.42 mV
     - 618
   * - 20 ns
     - 0.063 mV
     - 3.42 mV
     - 711
   * - 10 ns
     - 0.114 mV
     - 4.63 mV
     - 881
   * - 2 ns
     - 0.110 mV
     - 1.61 mV
     - 2319

In those runs the first integrator agreed with the reference within a fifth of the bound at every setting, while the second differed by 0.3 to 3.4 mV in every clock, following the sign of that clock's DAC (correlation -0.95). The difference did not fall as the step limit fell from 100 to 10 ns, and a 2 ns run differed from the 5 ns reference by half as much. ``make percycle`` on commit fd098ea (trtol of 2) refused the setting in the same way (0.0716 mV and 3.30 mV).

Private decks that call the same runner then wrote every net of the second integrator every 5 ns (netlists and bench of commit 515c3d4, tt, one sequence of 16 and one of 40 clocks from a closed-loop run). In a forced run without the comparator at a 5 ns step limit, the common mode of o2p and o2n rang at a period of 111 to 113 ns from the end of phase 2 on, and grew through phase 1 from 0.25 to 0.37 V to 1.21 to 1.40 V peak to peak in each clock, while the summing nodes followed it through Ci2. The differential output moved with it by up to 10.5 mV peak to peak, about 2.5 % of its own value. At a 2 ns step limit it grew in the same way (period 109 to 111 ns, 0.29 to 0.42 V to 1.25 to 1.37 V), so the ringing is the circuit's and not the step's. At the bench's setting it decayed within the first fifth of phase 1 (from 0.10 to 0.14 V peak to peak to below 2 mV), since the Gear rule at steps near the ringing's period damps it. Over the 40 clocks, the bench's setting differed from the 5 ns reference by 1.70 mV on average against the clock's DAC sign, and a 2 ns run by 0.75 mV with the opposite sign.

With the comparator in place, the ringing dies out. In a closed-loop run with the same output every 5 ns (16 clocks, 5 ns step limit), the outputs' common mode was thrown to 3.13 to 3.21 V as the strobe fell at the start of phase 1, and came back to within 10 mV of its level after 300 to 370 ns. From 400 ns after the strobe fell until 20 ns before it rose, the differential output held within 0.044 mV peak to peak, and as the strobe rose the common mode dipped to 0.85 to 0.88 V (the kickback of section 5.5).

tests/cases/ota_hold.sp holds this in a deck of its own. With its summing nodes floating, the folded cascode of ota2 is compensated by its output load alone, so the deck holds it with Ci2 and a common-mode kick of about 4 fC a side, once with the comparator's inputs on the outputs (strobe low, as in phase 1) and once bare, and prints the ratio of the largest common-mode deviation 1.3 to 1.8 us after the kick over that at 0.3 to 0.8 us. On the schematics at the four corners the ratio was 3.95e-4 to 5.77e-4 with the comparator, and 0.996 to 1.034 bare, and tests/test_ota_hold.py holds the ratio with the comparator below 0.01 at tt. A private sweep of the deck at tt and ss_hot, with a capacitor from each bare output to ground in place of the comparator, gave ratios of 0.223 and 0.092 at 5 fF, 0.0061 and 0.0039 at 10 fF, and below 1e-4 at 20 fF, so the loop needs about 10 fF on each output while the integrator holds.

On the extracted netlists of the drawn ota2, comparator and bias (``signoff sim`` of the deck at tt and in 8 samples, with the deck listed in signoff/mod2.toml for that run only), the bare copy did not ring (ratio 6.2e-4 at tt), since the drawn outputs carry their own wiring. The ratio with the comparator read 0.020 at tt and 0.049 to 0.278 in the samples, but the waveforms that were read (tt and samples 1 and 7) hold no ringing: after the kick the common mode returns slowly and without overshoot, and in the samples it sat between 1.29 and 2.06 V, where the CMFB pairs are partly steered (design review D1). The deck's ratio therefore measures a ring only where the common mode settles fast, and it is not a sign-off row. tumsize:miss:ota2_hold_common_mode keeps the slow return and the offset of the common mode under mismatch.

Issue 22 repaired both defects in the cells. Each OTA now carries a cap_cmim load of its own on each output (200 fF in ota1, 100 fF in ota2), and benches/hold.sp holds the common mode of each in hold to its own rows at every corner and in 8 samples on the extracted netlists (doc/ota.rst, section 3). The comparator has a smaller input pair (4 um by 1 um against 12 um by 1 um) with compensation devices on its inputs and shielded routing, and benches/kick.sp holds its common-mode kick on ota2's held outputs, from the strobe and from the reset, to at most 0.1 V and its differential residue to at most 1 mV (doc/comparator.rst). The deck of tests/cases/ota_hold.sp and its test stay, with its comment brought up to date; its bare copy now carries the own load. The 4160-clock sndr runs at tt and ss_hot with the new cells (netlists of commit 008dbfa) completed, and section 8.1 gives their figures beside those of commit 515c3d4.

7 Cost of the long benches
==========================

The cost of a clock of section 5.6 of the plan was measured with ``make cost``: two 820-clock runs of the sndr bench side by side under ``taskset -c 0,1``, first tt with ss_hot and then ff_hot with tt, on the netlists and bench of commit fd098ea (trtol of 2), while the earlier convergence runs of the same commit held 5 other cores. The figures below count the pre-run's CPU seconds in the run's clocks.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU s a clock
     - Accepted points a clock
     - Newton iterations a point
     - Breakpoints a clock
     - Wall time
   * - tt (beside ss_hot)
     - 2.349
     - 730
     - 3.24
     - 92
     - 1846 s
   * - ss_hot (beside tt)
     - 2.484
     - 821
     - 3.10
     - 115
     - 1957 s
   * - ff_hot (beside tt)
     - 2.201
     - 711
     - 3.20
     - 91
     - 1740 s
   * - tt (beside ff_hot)
     - 2.311
     - 730
     - 3.24
     - 92
     - 1831 s

The cost is 2.48 s a clock, at ss_hot, against the bound of 0.3 s, and every run held fewer than 5 Newton iterations a point. The whole-stimulus runs of section 5.6, five side by side on five cores, cost 2.28 to 2.54 s a clock. ss_hot costs most because its gaps are longest, so its decision span is too. The same measurement on the bench of commit c84333e, at ngspice's default trtol of 7, gave 1.874 and 1.873 s a clock at tt, 1.983 at ss_hot and 1.788 at ff_hot, with 602 to 708 points a clock, so trtol of 2 costs about a quarter more.

``signoff`` runs the sndr and duty benches at the corners that its report lists, so the long benches hold about 31900 clocks (section 5.6 of the plan). At 2.48 s a clock that is about 22.0 hours of one core, or about 11.0 hours on 2 cores on top of today's CI, against the ceiling of 110 minutes and the 60 minutes of the specification. CI without the long benches took 2238 s (37 minutes) on a clean clone of commit 437a204 under ``taskset -c 0,1`` with an empty HOME, while the convergence runs of section 5.6 held 5 other cores, 659 s of it in ``make test`` and 1090 s in ``signoff run``. The sndr, swing, supply and duty rows stay in signoff/pending with this projection, and tumsize:miss:ci_time_2_cores and tumsize:miss:cost_a_clock are listed.

The levers tried in this step are the breakpoint plan (from 1520 points a clock in fixed windows to 610 to 810 in the plan's), wider spacings (4 ns stopped 2 of 4 screens), a pacing source in place of breakpoints (0 of 6) and a uniform step limit (2 ns completes at 2100 points a clock). The points a clock now gather in the windows of the clock generator's edges and the comparator's decision, so the lever that remains is fewer edges of the logic in each clock, and fewer devices. trtol of 2, which the whole stimulus needed (section 5.5), added about a quarter to the cost.

8 SNDR
======

The runs of section 5.6 give the first transistor-level SNDR of the mod2 schematic on the kit's model cards, from the last 4096 bits with a periodic Hann window. Their figures are listed below. The harmonics were read from each run's bitstream by a private script with the same window, over the three bins of each tone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
   * - SNDR
     - 74.41 dB
     - 74.85 dB
     - 78.61 dB
   * - SNR
     - 84.56 dB
     - 86.04 dB
     - 84.62 dB
   * - THD
     - -74.85 dB
     - -75.19 dB
     - -79.86 dB
   * - Third harmonic (bin 15)
     - -74.7 dBc
     - -75.0 dBc
     - -79.3 dBc
   * - Second harmonic (bin 10)
     - -95.7 dBc
     - -96.8 dBc
     - -96.5 dBc
   * - Integrator 1, settled differential peak
     - 1.090 V
     - 1.088 V
     - 1.083 V
   * - Integrator 2, settled differential peak
     - 0.804 V
     - 0.792 V
     - 0.770 V
   * - Integrator 1, largest differential excursion
     - 1.820 V
     - 1.088 V
     - 1.521 V
   * - Integrator 2, largest differential excursion
     - 0.809 V
     - 0.913 V
     - 0.772 V
   * - Ones in the bitstream
     - 50.0 %
     - 50.0 %
     - 50.0 %

On the schematic every corner lies above the 60 dB of sndr_db and the 70 dB of its stretch row. The rows stay in signoff/pending, since the bench is not in signoff/mod2.toml (section 7) and mod2 has no layout. The SNDR at tt lies 7.6 dB below the behavioural model's 82 dB, within the 10 dB that the plan lets stand without a search for the cause, but outside the 3 dB of the loop proof (tumsize:proof:loop). The third harmonic sets it at every corner, while the SNR lies 6 to 11 dB above the SNDR. Its cause is not found. It does not follow the first integrator's excursion, which reaches 1.82 V at tt and stays at its settled peak at ss_hot, where the third harmonic is as high.

The first integrator's largest excursion lies 0.73 V above its settled peak at tt and 0.44 V at ff_hot, since the DAC step on Cs1 reaches the output ahead of the OTA in phase 2. tumsize:miss:phase2_excursion keeps the case. An earlier 100-clock run on a private copy of the model cards (with the junction-side bulk resistances at zero, a diagnosis only) showed 2.19 V against 0.90 V settled.

Both capacitor faults ran to their last clock at tt, with the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - small_feedback_cap (Ci1 / 4)
     - small_feedback_cap_swing (Ci2 / 4)
   * - SNDR
     - 32.76 dB
     - 75.40 dB
   * - Integrator 1, settled differential peak
     - 3.244 V
     - 1.089 V
   * - Integrator 2, settled differential peak
     - 3.244 V
     - 3.068 V
   * - Behavioural model, SNDR over 8 seeds
     - 26.2 to 28.6 dB
     - 69.2 to 72.2 dB

small_feedback_cap drives both integrators to the rails and reads 27 dB below the 60 dB of sndr_typ_db, so the sndr bench sees it. small_feedback_cap_swing leaves the SNDR above every row, as the model predicted, and its second integrator's peak of 3.07 V lies past the 1.6 V of swing_v, where the model, with its output limit, reached 2.00 V. A fault counts as caught only where a sign-off row judges it, so both stay in signoff/pending until the sndr and swing benches enter signoff/mod2.toml.

8.1 With the comparator and OTA loads of issue 22
-------------------------------------------------

The whole stimulus ran at tt and ss_hot on the mod2 schematic with the cells of issue 22 (netlists of commit 008dbfa, identical to views/mod2/spice of commit 7fbffaf) and the bench and breakpoint plan of that commit (trtol of 2, decision span to the next start of phase 2), each run with one ngspice thread in its own copy of the tree, ``tumsize sndr build/mod2 --cycles 4160``, side by side with other runs on the machine's other cores (from 06:28 to about 10:00 on 2026-12-26). Both completed all 4160 clocks. The figures below come from each run's report; the harmonics and OTA2's output common mode were read from each run's trace by a private script, the harmonics with the window of section 8 over three bins of each tone. The excursions here are those of the trace linearised to eight points a clock, as the bench of that commit gave them; the accepted-point figures of section 5.7's bench came later.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, issue 22
     - tt, commit 515c3d4
     - ss_hot, issue 22
     - ss_hot, commit 515c3d4
   * - SNDR
     - 77.70 dB
     - 74.41 dB
     - 77.28 dB
     - 74.85 dB
   * - SNR
     - 80.93 dB
     - 84.56 dB
     - 84.57 dB
     - 86.04 dB
   * - THD
     - -80.50 dB
     - -74.85 dB
     - -78.18 dB
     - -75.19 dB
   * - Third harmonic (bin 15)
     - -79.4 dBc
     - -74.7 dBc
     - -78.1 dBc
     - -75.0 dBc
   * - Second harmonic (bin 10)
     - -88.7 dBc
     - -95.7 dBc
     - -88.1 dBc
     - -96.8 dBc
   * - Integrator 1, settled differential peak
     - 1.061 V
     - 1.090 V
     - 1.044 V
     - 1.088 V
   * - Integrator 2, settled differential peak
     - 0.760 V
     - 0.804 V
     - 0.706 V
     - 0.792 V
   * - Integrator 1, largest differential excursion
     - 1.121 V
     - 1.820 V
     - 1.045 V
     - 1.088 V
   * - Integrator 2, largest differential excursion
     - 0.760 V
     - 0.809 V
     - 0.712 V
     - 0.913 V
   * - OTA2's output common mode, last 4096 clocks (eight points a clock)
     - 1.654 to 1.690 V
     - not read
     - 1.653 to 1.679 V
     - not read
   * - OTA2's output common mode after the first clock
     - 1.585 to 1.690 V
     - not read
     - 1.572 to 1.679 V
     - not read
   * - CPU s a clock, pre-run counted
     - 2.902
     - 2.349
     - 3.028
     - 2.484
   * - Accepted points a clock, Newton iterations a point
     - 721, 3.19
     - 730, 3.24
     - 813, 3.07
     - 821, 3.10

The SNDR rose by 3.3 dB at tt and 2.4 dB at ss_hot, and the third harmonic fell by 4.7 and 3.1 dB. The first integrator's excursion in phase 2 at tt fell from 1.82 V to 1.12 V, 0.06 V above its settled peak: OTA1's own load of 200 fF holds its output against the DAC step on Cs1, which tumsize:miss:phase2_excursion named. The third harmonic still sets the SNDR at both corners, and the SNR at tt fell by 3.6 dB, which issue 24 takes up with the third harmonic. The second harmonic rose to -88 dBc at both corners. OTA2's output common mode stayed within 1.57 to 1.69 V at the trace's eight points a clock over both runs, against the 0.8 V pull of the strobe and the 3.2 V of the reset that the comparator of step 4 gave (section 6.1); the trace's points lie inside the phases, so the kick itself is not in them, and benches/kick.sp holds it (doc/comparator.rst). The CPU seconds a clock are higher than those of commit 515c3d4 at about the same points and iterations a clock, since these runs shared the machine with up to twelve other runs; they are no cost figure (section 7).

