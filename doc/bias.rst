=====================================
Bias, VCM, fast start and reset
=====================================

1 Design
========

The bias cell makes the gate voltages of both integrator OTAs, the common-mode voltage VCM of mod2 and the reset RST of the switched-capacitor cells. It is sized by ``tumsize size bias --fast-start`` and drawn from sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim only, in 36 devices.

A constant-gm (beta-multiplier) reference sets one mirror unit of current. Its NMOS pair (MR1, and MR2 of eight times its width over the rppd resistor RR) runs in weak inversion, so the unit follows n kT / q ln 8 / R and the gm of the OTA input pairs stays nearly constant over temperature. The PMOS mirror MR3 and MR4 closes the loop. VBN and VBP are the reference's own gates, each with a 0.2 pF cap_cmim to its rail. VCN and VCP are made by one unit leg into a diode each (MB5 into MB4, MB7 into MB6), sized so that each diode lands on the cascode voltage at which the OTAs were sized (vcn_diode_v and vcp_diode_v of their records).

The VCM divider is one rppd string of 40 units (1.9 Mohm) from a PMOS switch at VDD to VSS, tapped in the middle and decoupled by two 5 pF cap_cmim capacitors. Every resistor string is one device of the schematic (RR, RV, RW, RD, RF, RG), drawn as strips of 92.2 um joined at their heads, and merged back into one device by the own extraction.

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
     - power-down when high, released by a logic edge (section 2)
   * - VBN, VBP
     - output
     - gates of the OTA sinks and sources, one unit a finger
   * - VCN, VCP
     - output
     - gates of the OTA cascodes
   * - VCM
     - output
     - VDD / 2
   * - RST
     - output
     - high in power-down and until the fast start ends; holds the integrators in reset

2 Power-down, start and fast start
==================================

With PD high, MK1 clamps VBN to VSS, so no reference device conducts, and VBP rests a subthreshold VSG below VDD on its diode. The divider switch MV1 is open. No start-up device is used: at the release, PDB rising kicks VBN up through CK and PD falling kicks VBP down through CKP, both 0.2 pF cap_cmim capacitors, and the reference runs from there, provided that PD falls within 10 ns, the release of benches/startup.sp, as a logic gate drives it. A slower release can leave the reference off, since the kick is lost while MK1 still clamps VBN. A release over 1 us left it off (transients of the extracted bias cell with both extracted OTAs as its loads, PD released through 1 kohm, at tt, ss_hot, ss_cold and ff_hot). Nothing conducts in the start path once the reference runs.

The one-shot is the node dl, which follows PD through the rppd string RD (30 units) onto the 3 pF cap_cmim CD. It rests high in power-down without a current and falls with about 3 us of R C after the release (2.96 us in the sizing). Four minimum-length inverters restore its slow edge into dlb and RST. While RST is high, the fast-start divider (two units of rppd, one twentieth of the VCM divider) holds VCM at mid-supply through a series PMOS pair at VDD (on while PD is low and dlb is low) and an NMOS at VSS (on while RST is high), with a time constant of 0.24 us in the sizing. The bottom switch opens one gate delay before the top one, so VCM never sees one end of the fast divider alone. RST also holds each feedback capacitor of both integrators at VCM until the pulse ends (doc/mod2.rst, section 2).

3 Sizing
========

The unit is one eighth of the slew current of ota1 (0.144 uA). The sizing solves the reference on the gm/ID tables at tt and 27 C and picks the finger ratio and the number of rppd units whose current lies nearest the unit: 17 units (808 kohm) at a ratio of 8. Each rppd unit is a strip of 0.5 um by 92.2 um (47.5 kohm). The prediction check (``tumsize predict``) holds the currents of MR1 and MR2 to an ngspice operating point at tt within 15 %, and the OTAs' gm and gds with this cell feeding them.

The diodes of the cascode voltages were first aimed at the cascode voltages of the OTA plan (VFOLD = 0.22 V below each fold). The OTAs, however, are sized at the voltages of their own family's diodes, 21 mV higher on VCN. With the diodes aimed at the plan, the fold nodes sat at 0.219 V against the 0.241 V of the OTA records, and the prediction check read the sink's gds 29 % off. Aimed at the OTA records, the check reads 24 figures within 15 % (worst ota2 MP1 gds, +13.1 %) on the build of commit 3ceca64.

4 Start-up
==========

benches/startup.sp feeds ota1 and ota2 from the bias cell, each in its integrator's capacitors. While PD is high for 20 us, bench switches hold each output, and the summing node behind its feedback capacitor, at a rail. Three transients start from both outputs at VDD, both at VSS and at opposite rails, and run to 60 us after the release. The post step (``python3 -m tumsize.startup``) takes the final value of VBN, VBP, VCN, VCP, VCM and each output common mode from the last 5 us of a run, refuses a run whose final 5 us move by more than 1 mV, and gives the time from the release after which every trace stays within 10 mV of its final value. The worst start is startup_us. The bench uses Gear integration with reltol 1e-4 and 1 Tohm from every node to ground, so that the nodes that power-down leaves floating have one operating point.

5 Characterisation
==================

The figures below were printed by benches/startup.sp and its post step in a ``signoff run signoff/mod2.toml --only spec`` on the working tree of commit e139d9a, on Magic's netlist of the drawn bias (section 6) and the own extraction of the OTAs. The bias current is the cell's own, VCM divider included, over the last 5 us of the first start and over the 5 us before its release.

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
     - 14.86
     - 14.69
     - 14.86
     - 14.76
     - vcp
     - 2.35
     - 0.33
   * - ss_hot
     - 17.44
     - 17.24
     - 17.44
     - 17.34
     - vcp
     - 2.17
     - 0.36
   * - ss_cold
     - 10.51
     - 10.12
     - 10.51
     - 10.33
     - vcp
     - 2.08
     - 0.32
   * - ff_hot
     - 17.47
     - 17.44
     - 17.47
     - 17.47
     - vcp
     - 2.70
     - 0.58

In the 8 mismatch samples at tt of the same run, startup_us lay between 14.55 and 15.48 us and the bias current between 2.29 and 2.37 uA. The startup rows (at most 20 us at every corner and in every sample) were met, and the stretch row of 5 us was missed at every corner. ota1 drew 0.32 nA in power-down at tt. VCP is the last signal to settle at every corner: its diode MB6 (0.3/8 um) charges the PMOS cascode gates of both OTAs from one unit. The no_fast_start fault, which deletes the three fast-start switches, failed the startup row in the ``signoff run`` of ``.ci/run`` on a clean clone of commit 8e1f110 (faults check passed, 3 of 3).

6 Layout and extraction
=======================

The cell is drawn by ``tumsize layout`` and takes 34838 um2, most of it the 10 pF of VCM decoupling, the 3 pF one-shot capacitor and the 89 rppd strips. drc, lvs and pex pass in the ``signoff run`` of ``.ci/run`` on a clean clone of commit 8e1f110. The own extraction merges each string of strips into one rppd and holds the 36 devices of the schematic, with 672 fF of wiring (``make extract`` on commit 3ceca64). Magic's netlist holds 126 instances, with each strip apart.

signoff refuses the own extraction of this cell, because it holds less than half of Magic's wiring capacitance (683 fF against 1744 fF on the layout before the cascode-diode change). Magic makes each strip's poly body a node of its own and counts its capacitance as wiring: 934 fF on the 89 body nodes, against 810 fF on every other node. The kit's rppd model already carries that capacitance to its bulk terminal (8.87 fF for one strip of 92.2 um, read from an ngspice AC run of the kit's rppd at 1 MHz), so adding it to the own netlist would count it twice. The bias is therefore simulated in sign-off on Magic's netlist (``extracted = ""`` in signoff/mod2.toml), and tumsize:miss:bias_instances holds the count.

7 Limits
========

The stretch row of 5 us is not met, and VCP now sets the start-up time at every corner. While the pulse lasts, the fast divider draws about 35 uA from VDD. The resistor array has no dummy strips at its ends in this drawing, so the outer strips of RR and RD see different neighbours than the inner ones.
