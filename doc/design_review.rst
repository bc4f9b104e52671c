Design review findings
======================

Findings DR1 to DR7 come from the design review of the MDAC plan, held against
the requirements before any design work, DR8 to DR10 from the review of the
landed OTA simulated in a stage of ideal capacitors and hv switches, DR11
to DR18 from the review of the landed solver and of the stage's noise, and
DR19 to DR24 from the review of the fold-node change, in which the extracted
OTA was run inside the schematic stage. Each names the failing case, the
change made to the plan and the test or run that covers it. The figures of the
failing cases, and those of the reviews quoted below the table, are the
reviews' own, and the runs that made them are not recorded here. The figures
of the last column name their runs. A test that belongs to a part not yet
built is named with its status, and the part stays listed in signoff/pending
until the test runs in CI.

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
       margin at tt against the overshoot of a small-step transient. Done on
       the schematic in tests/test_loop.py: with the servo vout_op lies within
       0.9 mV of 0.3, 0.9 and 1.5 V, without it the output sits at 1.13 V. The
       margin of 75.4 deg at 33.1 MHz predicts, for a two-pole loop, an
       overshoot of 0.001 % and a time constant of 2.51 ns, against 0.036 %
       and 2.43 ns from a 10 mV step (doc/mdac.rst, commit 6fcddcd).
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
       schematic against extracted margin within 3 deg at tt. The unit tests
       are in tests/test_stage_netlist.py (the xschem netlist and a
       hierarchical one, one gate moved; an extracted-style netlist with 22
       fingers in either orientation; no net sum, a garbled line, a width one
       finger short and widths 0.11 % off, which fail). The loop bench runs
       on the extracted stage in the sign-off, where the margin at tt is
       79.83 deg (``.ci/run`` on commit 4453f67) against 77.74 deg on the
       schematic (commit b9dd0da), 2.1 deg apart.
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
       runs on the extracted OTA at all nine corners in every sign-off. The
       headroom bench (benches/headroom.py) prints VDS and the saturation
       voltage of M5, M7, M9 and M11 at 0.3 V; ``make headroom`` runs both at
       ss_hot, sf_hot and ff_hot_low on the schematic and on the extracted
       cell (Output branch at the bottom of the range, run on commit 654291b).
       The gain at 0.3 V is 79.3, 79.9 and 80.2 dB there, so the booster holds
       66 dB, while the sink M5 is 35, 27 and 17 mV out of saturation. Run on
       d495eb5, with the booster on fa and Namset's sizes, the study gives
       79.5 to 79.6 dB with M5 22 to 25 mV inside saturation. The
       printout is tested against node voltages and 2 ID / gm in
       tests/test_headroom.py. ``namset gains``, which CI runs after the
       sign-off, prints Namset's predicted gain beside the extracted OTA's at
       every corner and level (doc/solver.rst gives the figures). At 0.3 V
       and 85 C the prediction lies within 3 dB at all three hot corners
       (``.ci/run`` on 7e4adda).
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
       per-device parts for the sinks. The noise bench (benches/noise.py)
       runs on the schematic at every corner in CI and prints the sinks of
       both sides at 0.9 V. tests/test_noise.py sums C_node from the netlist
       (the 24 units with the kit's capacitance, the gate of the input device
       and the sum switch from the operating point) and compares the sampled
       part with sqrt(kT C_node) / (Cs + Cf) within 10 %: 75.1 against
       72.2 uV at ff_hot_low and 65.2 against 63.9 uV at ss_hot.
       ``namset report mdac`` prints Namset's amplifier part and its share of
       the sinks beside the bench's (493.9 against 183.6 uV, 3.0 against
       18.5 % at ff_hot_low; doc/solver.rst). Runs of commit 940ea7a. C_node
       of the extracted sum net waits for the stage layout.
   * - DR5
     - Full-scale up-step at ss_hot (vdac = 0.3 V, Vin* = 0.6 V). Charge sharing
       pulls the reset level to 0.78 V, so the step is 0.72 V, and the output
       node carries 90 to 120 fF. Settling takes 39 to 40.4 ns against 40 ns.
     - medium
     - Namset computes the step for each DAC segment and the output
       capacitance from its tables, and sizes for 37 ns. The step bench uses
       the two largest steps.
     - Step bench at ss_hot on the schematic and on the extracted stage, with
       tau_ns against Namset's prediction. The step bench runs on the schematic
       at every corner in CI. At ss_hot tau_ns is 3.59 ns against 4.91 ns for
       load / (beta gm) from the operating point and 5.13 ns from Namset
       (tests/test_stage_benches.py, doc/mdac.rst, commit 6fcddcd). With tau
       from the loop with the OTA's poles and the switches, Namset gives
       3.345 ns at ss_hot against the step bench's 3.217 ns on the schematic
       (+4.0 %; tests/test_tau_model.py on 99df369, benches run on 05a081e).
       The extracted stage is not compared with that model.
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
       tests of the coupling check with a case just past 0.2 fF. The residue
       bench (benches/residue.sp with benches/residue.py) runs on the
       schematic at every corner and over ten mismatch samples in CI, with
       -0.0087 % at tt and -0.0193 % at worst (ss_capbcs, commit 940ea7a).
       Its post script is tested in tests/test_residue.py, and deck and post
       script together on an ideal stage with a known ratio error and
       injected charge. The stage is laid out with sum on TopMetal1 down one
       via stack in a vss ring (doc/mdac.rst). On the extracted stage the
       residue bench gives -0.0841 % at tt against -0.0198 % on the
       schematic, so ``make layout-term`` puts the layout's part at -0.0643 %
       (``.ci/run`` on commit 4453f67). The coupling check
       (layout/check_coupling.py, tests/test_coupling.py with cases just past
       and inside 0.2 fF, both node orders, a missing net and garbled lines)
       gives 0.0089 fF from sum to vout and 4.690 fF from sum to nf, and
       fails. Most of it is each unit's own top plate over its Metal5 rim,
       which the Cs units carry too. The unmatched part is 0.299 fF, which
       accounts for the layout term. The miss stands in signoff/pending.
   * - DR7
     - Only tt tables in the table folder. Namset would size at tt as if it were
       the worst corner and write the schematic, and the miss would show only
       at sign-off.
     - medium
     - Corners come from the Spec and match the locked list. Namset refuses to
       size when a table is missing, truncated or has a header that does not
       match, and names it.
     - Tests that must fail: the ss table at 85 C removed, a truncated table,
       and a Spec that names the kit nokit. The table side is in
       tests/test_tables.py (a missing ss table at 85 C, a truncated, garbled
       or changed table, a header of another temperature, corner, device,
       model set or grid, the corner nokit and the kit nokit, each naming the
       file). The solver's refusal is in tests/test_mdac.py: the NMOS ss table
       at 85 C left out, a truncated PMOS ss table at 85 C, a tt table under
       the ff -40 C name, an empty folder (all 18 tables named) and a Spec
       naming the kit nokit.

   * - DR8
     - Down step at ss_hot. Between p1 and p2 the plates float, the charge of
       the opening input switches pulls sum down, and the OTA, open-loop with
       its reset off, runs the output to about 1.05 V before p2 starts. The
       step grows by about 0.15 V and the error at 40 ns reaches 0.066 %.
     - high
     - The output reset lasts until p2 starts, or the plates are held through
       the gap, and the switch sizes are chosen with their on-resistance in the
       loop.
     - Step bench at ss_hot on the schematic with the output at the start of
       p2 and the error at 40 ns. Done in CI at every corner: the reset is
       driven by the complement of p2, so the output is 0.912 V at the start
       of p2 at ss_hot, and with the switches of doc/mdac.rst the error at
       40 ns is 0.0278 % up and 0.0202 % down (commit 6fcddcd). The crossover
       stayed at 23.3 MHz, in a run that is not recorded. With the present
       OTA the loop bench gives 30.8 to 32.3 MHz at ss_hot on the schematic
       over the three levels (``signoff sim signoff/mdac.toml loop
       --schematic --corner ss_hot``, run on 4c4a871).
   * - DR9
     - The booster's own loop crosses over at 1.05 to 1.15 times the main
       loop's crossover, not the three times that avoids a slow doublet.
     - medium
     - More booster gm or less capacitance on vboost, within the current row.
       Done in the fold-node change (doc/ota.rst): M13 and M14 at 30 / 0.8 um
       on a 26 uA tail, and a mirror of 2 / 2 um whose pole stays above the
       crossover.
     - Booster and main crossovers side by side at each corner, and the step
       error at 40, 48 and 70 ns. The loop bench breaks the booster's loop at
       the gate of M7 with a second Tian probe and prints both crossovers at
       every level. In ``.ci/run`` on commit 862b7c5 the booster crosses over
       at 3.33 to 3.97 times the main loop (least at ff_hot_low with the
       output at 0.3 V) with 43.7 to 59.5 deg of its own margin, and the step
       error at ss_hot is +0.0044, +0.0004 and -0.0015 % on the up step at 40,
       48 and 70 ns. tests/test_loop.py compares the booster crossover at tt
       with gm13 over the capacitance on vboost (0.60 of it).
   * - DR10
     - Up step at ss_hot. The output swing kicks vbpc through M11 by 40 mV, and
       the undecoupled 5 uA diode recovers in 50 to 70 ns, so the error grows
       after 40 ns.
     - medium
     - MIM decoupling on vbpc and vbp, a stiffer vbpc branch, and more
       headroom for M8 and M9.
     - Step bench error at 40, 48 and 70 ns at ss_hot, and the bias-line
       voltages at 40 ns. The step bench gave +0.0278, +0.0186 and
       +0.0182 % on the up step at ss_hot (commit 6fcddcd), and gives
       +0.0044, +0.0004 and -0.0015 % after the fold-node change (commit
       862b7c5). The bias-line voltages and the decoupling are not done.
   * - DR11
     - Switch on-resistance is in none of Namset's tau, phase margin or noise,
       so every switch width gives the same sizing. The feedback switch at
       ss_hot has about 7.0 kOhm um.
     - medium
     - Switch sizes are Spec fields, and Ron from the nmos table enters the
       margin, tau and the noise sum.
     - tests/test_switches.py: the feedback switch at ss_hot against the
       hand figure (6501 Ohm um from the table) and an ngspice operating
       point of the drawn device, the pole, phase, tau and noise of each loop
       switch against hand figures, the switch noise against the noise bench
       and the DAC switch's change of tau against the step bench. ``namset
       size mdac`` prints each switch's Ron, pole and phase at ss_hot
       (doc/solver.rst, commit d2da431). With the loop of DR18 the sizing's
       change of tau for the DAC switch at 2 um is +1.394 and +1.505 ns
       against the bench's +1.689 and +1.739 ns; for the feedback switch at
       2 um it is +0.02 ns on the up step against +3.43 ns, which stays
       listed (commit 99df369).
   * - DR12
     - fclk = 20 MHz is accepted and still sized for 37 ns of settling.
     - medium
     - The settling window follows from fclk and the phase timing, or is
       refused.
     - A test at 20 MHz that must fail or resize. The Spec holds the
       non-overlap gap (2 ns) and the edge (0.5 ns). p2 lasts half the period
       less the gap, 48 ns at 10 MHz and 23 ns at 20 MHz, and a settling read
       point after its end is refused, so ``namset size mdac --fclk 20e6``
       exits with 1 (the 40 ns read point is after the end of the 23 ns p2).
       tests/test_spec.py holds read points just past and inside the end of
       p2 at 10 and 20 MHz, the gap and edge just past their bounds and
       garbled timing fields, and tests/test_mdac.py a 20 MHz copy with a
       22 ns read point, which aims at 19 ns and is refused within the
       current aim. The benches stay at 10 MHz.
   * - DR13
     - A sizing with 55 dB of gain and 30 deg of margin lists no miss.
     - medium
     - The gain and margin limits are read from the lock and counted as misses.
     - Tests just past each limit. ``namset size mdac`` reads the min of the
       ota_gain and phase_margin rows from the locked limits file by name and
       lists a gain under 66 dB or a margin under 50 deg at any corner as a
       miss (exit 2), and refuses a missing or garbled file (exit 1).
       tests/test_mdac.py holds 65.99 and 66.01 dB, 49.99 and 50.01 deg, the
       worst corner picked in both orders and 55 dB with 30 deg. The present
       sizes predict 79.1 dB (ff_hot_low) and 72.6 deg (ff_cold) at worst
       (``namset size mdac``, run on d495eb5).
   * - DR14
     - The booster's unity-gain frequency is not computed.
     - medium
     - f_boost is printed beside the crossover, and a ratio under 3 is a miss.
     - A test, and the ratio at every corner. Namset prints gm of M13 over
       the capacitance on vboost (the gate of M7 and the drains of M13 and
       M16, from the tables) beside the loop crossover, with vout at 0.9 V,
       and lists a ratio under 3 as a miss. It predicts 115.4 to 152.4 MHz and
       ratios of 3.40 (ff_cold) to 3.86 (ss_cold) (``namset size mdac``, run
       on d495eb5), against the loop bench's 3.36 to 3.94 on the extracted
       stage (``.ci/run`` on 4453f67). tests/test_mdac.py holds the tt
       figure to a hand sum from the tables (157.7 uS over 190.6 fF, 131.7
       MHz). The tables' gate capacitance of M7 holds its overlap terms,
       about twice the operating-point figure of the loop test, and Namset
       does not model the cascode's follower, so the figure lands near the
       bench's crossover by two errors that cancel. Since commit 011ca8b the
       crossover is computed with vout at 0.3, 0.9 and 1.5 V (the levels of
       ``--range``) and the least ratio is the figure. For the sizes of
       fa36c70 it is 3.27 (ff_cold) to 3.73 (ss_cold), at 0.3 V at every
       corner as on the bench, 0.89 to 1.03 of the loop bench's least on the
       extracted stage (3.36 to 3.83, ``.ci/run`` on commit 4453f67).
       tests/test_mdac.py picks the least level in either order.
   * - DR15
     - The unit search skips its bisection and screens with the current before
       its correction.
     - medium
     - Bisection at side_step for the largest side within the aim, with the
       corrected current.
     - A test of the search against a hand-placed case. Since commit 011ca8b
       the search screens with the corrected current, bisects at side_step
       for the largest unit within the current aim, and below it for the
       least unit that meets the noise aim, or takes the unit of least noise.
       tests/test_mdac.py places current and noise against the side by hand,
       where the earlier search took 5.5 and 7.5 um from its 0.5 um grid and
       the mended one takes 5.85 and 6.2 um. A correction loop that does not
       converge in eight sized circuits is refused (exit 1). On the Spec the
       unit moves from 6.00 to 6.05 um and M1 to M11 widen by 0.4 %, and with
       the switches in the loop as well (commit 8129e18) to 5.95 um and 0.3 %,
       and with tau from the loop with the OTA's poles (commit 99df369) to
       6.30 um with M1 to M11 27.1 % narrower, which are not written into the
       schematics yet (signoff/pending).
   * - DR16
     - Stage noise of 170 to 179 uV at the hot corners against 150 uV; Namset
       predicts 441 to 499 uV of amplifier noise.
     - high
     - Lower the noise on the fold node fb or its path to vout, and make
       Namset's sum follow each source's spectrum. The booster now compares
       fb with fa instead of the replica's vref, so the bias lines move both
       fold nodes and cancel through the mirror, and the replica is removed
       (doc/ota.rst).
     - Noise bench at every corner and level, and Namset within 30 %. The
       noise bench prints the amplifier part of each device group at 0.3, 0.9
       and 1.5 V at every corner. Before the change (commit 940ea7a) the
       stage gave 203.8, 200.3 and 198.1 uV at ss_hot, ff_hot_low and
       sf_hot. After it (``.ci/run`` on commit 862b7c5) the worst is 145.6 uV
       at ff_hot_low, with the bias group at 16.6 to 22.3 uV and the booster
       at 31.4 to 40.4 uV at 0.9 V, and ``namset report mdac`` puts Namset
       7.8 to 9.7 % below the bench at every corner. Namset's sum now
       follows each device's spectrum through the node that it enters and
       the closed loop (commit 0f97751), and lies 1.7 to 2.6 % below the
       bench on the schematic stage at tt, ss_hot and ff_hot_low (bench on
       05a081e), its sampled part 0.4 to 0.6 % above (doc/solver.rst).
   * - DR17
     - The replica node rd has no defined DC level, and its kick after the up
       step at ff_hot_low decays over about 100 ns.
     - medium
     - A defined bias for the replica branch, or a reference from a node that
       has one. The replica is removed and the booster takes fa, which M6
       defines (doc/ota.rst).
     - Operating point of every OTA node at the nine corners, and the step
       error at 40, 48 and 70 ns at ff_hot_low. The step bench gave +0.0058,
       +0.0107 and +0.0191 % on the up step there (commit 6fcddcd), and gives
       +0.0037, +0.0000 and -0.0015 % after the change (commit 862b7c5).
       benches/operating_point.py prints every node's voltage and impedance
       and every device's VDS - vdss at 0.3, 0.9 and 1.5 V, and fails on a
       node above 130 kOhm or a device below its vdss (M7 at 0.3 V excepted).
       ``make op`` runs it at the nine corners in CI
       (doc/ota_operating_point.rst). On the earlier OTA it fails at every
       corner on rd.
   * - DR18
     - Namset's tau is single-pole, while the measured tau is 0.55 to 0.89 of
       it, and its crossover is 3 to 25 % above the measured one.
     - medium
     - Predict the closed-loop settling from the two-pole loop.
     - The report's tau column against the step bench at every corner.
       ``namset report mdac`` gives Namset 0.95 to 1.95 times the step
       bench's tau_ns, beyond 30 % at eight corners (+94.5 % at tt, commit
       940ea7a). The loop bench measured 23.3 MHz at ss_hot on the schematic
       against Namset's 31.0 MHz, in a run that is not recorded. In
       ``.ci/run`` on 7e4adda the bench gives 30.7 to 32.1 MHz there, and
       ``namset size mdac`` on d495eb5 31.0 MHz. With the sizes of 75c2e18
       the bench gives 30.8 to 32.3 MHz there (``signoff sim
       signoff/mdac.toml loop --schematic --corner ss_hot``, run on
       4c4a871). tau and the crossover now
       come from the loop with the OTA's poles and the switches (commit
       99df369). Against the step and loop benches of the stage schematic
       (run on 05a081e, tests/test_tau_model.py) the crossover lies -5.3 to
       -10.9 % from the bench at every corner and tau -3.7 to +14.6 % at seven
       corners. ff_cold and fs_cold lie -59.8 and -58.9 % below, where the
       bench's up step reaches its last 0.1 % crossing late, and the up step
       alone lies +30 to +55 % above the bench at seven corners. Both stay
       listed.

   * - DR19
     - Current at ff_hot_low, 337.6 uA against the 350 uA of the
       specification. Both sinks mirror the one diode M17, so its threshold
       spread moves the 262.8 uA of sink current by about 6 uA, and 1 to 4 %
       of parts would exceed the limit.
     - margin at risk
     - Confirm by simulation first, then lower the nominal current by about
       15 uA or mirror the sinks from a larger reference.
     - Supply bench over 40 mismatch samples at ff_hot_low, outside CI. Run
       on the schematic with ``signoff sim ... supply --corner ff_hot_low
       --schematic --samples 40`` (commit 7e4adda): 324.7 to 355.7 uA, mean
       339.3 uA, sigma 7.6 uA against a nominal 340.84 uA, and 4 of 40 samples
       above 350 uA. The finding is confirmed and worse than estimated. The
       fix is not made (signoff/pending).
   * - DR20
     - vbnc is the VGS of M23 (0.8 / 0.45 um), whose threshold spread moves
       fa and, through the booster, fb. The sinks sit 17 to 22 mV above
       their vdss at ss_cold, ss_hot, ff_hot_low and sf_hot, so a few
       percent of parts would have both sinks out of saturation. The
       sign-off's mismatch samples run at tt only.
     - margin at risk
     - Draw M23 as a series-parallel group of four times its area, or set
       fa from larger devices.
     - Operating-point bench and ota_ac over 40 mismatch samples at ss_cold,
       ss_hot and ff_hot_low, outside CI (commit 7e4adda). On the schematic
       the least sink margin has a mean of 17.8 mV and a sigma of 9.7 mV at
       ss_cold, and a sink falls below its vdss in 2 of 40 samples there
       (least -4.1 mV), in 1 of 40 at ss_hot (-0.7 mV) and in none at
       ff_hot_low (least +0.2 mV). On the extracted OTA the gain at 0.3 V
       stays at 77.3 dB or more in every sample (86.6 dB at ss_cold, where
       the sinks come closest), so the 66 dB row holds. The finding is
       confirmed for the saturation margin. M23 is not redrawn
       (signoff/pending).
   * - DR21
     - The extracted OTA of 818a419 puts 38.1 fF of wiring on vboost. In the
       stage around it the booster crosses over at 2.58 to 2.83 times the
       stage's loop, against at least 3 in the plan.
     - medium
     - Less wiring on vboost and, where needed, more booster gm.
     - Loop bench on the stand-in at the nine corners, booster ratio
       printed at every level. The booster pair moved to the source row of
       the OTA layout next to M7, the tracks of vboost, bd and the inputs
       were thinned, and M13 and M14 went from 30 / 0.8 um in two fingers to
       40 / 0.8 um in four (doc/ota.rst). The wiring on vboost fell to
       23.7 fF (the extracted OTA of ``signoff sim``, run on d495eb5). On the
       stand-in of commit 7e4adda the ratio is 3.06 to 3.61
       (least at ff_hot_low with the output at 0.3 V) and the booster's own
       margin 38.4 to 54.8 deg, and on the schematic 3.46 to 4.11 in
       ``.ci/run`` on 7e4adda. ota_gain and its stretch row, drc, lvs, pex,
       the guard ring and every stage row on the schematic stay met there.
       The loop bench prints booster_ratio, the least over the levels, at
       every corner. On the extracted stage the ratio is 3.36 to 3.94
       (``.ci/run`` on commit 4453f67), higher than on the stand-in because
       the stage's wiring on sum lowers the loop's crossover.
   * - DR22
     - The extracted OTA alone puts 32.7 fF on its inverting input, 17.7 fF
       of it to vdd, against the Spec's 25 fF for the whole summing node.
     - minor
     - The Spec's figure is the extracted OTA's plus an estimate for the
       stage route, and the capacitance to vdd is cut where the layout
       allows.
     - The Spec's figure with its source, and beta against the loop bench
       on the extracted stage. The thinner input tracks brought vinn to
       29.5 fF, 14.7 fF of it to vdd (commit 7e4adda). Of that, the area
       rule of the kit's Magic extraction for poly over active gives 9.0 fF
       over the channel of M2 alone (102.7 um2 at 87.433 aF/um2), which the
       device model holds already (a row of its own in signoff/pending). The Spec
       takes 39.5 fF, the extracted 29.5 fF and 10 fF for the stage route
       (specs/mdac.yaml), and the solver's sizes were written with it. The
       extracted stage puts 85.4 fF on sum, 37.6 fF of it to vss, much of
       that from the array's TopMetal1 bar and buses, so the route estimate
       was low (``make coupling``, run on d495eb5). Its loop crosses over at
       36.7 MHz at tt (run on d495eb5) against 38.9 MHz on the schematic
       (``.ci/run`` on 7e4adda). The Spec is not updated and Namset's beta is
       not compared with the loop bench (signoff/pending).
   * - DR23
     - Loop bench at ss_cold on the stage around the extracted OTA of
       818a419. The direct operating point, gmin and source stepping fail,
       the transient operating point fails with "timestep too small" at the
       0.3 V level, and at other slow or cold points it leaves vout at 0.94
       or 1.21 V.
     - high
     - Node sets from a settled transient of the same circuit, with the
       level check kept.
     - Loop bench on the stand-in at the nine corners, and tests. The loop
       and noise benches start from a 1 us transient from rest and give its
       end as node sets (doc/mdac.rst), and refuse an operating point found
       only by the transient fallback. The step, supply and residue decks
       start from rest with the supply ramped (uic). On the stand-in of
       commit 7e4adda the loop bench converges at all nine corners with the
       margin at 76.6 to 80.3 deg over the three levels, vout within 0.23 mV
       of each level and a start drift of 0.1 uV or less (the sign-off's loop
       runs of a clean clone with stage = standin). tests/test_loop.py holds a case with
       the Newton iteration limited to 30, which converges only from the
       start (loop and sampling state at tt and fs_cold), a case whose
       operating point comes from the fallback, which fails, and one with
       M1 at 70 % of its width, whose vout is 23.4 mV off 0.3 V and fails
       the bench (run on d495eb5). The sign-off of 7e4adda has no
       transient-operating-point note.
   * - DR24
     - CI time with extracted netlists. The extracted OTA has 233 finger
       devices against 23, one step run took 267 s at tt on one core
       against 32 s on the schematic, and one residue run several minutes.
     - high
     - Short forms of the stage benches for the sign-off, long forms as
       make targets, each timed and summed before the layout lands. No row,
       corner or sample is dropped.
     - Per-bench one-core times on the stand-in and the two-core estimate,
       below. The sign-off runs the step deck with p2 held for 200 ns at
       steps of at most 100 ps and the residue deck at steps of at most
       1 ns. ``make step-long`` (1 us at 50 ps) and ``make residue-long``
       (100 ps) run the long forms. At tt the short and long forms agreed
       to 0.0002 % in settling and 0.003 % in gain error on the stand-in,
       and to 0.0001 % and 0.0002 % on the schematic, in runs that are not
       recorded. Run again on 4c4a871 with ``signoff sim`` as the two
       targets run it, at tt with no mismatch sample, they agree to 0.0001 %
       in settling (0.0042 against 0.0041 %) and 0.0017 % in gain error
       (-0.0204 against -0.0187 %) on the stand-in, and to less than
       0.0001 % in settling (0.0018 % in both) and 0.0001 % in gain error
       (-0.0199 against -0.0198 %) on the schematic.

The same review of the landed OTA saw the sinks 16 to 36 mV short of
saturation at the hot corners. The headroom study of the first cut confirmed
it for M5 with the output at 0.3 V (17 to 35 mV, commit 654291b) and showed
that the gain holds. The OTA offset study traced part of that OTA's offset to
the same cause: the replica and the vbp branch reached the offset through the
sinks' low output resistance (commit 654291b). Both studies run on d495eb5
find the sinks in saturation and no such part.

The budget review found no fault in the current (about 310 uA), the phase
margin (65 to 75 deg by hand), the area (about 0.012 mm2) or the lookup tables.
It asked that the 27-conversion residue transient on the extracted stage be
timed first, because CI on two cores fits in 60 minutes only if one such run
takes about 2 minutes or less. On the schematic one such run takes 13.3 s at
tt on one core with its post script, and the nine corners with the ten
mismatch samples take 2 min 20 s on two cores (``signoff sim`` under taskset,
commit 940ea7a, doc/mdac.rst). The extracted stage is not timed, because it
has no layout yet. The stand-in below takes its place until then.

CI budget on the extracted stage
--------------------------------

The stand-in (``make standin``) is the stage schematic with the OTA as
extracted for its sign-off in place of the schematic OTA, so that it carries
the 233 finger devices and the wiring capacitance of the OTA layout. It is a
study input for the benches and DR21 to DR24, not a signed-off view. Its
cap array and switches have no wiring.

Each stage bench was run alone at tt on one core (``signoff sim
signoff/mdac.toml BENCH --schematic -D stage=standin`` under taskset, with
other runs on the other cores), once with the benches of commit 818a419 on its
extracted OTA and once with those of commit fa36c70 on its own. The residue
time includes its post script.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in the sign-off
     - 818a419 (s)
     - fa36c70 (s)
     - What changed
   * - loop
     - 9
     - 38.2
     - 13.6
     - start from a 1 us transient, Newton from its node sets
   * - step
     - 9
     - 121.9
     - 30.9
     - p2 held for 200 ns at steps of at most 100 ps, not 1 us at 50 ps
   * - residue
     - 9 and 10 samples
     - about 180
     - 30.9
     - steps of at most 1 ns, not 100 ps, and three unread conversions first
   * - noise
     - 9
     - 25.4
     - 17.0
     - start as in the loop bench
   * - supply
     - 9
     - 10.6
     - 17.9
     - six periods from rest, not an operating point and one period

Nine corners of the five benches and the ten residue samples sum to about
5190 s of one core before and 1300 s after, 43 and 11 minutes on two cores.
The sign-off of the stand-in itself was then run in a clean clone of commit
7e4adda with stage = standin and ``make standin`` after ``make all`` in
.ci/run, on two cores (taskset -c 0,1). Its spec group, which also holds the
OTA's ota_ac at nine corners and offset over 40 samples, took 775 s, its
faults 294 s and the whole .ci/run 1510 s (25.2 minutes), with the lookup
tables, 540 tests in 200 s and ``make op``. Every stage row was met on the
stand-in there (phase margin 76.6 deg at ff_cold, settling 0.0069 % at ss_hot,
gain error -0.0255 % at ff_hot_low, -0.0907 % in the worst mismatch sample,
noise 138.2 uV and current 341.2 uA at ff_hot_low). The tail_quarter fault
was not caught there, because its build rebuilds the schematic netlists only
and the stand-in's OTA is the extracted one. On the extracted stage the
fault's build must rebuild the layout too.

The extracted stage adds to that run its own drc, lvs and pex, which took
10.8 s together for the OTA on two cores (in a run that is not recorded), the
faults cf_large and cs_open, each of which rebuilds the layout and runs the
residue bench at nine corners (about 155 s each), the lvs entry of cs_open, and the wiring of the cap array
and the switches. Taking 30 s for the stage's drc, lvs and pex, 15 s for the
lvs fault, 30 s for the layout rebuild of tail_quarter and a quarter more
for every stage bench run (230 s), the whole .ci/run on the extracted stage
is estimated at about 2120 s, 35 minutes on two cores, against the 45 minutes
that the budget allows. On the drawn stage the drc, lvs and pex of the OTA and
the stage together take 15.4 s by the sign-off's own count (11.4 s drc, 2.1 s
lvs, 1.9 s pex) and 12.2 s of wall time on two cores (``signoff run
signoff/mdac.toml --only drc,lvs,pex`` under taskset, run on 4c4a871). That
run does not time the OTA alone.

The stage was then drawn. On it each stage bench takes, at tt on one core,
19.6 s (loop), 38.9 s (step), 36.9 s (residue), 19.3 s (noise) and 19.2 s
(supply), and the whole ``.ci/run`` of commit 4453f67 took 1774 s on two cores,
with the spec group at 858 s (doc/mdac.rst). The tail_quarter fault stopped in
its build in that run, and its step bench at nine corners adds about 180 s, so
the run on the extracted stage comes to about 1950 s, 33 minutes.
