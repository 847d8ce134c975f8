=====================================
mod2 design review findings
=====================================

1 Findings of the plan review
=============================

The findings below come from the review of the mod2 plan, held before any design work. Each is listed with the case that fails, its severity, the fix that the design carries, and the test or run that covers it. A finding whose part is not built yet names the step that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With k1 = 0.25 the first integrator peaks at 1.10 V on each output at -6 dBFS, twice the planned OTA range, and clipping both integrators gives about 31 dB SNDR.
     - critical
     - k1 = 0.125, k2 = 0.5, g = 0.25, OTAs linear over +-1.0 V on each output, and the binding swing row.
     - ``tumsize plan`` prints each integrator's peak at -6 and -3 dBFS and refuses a ratio set that breaks the rule. tests/test_loop.py shows k1 = 0.25 breaking it, and tests/test_plan.py replaces such a ratio and refuses a design where no ratio meets the rule. The swing bench comes with the modulator (step 5).
   * - R2
     - A sinc3 decimator of 128 cannot deliver a valid sample within 20 us, and 15 wrong clocks move the sample by only 0.33 LSB.
     - critical
     - Decimator reset at PD release, bursts of at least 510 clocks, first_valid_us of 0 us or at least 500 us, and the startup row for the analog start-up.
     - tests/test_decimate.py: 40 wrong clocks read at least 500 us, a stuck and a wrong-valued burst are refused (case S1), and 15 wrong clocks read 0 us, kept as a listed miss. The duty bench comes with step 7.
   * - R3
     - At 1.3 ms for each device and clock cycle, four SNDR corners, four duty corners and the faults need about 112 minutes on one core.
     - critical
     - At most 150 devices and 50 time points a cycle, long benches at tt, ss_hot and ff_hot only.
     - Not covered yet. The timed SNDR runs come with the modulator (step 5) and its extracted netlist (step 6).
   * - R4
     - A fourfold smaller Ci2 hurts only through OTA2 clipping, so the SNDR row stays above 60 dB.
     - critical
     - The SNDR fault entry stays, and the swing row catches the same patch.
     - tests/test_loop.py runs the fault in the behavioural model (SNDR still above 60 dB, integrator 2 asking for about 1.7 V), and ``tumsize plan`` prints the case. Both fault entries come with the modulator (step 5).
   * - R5
     - Two 4096-point loops that differ by small model errors miss a 3 dB agreement in about one run in five.
     - major
     - The agreement is proved on 16384 points against the mean of 32 model seeds, and the 4096-point difference is a score only.
     - tests/test_loop.py compares the model with itself over 30 seeds at both lengths and prints the counts. In ``make test`` of the clean-clone CI run of commit 1dd1bf6, 10 of 30 seeds differed by more than 3 dB at 4096 points, and at 16384 points 1 of 30 did, while none missed the 30-seed mean by more than 3 dB.
   * - R6
     - An open-loop OTA under mismatch rails its outputs, since 1.4 mV of offset exceeds the 0.38 mV that 70 dB of gain allows.
     - major
     - The ota bench closes a DC-only loop through 1 TH, drives the AC through 1 F, reads the gain at 1 Hz and prints vod_mv.
     - benches/ota.sp, run by ``signoff run`` at four corners and 8 mismatch samples (rows ota_gain_db and ota_gain_mc_db). The run without the servo is not recorded yet.
   * - R7
     - A fast-start charge pulse trimmed at tt leaves VCM 0.54 V low at ss_hot, and a floating VCM recovers in 30 us after a short gap.
     - major
     - VCM is tied to VSS in power-down, and a divider of one twentieth of the resistance pulls it up by ratio.
     - In part. benches/startup.sp probes VCM at every corner and in 8 mismatch samples (rows startup_us and startup_mc_us), and the no_fast_start fault shows the slow divider alone taking more than 20 us at every corner (doc/bias.rst). The duty bench with power-down gaps comes with step 8.
   * - R8
     - ``tumsize lut --temps -20,27,85`` exits 2 under plain argparse.
     - major
     - A list value that starts with a minus sign is bound to its option before parsing.
     - tests/test_cli.py: the documented line read as three temperatures, and ``-20,,85``, an empty list and a missing value refused.
   * - R9
     - The SQNR headroom was stated as 90 dB.
     - minor
     - The plan states about 78 dB at 4096 points and 83 dB at 16384 points.
     - tests/test_loop.py prints the SQNR of the ideal loop with kT/C noise over 32 seeds at both lengths. In ``make test`` of the clean-clone CI run of commit 1dd1bf6 it read 82.4 dB (standard deviation 2.3 dB) at 4096 points and 82.3 dB (1.0 dB) at 16384 points, so the 78 dB of the plan is low by about 4 dB.
   * - R10
     - Current for each um on a 0.3 um finger differs from a 10 um device by up to 48 %.
     - minor
     - The tables are swept at the finger widths that sizing uses (0.3, 0.5, 1, 2 and 4 um), and sizing picks a finger width from that grid and scales by finger count only.
     - tests/test_lut.py compares table points with a direct ngspice operating point at the same finger width. The prediction check of a narrow-finger device comes with step 3.
   * - P1
     - trnoise gives a different sequence in every ngspice 45 run, whatever the seed.
     - major
     - Sampling noise uses trrandom sources held for one clock, sized from kT/C.
     - tests/test_ktc.py runs a trrandom deck twice with one seed (identical samples) and once with another (different samples), and holds the kT/C sizing to ngspice ``.noise`` of an on sg13_hv_nmos switch at 27 C and 85 C within 3 %.

2 Cases of the second review
============================

A second reading of the plan and the specification gave the cases below. The benches and cells that they concern are not built yet, so each is kept as a rule for its part and named in the reason of its pending row.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - Rule for the part
   * - S1
     - A modulator that stays stuck after a repeated PD release gives y1 = y2, so the duty figure reads 0 us and passes.
     - The measurement holds each decimated output to a settled reference as well as to the next output, and tests/test_decimate.py refuses a stuck and a wrong-valued burst. The duty bench, not built yet, must take the reference from a settled continuous run at the same non-zero DC input.
   * - S2
     - Power-down leaves the charge on Ci1 and Ci2 undefined. After a long sleep, leakage can leave the summing nodes far from VCM, and their common mode recovers only with a 33 us time constant.
     - The integrators get PD-controlled switches that short each Ci and hold its nodes at VCM until fast start ends, and the duty bench starts bursts from leaked states with the outputs at either rail and at opposite rails.

3 Found while designing the OTA
===============================

The cases below were found while the OTA was sized and drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Finding
     - State
   * - D1
     - The CMFB pairs compare each output with VDD / 2. A PMOS pair steers fully once the input facing the rising output reaches its threshold while the VCM side carries the whole tail, so its range is at most VDD - VCM - 0.2 V - Vth, about 0.82 V at tt, whatever its length or degeneration. Past that the common mode drifts with any current imbalance. In the ota bench of the clean-clone CI run of commit 315d93e, the gain with the outputs at +-1.0 V fell to 55 to 66 dB over the corners and to 31 to 57 dB under mismatch, and at +-0.8 V to 66 dB under mismatch.
     - Open, and out of reach with this kind of CMFB at 3.3 V; the 1.0 V target goes back to the plan. The ota bench prints the gain at the -3 dBFS peak of the plan (0.66 V), where it stayed at least 73.7 dB over the corners and 8 mismatch samples of that run, and at 0.8 V and 1.0 V.
   * - D2
     - Magic extracts one device for each finger, so each OTA has about 150 devices after extraction against 43 in its schematic, and two OTAs alone pass the 150 devices that the CI time budget allows for mod2.
     - Fixed for the OTAs by the own extraction, which merges the fingers of each device (doc/extraction.rst): 41 instances for each OTA in the clean-clone CI run of commit 32e49c1, where Magic gave 149 and 157. The modulator's transient benches must still be timed on the extracted netlist before the budget is taken as met.
   * - D3
     - The cascode-bias diodes were sized for the current of their own polarity's half leg instead of the leg that feeds them, which put the fold node of ota2 at 0.14 V in a schematic operating point and cut its gain.
     - Fixed. tests/test_size.py holds the fold and source nodes of both sized netlists to their planned voltages within 40 mV in an ngspice operating point.
   * - D4
     - The mirror references were single unit fingers, and their mismatch moved every current of the OTA together. In the clean-clone CI run of commit 2c5a669, ota2 drew 4.13 uA, bias included, in one of 8 mismatch samples, above its budget of 4 uA, while the sizing allowed 8 % for about three standard deviations of the spread.
     - Fixed. Each reference is four unit fingers, two in series on each of two branches: one unit on four times the area. In the run of commit 315d93e the currents stayed at most 5.77 uA for ota1 and 3.83 uA for ota2 over the 8 samples. tests/test_size.py holds the supply current of each sized netlist to the sized current within 3 % in an ngspice operating point.
   * - D5
     - Each OTA layout takes about 16000 um2 (16511 and 16112 um2 in the run of commit 315d93e), against about 3000 um2 for each OTA in the area estimate of the plan. The long mirror devices, the row-per-group floorplan and the routing channels take the space.
     - Open. With both OTAs at about a third of the 100000 um2 core limit, the floorplan must be packed before the modulator layout (step 6).

4 Found while designing the comparator
======================================

The cases below were found while the comparator and the prediction check were built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Finding
     - State
   * - D6
     - A NAND SR latch on the StrongARM outputs loads them by the state it holds, so the comparator kept a memory of its last decision: in a ``signoff sim`` of that first, uncommitted design on the schematic at tt, with Q held low, the balance point of the inputs lay at 29 mV. One inverter on each output still passed the state back through its Miller capacitance while the outputs regenerated, and in the same kind of run the extracted netlist decided one or two of six strobes wrongly at ss_hot and ss_cold, 1 mV beyond the offset.
     - Fixed. Two inverters on each output drive the SR latch, and the PMOS of the first is 4 um long, so that it switches only once the latch has decided. With plain inverters (commit 4542fd2) the extracted netlist passed, but the schematic at tt still needed more than 1.5 mV beyond its steady-state balance point on the first strobe after the DC start. The alternating-sign rows (cmp_alternate_errors and its samples) hold the fix on the extracted netlists, and a ``signoff sim --schematic`` of the skewed design passed them at every corner and in 8 samples.
   * - D7
     - Internal nets named qb and qa beside the port QB: SPICE, ngspice and netgen fold case, so the schematic shorted them, while klayout-pex and the project's own comparer, which keep case, matched the layout. Magic's LVS in ``signoff`` found the difference.
     - Fixed. The sizing refuses a netlist with nets that differ only in case (tests/test_comparator.py).
   * - D8
     - The layout generator put tracks in the order in which nets appear, so CLK ran beside DN (5.2 fF against 0.9 fF to DP) and the paired tracks had different lengths. With a tail that is only a switch, the pair integrates at about 0.9 V of overdrive, and the extracted comparator read 18 mV of offset at tt against 3 uV on the schematic (``signoff sim`` of the uncommitted design, coupling read from its klayout-pex netlist).
     - Fixed. Declared pairs of nets are routed as mirror images over equal lengths, the devices of a row are placed as mirror images, and the tail is sized for gm/ID 10 of the pair as integration starts. The offset read 2.9 to 3.2 mV over the corners and at most 6.9 mV in 8 samples in the clean-clone CI run of commit 3ff5aea (doc/comparator.rst).
   * - D9
     - The prediction check failed the sinks and top sources of both OTAs. They sit at 0.22 and 0.30 V from their rails, where gds changes by about 2 % for each mV. The tables, swept in 0.1 V steps of VDS, read the sink's gds of ota1 31 % high at its simulated operating point (a single comparison on the working tree of commit 0208d7b); the sizing took the current of a 0.5 um leg finger as half that of a 1 um finger, which put the vcn and vcp diodes 10 to 20 mV off; and it took the source-drain voltage of the input pair as VCM - 0.52 V instead of its tail voltage less the fold voltage.
     - Fixed. The tables are swept in 25 mV steps of VDS below 0.5 V, the leg currents are read from their own table columns, and the input pair's voltage follows its tail. All 22 figures lay within 15 % in the run of commit 4542fd2 (worst the GBW of ota2, +13.2 %). The finer VDS grid exposed a VSB interpolation error that the coarse grid had hidden; it is a listed miss in tests/misses.md.

5 Findings of the review of the plan changes
============================================

A later review read the changed plan for the own extraction, the OTA range and the CI budget. Each finding is listed with its fix and the test or run that covers it, or the step that will.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The two OTAs take 84 merged instances, and the least that the other circuits need brings mod2 to about 197 instances, which costs about 62 minutes of CI on 2 cores at the measured 1.45 ms for each instance and cycle.
     - major
     - The budget counts instances from the drawn cells, the OTAs give their bias generators to the bias cell, and the three ways of closing the gap are chosen by the first timed SNDR run of mod2.
     - In part. The OTAs take their gate voltages from the bias cell and come down to 22 merged instances each, and tests/test_extraction_compare.py counts them before and after the merge. The bias cell itself takes 119 merged instances (65 MOS, 52 rppd strips and 2 MIM capacitors) against the 16 of the budget, which stands in signoff/pending as tumsize:miss:bias_instances. The timed SNDR run comes with step 6.
   * - F2
     - A time-point setting accepted on a 0.5 dB SNDR agreement passes or fails by chance, since one flipped decision makes the two runs independent.
     - major
     - The setting is accepted when the integrator outputs at every sampling instant agree within 0.1 % of full scale with a 70-point run under a forced DAC sequence.
     - Not covered yet. The comparison is run at tt in step 6.
   * - F3
     - A resistive netlist from the fall-back engine keeps one instance a finger, about 600 for mod2, and CI would take about 147 minutes on 2 cores.
     - major
     - The stack engine writes a capacitance-only netlist with merged fingers and reports the R and R C product of each net.
     - tests/test_stack.py and tests/test_extract.py. ``make extraction-rc`` at commit 32e49c1 compared the report with a resistive run of ota1: largest R C 2.66 ns, 83 times below the settling constant, and 0.39 deg of phase margin lost against a bound of 0.53 deg (doc/extraction.rst, section 4).
   * - F4
     - Mismatch took up to 9 dB off the gain at 0.8 V at tt, and ss_hot, the lowest corner, was never run with mismatch.
     - major
     - Own rows hold the gain at 0.8 V to 60 dB and at 0.66 V to 70 dB at every corner, and with 8 mismatch samples at tt and at ss_hot.
     - The rows ota_gain_swing_db, ota_gain_peak_db and their sample rows in signoff/mod2.toml, met in the clean-clone CI run of commit 32e49c1 (figures in doc/ota.rst).
   * - F5
     - With only the top of the fast-start divider switched, its lower half holds VCM at 0.15 V after the pulse, and the no_fast_start fault would fail for the wrong reason.
     - critical
     - Both ends of the fast divider are switched, and the switch resistance counts in the ratio and the time constant.
     - tests/test_bias.py holds both switches, a PMOS at VDD and an NMOS at VSS, and the fast divider at one twentieth of the VCM divider. In the clean-clone CI run of commit 0c8c6e6, benches/startup.sp with VCM probed met the startup rows at every corner and in 8 samples on the extracted netlists, and the no_fast_start fault, which deletes both switches, failed the startup row at every corner with the output common modes last to settle (doc/bias.rst).

6 Findings of the review of the switch and clock cells, the area, the CI state and the bench runner
===================================================================================================

A further review read the changed plan for the switch and clock cells, the area, the CI state and the bench runner. Each finding is listed with its fix and the test or run that covers it, or the step that will.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At the loop prototype's 2.2 to 2.7 ms for each instance and clock, the long benches of mod2 take 86 to 106 minutes on 2 cores on top of today's CI, past the hard limit of 120 minutes.
     - critical
     - One SNDR run of the mod2 schematic is timed outside CI first, and the long benches enter signoff/mod2.toml only when the projection stays below 100 minutes on 2 cores.
     - In part. Two 820-clock runs side by side under ``taskset -c 0,1`` cost 2.48 s a clock at ss_hot on the kit's cards with the breakpoint plan and trtol of 2 of doc/mod2.rst (``make cost`` on commit fd098ea, section 7), and the projection, about 11.0 hours on 2 cores on top of CI, keeps the sndr, swing, supply and duty rows in signoff/pending; tumsize:miss:ci_time_2_cores and tumsize:miss:cost_a_clock are listed.
   * - G2
     - A forced DAC sequence opens the loop, so integrator states drift apart by more than 0.1 % of full scale whatever the time-point setting.
     - major
     - A setting is judged on each integrator's step in each clock, less the step that the plan's ratios give from that run's own input samples, against a 5 ns reference, within 0.01 % of full scale.
     - Covered. ``tumsize percycle`` (``make percycle``) forces the sequence of a closed-loop run on both runs, with the comparator kept as the second integrator's load, and compares them. The bench's setting (trtol of 2 with the breakpoint plan) agrees with the 5 ns reference within 0.042 mV at tt, ss_hot and ff_hot against 0.33 mV (doc/mod2.rst, section 6). The earlier forced runs, without the comparator, refused every setting by 1.6 to 4.6 mV, since ota2's common mode rang with its outputs bare (section 6.1).
   * - G3
     - A Dask runner loses slow runs to the default walltime and answers a changed design from a stale result file.
     - major
     - Results named by a hash of deck, netlists, models, ngspice version and seed; workers check their versions; the walltime is at least twice the longest run.
     - Not covered yet; ``tumsize bench`` comes with step 9.
   * - G4
     - A fourfold smaller Ci2 reads 64 to 70 dB in the behavioural model, above the SNDR row, so an SNDR fault on it spends a long run on an expected miss.
     - minor
     - small_feedback_cap shrinks Ci1 fourfold against the SNDR row, and small_feedback_cap_swing shrinks Ci2 fourfold against the swing row; ``tumsize plan`` runs both in the model first.
     - ``tumsize plan`` prints both faults; tests/test_plan.py holds Ci1/4 below 60 dB in every one of 8 seeds (26.2 to 28.6 dB) and Ci2/4 at 2.00 V differential against the 1.6 V row, with its SNDR at 69.2 to 72.2 dB. The fault entries come with the swing and SNDR benches (step 6b).

7 Findings of the review of convergence and the device budget
=============================================================

A further review read the plan's rules for convergence and the device budget with the measured state of the mod2 schematic. Each finding is listed with its fix and the test or run that covers it, or the step that will.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At 0.4 s a clock, the 24000 clocks of the long benches take 80 minutes on 2 cores on top of today's CI, and the clocks that ``signoff`` really runs (sndr and duty also at ss_cold, about 31900 in all) take 129 minutes, past CI's hard limit.
     - critical
     - A cost bound of 0.3 s a clock, derived from the clocks that ``signoff`` runs; the 60 minutes of the specification on 2 cores stay the requirement, with a listed miss while they are not met, and 110 minutes as the ceiling.
     - Replaced. Plan section 5.5 now measures CI on the CI machine's cores (8 so far) and admits a long bench only while its projection there stays below 90 minutes; the 60 minutes of the specification and the 2-core figure stand as the listed misses tumsize:miss:ci_time and tumsize:miss:ci_time_2_cores while they are not met, and the 0.3 s bound stays only as the target of tumsize:miss:cost_a_clock. doc/mod2.rst (section 7) keeps the projection of the 31900 clocks at the measured 2.48 s a clock (trtol of 2) to about 11.0 hours on 2 cores.
   * - H2
     - The cost was measured at tt, on the schematic, alone on one core, over 500 clocks; ss_hot, ff_hot, the extracted netlist, two runs sharing 2 cores or an overloaded fault run can take longer and be killed.
     - major
     - The cost is the largest over the CI corners, over at least 820 clocks, timed as two runs under ``taskset -c 0,1``, again on the extracted netlist; each long bench sets ``minutes`` to at least twice its longest run.
     - In part. ``make cost`` times two 820-clock runs side by side under ``taskset -c 0,1`` at tt with ss_hot and ff_hot with tt, and the largest, 2.48 s a clock at ss_hot with the bench's trtol of 2, is the cost (doc/mod2.rst, section 7). The extracted netlist is not timed yet, and the sndr bench is not in signoff/mod2.toml.
   * - H3
     - A 500-clock screen can pass while the long benches stop, since the stop point moves erratically with the setting.
     - critical
     - Each long bench's whole stimulus must complete at every corner where ``signoff`` runs it, with that bench's exact setting; the per-cycle comparison chooses only among settings that completed; the 500-clock run is a screen only.
     - ``make convergence`` runs the whole 4160 clocks of benches/sndr.sp with its own setting, the breakpoint plan from a pre-run and trtol of 2, at tt, ss_hot and ff_hot (CLOCKS=500 gives the screen) and fails on any stop. Its runs of commit 515c3d4 completed every clock at the three corners and for both faults, at 3.10 to 3.26 Newton iterations a point, and the per-cycle comparison accepts that setting at the three corners (doc/mod2.rst, sections 5.6 and 6). At trtol of 7 the tt and ss_hot runs had stopped at clocks 2385 and 2476 (section 5.4). The swing, supply and duty benches, not built yet, must meet the same rule.
   * - H4
     - A capacitor fault run that stops prints no figure, its row fails, and the fault could be read as caught.
     - major
     - A capacitor fault counts as caught only where its run reached its last clock and printed its figure past the row; the sndr runs of both faults at tt are part of the convergence runs.
     - ``make convergence`` plants tests/faults/small_feedback_cap.patch and small_feedback_cap_swing.patch in copies of the tree and runs the sndr stimulus at tt. Both runs of commit 515c3d4 reached their last clock: small_feedback_cap read 32.76 dB against the 60 dB row, and small_feedback_cap_swing a second-integrator peak of 3.07 V against the 1.6 V swing row (doc/mod2.rst, section 8). Neither counts as caught until its bench enters signoff/mod2.toml, so both stay in signoff/pending as tumsize:fault rows.
   * - H5
     - The plan's least count gives the clock generator, DAC gating and DOUT buffer 48 devices, but its budget table gave all three 30, and the committed cell held 66.
     - major
     - The clock generator with the DAC selection and DOUT gets 48 devices, and mod2 stays at 200 (196 allotted).
     - ``tumsize size mod2`` prints each cell's count (clockgen 48, bias 36, 196 in all), and tests/test_mod2.py holds the total at the budget, one device past it failing, and each cell to its entry.

8 Findings of the review of the plan changes after the first transistor-level runs
==================================================================================

A further review read the plan's changes after the first transistor-level runs of mod2: the CI time on the CI machine's cores, the edge events, the OTA load rule and the comparator rows. Each finding is listed with its fix and the test or run that covers it, or the step that will.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - ``signoff`` plants its faults after every other check, so an sndr fault run starts when the slowest sndr run ends, and CI takes about 160 minutes on 8 cores at 1.1 s a clock.
     - critical
     - Both capacitor faults are caught by the swing row, whose bench reaches the integrators' peaks in about 300 clocks; the projection of plan section 5.5 adds the longest fault run in series.
     - Not covered yet; the fault entries and the projection come with step 6 (e).
   * - J2
     - The floor and the breakpoints alone use up the 1.0 s a clock bound.
     - critical
     - Plan section 5.6 budgets each term of the cost at ss_hot and asks for windows as short as the events allow.
     - In part. doc/mod2.rst (section 5.7) budgets each term at ss_hot for the clock generator of four events (issue 23): the floor 0.80 s, 35 breakpoints at about 10 ms, and the logic's own work at about 0.35 s, about 1.5 s in all, so the 1.0 s bound needs fewer devices as well; the events are held by the rows cg_events and cg_event_ns (doc/mod2.rst, section 2.1), and ``make cost`` then measured 2.01 s a clock at ss_hot and 1.93 s at tt (two 820-clock runs side by side on 2 cores, netlists of commit 2bed8bb), 0.5 s above the budget; the split of the measured cost into its terms was not run.
   * - J3
     - A decision row at 1 mV of input fails in a mismatch sample whose own offset is 1 mV, and in the loop the quantizer input lies within 0.1 mV of its threshold in about 2 clocks of a 4160-clock run.
     - major
     - The decision rows hold inputs at least 1 mV beyond the offset, and the decision event's breakpoint window covers the decision at 10 uV beyond the offset at every corner.
     - In part. benches/comparator.sp finds the offset at input common modes of 1.30, 1.65 and 2.00 V and decides six strobes 1 mV beyond it at each, after a strobe that brings the tail node to where the strobes leave it; the rows cmp_decision_ns (100 ns) and cmp_decision_fast_ns (30 ns) hold the slowest at every corner and in 8 samples on the extracted netlist (doc/comparator.rst, section 5). The decision at 10 uV beyond the offset is not a row yet: at the bench's tolerances the comparator showed a hysteresis of about 64 uV (thresholds of -48 and +15 uV after an up and a down decision, tt, on the schematic of an earlier sizing of issue 22 with a pair of 2 um by 1 um), which fell to 0.2 uV with reltol of 1e-5 and a 2 ns step, so that figure needs the tighter setting. The breakpoint plan of issue 23 holds a decision window of 24 ns from each rise of the strobe; private decks of the comparator's schematic at that setting decided 10 uV beyond the balance point within 7.2 ns at every corner and input common mode, and scaled to the extracted netlist's 14.7 ns at 1 mV the decision at 10 uV ends within about 19 ns (doc/mod2.rst, section 5.7). No row holds it yet.
   * - J4
     - A level shift or input switches take about 5 to 6 devices, and 4 of the 200 remained.
     - major
     - The split of the 200 devices is a guide, and a cell that needs more takes them from another.
     - The comparator's remedy took no device: the compensation devices MK1 and MK2 replace the two dummies of the pair, and the comparator keeps 29. The OTAs' own loads are four cap_cmim, which take the 4 spare places, so mod2 holds 200 of 200 (``tumsize size mod2``); tests/test_mod2.py holds the total at the budget, one device past it failing.
   * - J5
     - About 5.3 pF of cap_cmim in the clock generator's delays, charged once a clock, draw 4.4 uA, against 2.5 uA for the clock generator and every switch driver together.
     - minor
     - Plan section 5.3 counts the delay capacitors (21.4 uA in all), and the supply bench holds the whole current.
     - Not covered yet; the supply bench comes with step 6 (e). By hand, the four delay capacitors of the clock generator of issue 23 hold 8.14 pF (263 fF, 5.30 pF, 256 fF and 2.32 pF), which draw 8.14 pF x 3.3 V x 256 kHz = 6.9 uA, above the 4.4 uA of the plan's budget; the gap capacitors (7.6 pF) are the lever.
