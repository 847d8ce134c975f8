=====================================
mod2 schematic, switches and clocking
=====================================

1 Design
========

mod2 is the second-order, 1-bit, fully differential modulator of the plan, assembled from the cells below. Each integrator samples its input on a pair of capacitors in phase 1 and moves the charge, less the DAC charge, onto its feedback capacitors in phase 2. Bottom-plate sampling is used: the top plates, which face the summing nodes, are switched by the early phases P1E and P2E, and the bottom plates by the delayed phases P1 and P2. The comparator is strobed as phase 1 ends, and the SR latch holds the bit through the next phase 2, where it selects the DAC rail of both integrators and drives DOUT.

The cells are sized by ``tumsize size switches|capacitors|clockgen|mod2`` and netlisted with xschem. The mod2 schematic instantiates each cell through a generated symbol. None of these cells is drawn yet, so each is listed in signoff/mod2.toml without a layout, and its rows hold the schematics (section 4).

The cells of mod2 are listed in the following table, with their schematic devices.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Function
     - Devices
   * - xb
     - bias
     - references, VCM and the fast-start pulse FS
     - 127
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
     - phases, strobe, reset, DAC selection and DOUT
     - 66
   * - xs1, xs2
     - switches1, switches2
     - sampling, DAC and reset switches
     - 16, 19
   * - xk1, xk2
     - capacitors1, capacitors2
     - unit cap_cmim arrays
     - 36, 26

The nets vbn, vbp, vcm, o1p, o1n, o2p and o2n carry the names of the plan in the top cell. The bias cell gained one output port, FS, the fast-start pulse that the clock generator needs for the reset of the integrators.

2 Clock generator and reset
===========================

CLK meets RST at the first gate of the clock generator (a NOR), where RST is high while PD is high and until the fast-start pulse ends. While RST is high, phase 1 is held on and phase 2 off, the strobe is low, so the comparator rests in its reset, and the reset switches hold both plates of each Ci at VCM. The sampling capacitors therefore follow VCM through the fast start, and no internal node toggles while CLK runs. A reset that opened every switch instead left the sampling capacitors floating, and the first phase 2 after the release dumped their stale charge onto the summing nodes.

Each phase is a NOR or NAND of the gated clock and the delayed end of the other phase, followed by an early phase and a delayed phase. The two slow stages are current-starved inverters, a 16 um long device charging a MOS capacitor:

- the lead stages (P1E to P1B, P2E to P2B) delay the delayed phase's falling edge, so that the top plates open first;
- the gap stages hold the other phase off after a phase ends. The strobe rises as phase 1 ends, so the gap after phase 1 also gives the comparator its 100 ns decision limit before the DAC selection closes.

Each gap stage is followed by three inverters: a 4 um long one, which limits the crossover current while the slow node crosses, and two short ones, which hand a sharp edge to the stacked gate that follows (section 5). The sizing picks the smallest MOS capacitor whose slow edge meets its target at the fastest table corner, from the charge that the node must move to the next inverter's switching level over the weak device's current, with the gates on the node counted. The stages of the sizing are listed below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Weak device
     - MOS capacitor
     - Target at the fastest corner
     - Hand calculation, tt 27 C
   * - lead1, lead2
     - PMOS 0.3/16 um
     - 4 by 1 um, 4 by 2 um
     - 10 ns
     - 17.7, 17.4 ns
   * - gap1
     - NMOS 0.3/16 um
     - 3 fingers of 4 by 8 um
     - 90 ns (100 ns less the lead)
     - 136.9 ns
   * - gap2
     - PMOS 0.3/16 um
     - 4 by 16 um
     - 100 ns
     - 129.1 ns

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

Since the cells have no layout, ``signoff`` fails each row and judges the schematics under the item ROW/schematic. The rows stand in signoff/pending until the layouts exist. In the ``signoff run`` of ``.ci/run`` on a clean clone of commit d9912bc (2 cores, 1347 s in all), every schematic item was met at the four corners and in the 8 samples at tt; the figures are listed below, the worst of each row first.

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
     - 130.9 ns at ss_cold
     - 130.9 to 240.6 ns
     - 149.6 ns
   * - cg_lead_ns
     - 23.2 ns at ss_cold
     - 23.2 to 35.1 ns
     - 25.3 ns
   * - cg_strobe_ns
     - 193.5 ns at ss_cold
     - 193.5 to 278.1 ns
     - 217.1 ns
   * - cg_pd_toggles, cg_pd_state
     - 0
     - 0
     - 0

The largest switch time constant is that of the Ci1 reset switches; the sampling and DAC switches stay below 6 ns. ss_cold is the fastest corner of the clock generator, whose 16 um devices lose more to temperature than they gain from the slow process. The second phase lasts 1.71 to 1.78 us over the corners (phase2_ns, printed and not a row), against the 1.75 us of integration time in the plan.

The hand calculations were compared once with a simulation. The VCM switch and the DAC switch to VDD read 12.32 and 12.27 kohm in benches/switches.sp at tt, against 12.3 kohm from the tables (tests/test_switches.py holds them within 15 %). The gaps read 188.9 and 152.0 ns in benches/clockgen.sp at tt, against 136.9 and 129.1 ns from the sizing's estimate of charge over the weak device's current, 38 % and 18 % high, since the estimate leaves out the Miller charge of the next gate and the three restoring inverters (tests/test_clockgen.py holds them within 45 %, which a factor of 2 misses). The gaps were printed among the study figures of ``make test`` in the clean-clone CI run of commit d9912bc, and the resistances by benches/switches.sp at tt in the ``signoff run`` of the same CI run.

5 Transient convergence
=======================

No transistor-level transient of mod2 ran to the end on the kit's models. Every run of benches/sndr.sp on the mod2 schematic at tt stopped with "Timestep too small" between 3.1 and 24 us, one to six clocks after the release, whatever the setting: Gear or trapezoidal integration, a step limit of 100, 50, 20 or 2 ns, reltol from 5e-3 to 1e-4, vntol, abstol, itl4, cshunt of 5 fF to 30 fF, rshunt, or KLU. The clock generator alone stopped the same way after 2 us to 350 us, and so did a subset of its first 18 devices.

The cause was traced with a copy of the kit's PSP103 Verilog-A source compiled with OpenVAF, with a strobe on terminal voltages beyond 20 V. Newton iterates reached 1e2 to 1e7 V on logic nodes and on the internal junction nodes of the devices, and after the step was cut, each retry started from the same diverged voltages until they turned to NaN. The OSDI models have no voltage limiting, and the iterate is not reset to a predicted value after a rejected step. The kit's hv model cards put a bulk resistance of 5000 l/w ohm between each junction and the bulk (rjunso, rjundo), up to 266 kohm for a 0.3/16 um device, which leaves each junction node weakly tied. In a private copy of the model cards with both set to zero, the clock generator alone completed 2 ms in every setting that had stopped on the kit's cards, and mod2 ran 100 clocks, twice, at Gear with a 100 ns step limit. The copy does not cure it: trapezoidal integration and a 400 ns step limit still stopped within 20 clocks, and a run of the whole 4160 clocks at Gear with a 100 ns limit stopped after 248 clocks (969 us, 999 s), in the same way. The private copy is a diagnosis only: it is not the kit's process, no row is judged on it, and it is not committed.

Two changes of the design came out of this work and are kept on their own merits: the reset holds phase 1 rather than opening every switch (section 2), and the gap stages hand sharp edges to stacked gates. The bench for the clock generator starts its operating point from the power-down state, which ngspice did not find from a flat start at ss_cold. The miss stands in signoff/pending as tumsize:miss:sndr_convergence.

6 Cost of the long benches
==========================

The cost of a clock was measured on the mod2 schematic at tt with ``tumsize sndr``'s deck, on the private model copy of section 5, since the kit's cards stop within a few clocks. Each run was one ngspice thread, with up to six runs sharing the 8 cores of the machine. The runs are listed below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Clocks
     - s a clock
     - Accepted points a clock
     - Newton iterations a time point
   * - Gear, 100 ns step limit (the bench)
     - 20
     - 3.50
     - 261
     - 7.3
   * - Gear, 100 ns
     - 100
     - 3.45
     - 261
     - not read
   * - Gear, 20 ns
     - 20
     - 3.23
     - 390
     - 5.2
   * - Gear, 50 ns
     - 20
     - 3.72
     - 285
     - 6.8
   * - Gear, 100 ns, reltol 3e-3
     - 20
     - 2.76
     - 180
     - 9.2
   * - Gear, 100 ns, trtol 20
     - 20
     - 3.52
     - 178
     - 8.9
   * - Gear, 100 ns, reltol 1e-4
     - 20
     - 5.68
     - 644
     - 4.7
   * - Gear, 100 ns, cshunt 10 fF
     - 20
     - 3.26
     - 306
     - 5.5
   * - Trapezoidal, 200 ns, reltol 3e-3, trtol 20
     - 20
     - 3.11
     - 116
     - 14.1

Trapezoidal integration with a 100 ns step limit and Gear with a 400 ns limit stopped within the 20 clocks. The Newton iterations count every time point tried, rejected ones included.

A clock costs about 13 ms for each accepted point and 1.4 ms for each Newton iteration with the 367 schematic devices, so the 7 iterations a time point and the 261 points a clock set the cost, more than the device count does. The plan assumed 0.25 to 0.6 s a clock.

The long benches of the specification take about 24000 clocks: the sndr bench at tt, ss_hot and ff_hot and its fault (4 runs of 4160), the swing bench at four corners and its fault with the short stimulus of the plan (5 runs of 300), the supply bench at four corners and in 8 samples (12 runs of 64), and the duty bench at three corners (3 runs of 1700). At 3.45 s a clock that is 23 hours of one core, or about 11.5 hours on 2 cores on top of today's CI, against the bound of 100 minutes. The sndr, swing, supply and duty rows therefore stay in signoff/pending with this projection, and tumsize:miss:ci_time_2_cores is listed.

The levers of the plan were measured or bounded as follows. No time-point setting gained more than 21 % (reltol 3e-3), and none of them has been through the per-cycle comparison of the plan, so none is taken. Fewer logic instances can remove at most the clock generator's 66 devices of 367, and merged rppd strings 45 strips, which are cheaper than MOS devices, so both together are bounded to about a factor of 2. Closing the gap needs a factor of about 7, and the Newton iterations a point are the place to look once the transient converges on the kit's models.

7 SNDR at tt
============

No SNDR of the mod2 schematic has been measured, on the kit's models or on the private copy, since no transient ran to its end (section 5); the longest run held 248 clocks against the 4160 that the bench needs. The 10 dB check of the issue against the model therefore could not be made. The behavioural model of the plan reads about 82 dB at tt with these coefficients and kT/C noise. In the 100-clock run on the private model copy of section 5 (gear, 100 ns step limit, the bench deck cut to 100 clocks, on the working tree of this step), the loop stayed in regulation: 59 of the 100 bits were high while the sine rose through its first eighth, the first integrator's settled differential output (late in phase 1) stayed within 0.90 V, and the second's within 0.78 V. About 50 ns into each phase 2, however, the first integrator's differential output swung out to as much as 2.19 V and its common mode down to 1.18 V before it settled. The DAC moves the bottom plate of Cs1 by up to 2.5 V as phase 2 begins, and the step reaches the summing node and the output ahead of the OTA. The sndr post step therefore prints both the settled peak (peak1_v, peak2_v) and the largest excursion (excursion1_v, excursion2_v); which of the two the swing row of step 6 (b) holds is a choice for that step, and the excursion is listed as tumsize:miss:phase2_excursion.
