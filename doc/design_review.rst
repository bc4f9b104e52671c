Design review findings
======================

The findings below come from the design review of the MDAC plan, held against
the requirements before any design work. Each names the failing case, the
change made to the plan and the test or run that covers it. A test that belongs
to a part not yet built is named with its status, and the part stays listed in
signoff/pending until the test runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and its status
   * - DR1
     - Loop and noise benches in the linearised amplification phase at tt. The
       summing node has no DC path, so the OTA output sits near 2.4 V, the
       feedback switch is nearly off and the margin and noise figures mean
       nothing.
     - high
     - The loop and noise benches are commands. benches/stage_netlist.py adds a
       DC servo (1 TH in series with a DC source) from vout to sum that holds
       vout at 0.3, 0.9 or 1.5 V. Each bench prints vout_op and fails when it
       lies more than 10 mV off.
     - Loop bench at tt with and without the servo, printing vout_op, and the
       margin at tt against the overshoot of a small-step transient. Not built:
       the stage, stage_netlist.py and the loop bench come with the MDAC
       schematic.
   * - DR2
     - The loop broken at the drains on vout of the extracted stage. Magic
       extracts each finger as a device and orders source and drain by
       geometry, so about half the output fingers keep driving vout, and the
       hierarchical schematic netlist has no device on vout at all.
     - high
     - The loop is broken at the gates on sum (the inverting input device),
       after flattening, and the script exits non-zero unless the width moved
       equals the schematic width of that device.
     - Unit tests of stage_netlist.py on a schematic and an extracted netlist
       (device count and width moved), a garbled netlist and a missing net, and
       schematic against extracted margin within 3 deg at tt. Not built.
   * - DR3
     - ota_ac with the output held at 0.3 V at ss_hot, sf_hot and ff_hot_low. A
       plain NMOS sink and cascode need more than the 0.3 V left to them, and
       the gain falls to 44 to 61 dB.
     - high
     - The output-side NMOS cascode is gain-boosted by a PMOS-input booster, the
       sinks are sized for a saturation voltage of about 0.15 V at 85 C, and
       Namset predicts the gain with gds at the real VDS of each output level
       and temperature.
     - ota_ac (benches/ota_ac.sp) holds the output at 0.3, 0.9 and 1.5 V and
       runs on the extracted OTA at all nine corners in every sign-off, which
       covers the hot corners at 0.3 V (79.3, 79.9 and 80.2 dB at ss_hot,
       sf_hot and ff_hot_low in the CI job on commit d0ed81a). The printout of
       each output-branch device's VDS and Vdsat, and Namset's prediction
       within 3 dB, are not built yet (hot-corner study and solver).
   * - DR4
     - Noise at ff_hot_low with 16 capacitor units. The sinks carry 2.2 times
       the pair current, so the OTA noise factor is about 4.8, and the sampled
       part is kT C_node / (Cs + Cf)^2. The total reaches 142 to 153 uV against
       150 uV.
     - high
     - Cs + Cf grown to 1.2 pF (24 units, 18 and 6). Namset sums every device's
       noise from its tables and uses C_node. The hand check uses C_node from
       the extracted sum net.
     - Noise bench at ff_hot_low and ss_hot with the sampled and amplifier
       parts beside Namset's split and the hand formula, and ngspice's
       per-device parts for the sinks. Not built.
   * - DR5
     - Full-scale up-step at ss_hot (vdac = 0.3 V, Vin* = 0.6 V). Charge sharing
       pulls the reset level to 0.78 V, so the step is 0.72 V, and the output
       node carries 90 to 120 fF. Settling takes 39 to 40.4 ns against 40 ns.
     - medium
     - Namset computes the step for each DAC segment and the output
       capacitance from its tables, and sizes for 37 ns. The step bench uses
       the two largest steps.
     - Step bench at ss_hot on the schematic and on the extracted stage, with
       tau_ns against Namset's prediction. Not built.
   * - DR6
     - Residue after extraction at a bcs corner. Coupling from sum to vout costs
       0.5 % of gain per fF and to the Cf bottom plates 0.375 % per fF, so a
       short parallel run uses the whole 0.5 %.
     - medium
     - sum only on TopMetal1 with one via stack and a vss shield, the Cf bottom
       plates out on Metal4 away from vout, a 0.2 fF coupling budget in the
       Spec, and the project's own check that sums those couplings from the
       extracted netlist.
     - Residue bench at tt on the schematic and on the extracted stage, and
       tests of the coupling check with a case just past 0.2 fF. Not built.
   * - DR7
     - Only tt tables in the table folder. Namset would size at tt as if it were
       the worst corner and write the schematic, and the miss would show only
       at sign-off.
     - medium
     - Corners come from the Spec and match the locked list. Namset refuses to
       size when a table is missing, truncated or has a header that does not
       match, and names it.
     - Tests that must fail: the ss table at 85 C removed, a truncated table,
       and a Spec that names the kit nokit. Not built (tables and solver).

The budget review found no fault in the current (about 310 uA), the phase
margin (65 to 75 deg by hand), the area (about 0.012 mm2) or the lookup tables.
It asked that the 27-conversion residue transient on the extracted stage be
timed first, because CI on two cores fits in 60 minutes only if one such run
takes about 2 minutes or less. That timing is not done yet.
