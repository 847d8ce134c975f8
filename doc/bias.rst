=====================================
Bias, VCM and fast start
=====================================

1 Design
========

The bias cell makes the gate voltages of both integrator OTAs and the common-mode voltage VCM of mod2. It is sized by ``tumsize size bias --fast-start`` and drawn from sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim only.

A constant-gm (beta-multiplier) reference sets one mirror unit of current. Its NMOS pair (MR1 of two fingers, and MR2 of K times as many over a series string of rppd units) runs in weak inversion, so the unit follows n kT / q ln K / R and the gm of the OTA input pairs stays nearly constant over temperature. A PMOS mirror (MR3 to MR5) closes the loop and copies one unit into VBN. Each of its devices is a composite of two branches of two fingers in series, as the OTA references are, since the spread of this mirror under mismatch moves the current of both OTAs. The OTA bias network of cascoded composite references (MB1 to MB7) turns that unit into VBN, VBP, VCN and VCP for both OTAs, so the OTAs carry no bias generator of their own. The vcn leg takes its gate from the reference (vpr) and not from VBP, since the cascode loop of VBP and VCN can otherwise rest with no current. MOS capacitors on both reference gates damp the loop.

A start-up leg of three diode-connected PMOS devices in series feeds the reference diode while its gate is low and carries a few nanoamperes once the reference runs. The VCM divider is a string of 40 rppd units (1.9 Mohm) from a PMOS switch at VDD to VSS, tapped in the middle and decoupled by two 5 pF cap_cmim capacitors.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.3 V and ground, VSS also ties the substrate
   * - PD
     - input
     - power-down when high
   * - VBN, VBP
     - output
     - gates of the OTA sinks and sources, one unit a finger
   * - VCN, VCP
     - output
     - gates of the OTA cascodes
   * - VCM
     - output
     - VDD / 2, tied to VSS in power-down

2 Power-down and fast start
===========================

With PD high, the divider switch (MV1) and the start-up switch (MS0) are open, VCM is tied to VSS (MV2), and clamps hold the reference gates, VBN and VCN at VSS and VBP and VCP at VDD. No path from VDD to VSS is left, and every start begins from the same state.

The fast-start divider is two more units of the same rppd strip, one twentieth of the VCM divider, switched at both ends: a PMOS (MFP) at VDD and an NMOS (MFN) at VSS. Both switches carry about 1.5 kohm at full gate drive, as read from the gm/ID tables at tt, against the 47.5 kohm of each half, so the divider lands VCM by ratio with the time constant of 0.24 us that the sizing prints. A one-shot made of a slowly discharged node (three long NMOS devices in series and a MOS capacitor), a squaring inverter and a NOR gate holds both switches closed after the release, for 1.25 us at tt in a probe of benches/startup.sp on the schematic netlists of the design of commit be270d7 (the one-shot has not changed since). The bottom switch opens one gate delay before the top one, so VCM never sees one end of the fast divider alone. The same pulse kicks the reference through its start-up leg (MKS). Without ``--fast-start`` the cell is written without the switches, the fast divider, the one-shot and the kick, and VCM settles with the 4.75 us time constant of the slow divider.

3 Sizing
========

The unit is one eighth of the slew current of ota1. The sizing solves the reference on the gm/ID tables at tt and 27 C, with the PMOS mirror copy read at its own drain voltage, and picks the finger ratio K and the number of rppd units whose current lies nearest the unit. Every resistor is a strip of one unit, 0.5 um by 92.2 um (47.5 kohm at 260 ohm/sq with 35 ohm um at each end), laid out as one array with a dummy strip at each end. The prediction check (``tumsize predict``) holds the predicted currents of MR1 and MR2 to an ngspice operating point at tt within 15 %, and tests/test_bias.py does the same for the bias alone.

4 Start-up
==========

benches/startup.sp feeds ota1 and ota2 from the bias cell, each in its integrator's capacitors. While PD is high for 20 us, bench switches hold each output, and the summing node behind its feedback capacitor, at a rail. Three transients start from both outputs at VDD, both at VSS and at opposite rails, and run to 60 us after the release. The post step (``python3 -m tumsize.startup``) takes the final value of VBN, VBP, VCN, VCP, VCM and each output common mode from the last 5 us of a run, refuses a run whose final 5 us move by more than 1 mV, and gives the time from the release after which every trace stays within 10 mV of its final value. The worst start is startup_us.

The bench sets two ngspice options. A resistance of 1 Tohm from every node to ground gives the nodes that power-down leaves floating one operating point, so each start begins from the same state, at 3 pA a node or less. Gear integration with reltol 1e-4 is used because the trapezoidal rule stopped some mismatch samples with a collapsed time step when the one-shot released the reference.

5 Characterisation
==================

The figures below were printed by benches/startup.sp and its post step in the ``signoff run signoff/mod2.toml`` of ``.ci/run`` on a clean clone of commit 0c8c6e6, on the netlists of the own extraction (doc/extraction.rst), and read from ``build/signoff/mod2/spec/startup/*/run.log`` and ``post.log``. The start-up time of each start is the worst of its signals, and the last signal to settle is given for the worst start. The bias current is the cell's own, VCM divider included, read over the last 5 us of the first start and over the 5 us before its release.

.. list-table::
   :header-rows: 1

   * - Corner
     - startup_us
     - Both high us
     - Both low us
     - Opposite us
     - Last to settle
     - Bias run uA
     - Bias power-down nA
   * - tt
     - 11.63
     - 11.63
     - 9.96
     - 10.73
     - cm1
     - 2.51
     - 0.63
   * - ss_hot
     - 11.77
     - 11.77
     - 9.89
     - 11.10
     - cm1
     - 2.37
     - 0.66
   * - ss_cold
     - 14.13
     - 14.13
     - 13.76
     - 13.76
     - vcn
     - 2.18
     - 0.63
   * - ff_hot
     - 9.15
     - 9.15
     - 8.18
     - 8.78
     - cm1
     - 2.99
     - 1.49

The sizing predicts 2.47 uA for the running cell at tt (both reference branches, the unit into VBN, the vbp leg, the two cascode legs and the divider), 1.5 % below the 2.51 uA of the run. In the 8 mismatch samples at tt of the same run, startup_us lay between 11.35 and 12.04 us and the bias current between 2.48 and 2.52 uA. The startup rows (at most 20 us at every corner and in every sample) were met, and the stretch row of 5 us was missed at every corner. ota1 drew 0.11 to 0.25 nA in power-down over the corners.

The no_fast_start fault deletes both fast-start switches. In the same run it failed the startup row at every corner, between 20.51 us (ff_hot) and 30.37 us (ss_hot), with an output common mode last to settle as it follows VCM along the slow divider. Without the fast start, ff_hot is the corner nearest the limit.

``tumsize predict build/mod2`` on the build of commit 0c8c6e6 gave the reference current (MR2) 2.9 % and the diode current (MR1) 5.2 % below the ngspice operating point at tt, inside the 15 % of the check. The cell takes 30235 um2 in that run, 10 pF of MIM and the rppd array being most of it, and its extracted netlist holds 119 instances: 65 MOS, 52 rppd strips and the 2 MIM capacitors. Magic and klayout-pex leave out the two dummy strips, whose ends are both on VSS, as they leave out the shorted MOS dummies.

6 Limits
========

The stretch row of 5 us is not met. On the schematic netlists of the design of commit be270d7, ``signoff sim`` of the same bench read 5.9 to 6.9 us over the corners, and the extraction adds most of the rest, because two bias nodes charge large gate loads from small currents: VCN, at half a unit, the cascode gates of both OTAs, and VBP, at one unit, their PMOS mirror gates. Two mends were tried on the design of commit be270d7, each in one ``signoff sim`` of the bench on its extracted netlists, and not kept. Legs of four units for VCN and VCP took tt from 10.65 to 8.58 us, left ss_cold at 12.39 us, and cost 1 uA more. Holding VBP to the reference gate during the pulse made tt and ss_cold slower (10.33 and 13.13 us).

The bias cell takes 119 instances against the 16 of the instance budget (design review F1), listed in signoff/pending as tumsize:miss:bias_instances. A strip of rppd costs about a quarter of a MOS instance in ngspice: the bias alone ran an 80 us start-up in 1.72 s, and in 1.44 s with each series string merged into one resistor (median of three runs on one core, timed with farm-bench on the extracted netlist of commit 0c8c6e6). Merging the strings in the own extraction is the first mend, once the sign-off's netlist match is shown to accept it.

While the pulse lasts, the fast divider draws 3.3 V over 95 kohm, 35 uA, from VDD. The start-up bench keeps the sampling capacitors off the summing nodes, as a gated clock would, and models a leaked state by holding each output at a rail with an empty feedback capacitor. The switches of mod2, which hold each Ci at VCM until the fast start ends (review case S2), replace that state once they are built.
