MDAC stage
==========

The stage is the flip-around MDAC of "A 12-bit, 2.5-bit/Phase Column-Parallel
Cyclic ADC" (Section II), drawn at transistor level in xschem/mdac.sch around
the OTA of doc/ota.rst. Eighteen cap_cmim units form Cs and six form Cf, all
with their top plates on the summing node sum. In the sampling phase p1 both
bottom plates follow Vin*, sum is held at vcm and the output is reset to vcm.
The sum switch opens first, on p1e, so the sampled charge does not depend on
the input. In the amplification phase p2 the bottom plate of Cs goes to vdac
and that of Cf to the output, which settles to 4 Vin* - 3 Vdac.

The output reset is driven by p2b, the complement of p2 made by an inverter
inside the cell, so the output stays tied to vcm through the gap between p1
and p2 and the OTA never runs open-loop there (DR8). The reset and the
feedback switch may overlap for the inverter's delay when p2 rises. The
charge on sum is already frozen by then, so the overlap costs settling time
but no accuracy.

The netlist is written by ``make netlists`` into build/xschem/mdac.spice,
with the ota subcircuit after the stage.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 3.3 V, 3.0 to 3.6 V
   * - vss
     - supply
     - ground and substrate
   * - vin
     - input
     - Vin*, 0.3 to 0.975 V
   * - vdac
     - input
     - DAC level, 0.3, 0.5 or 0.8 V
   * - vcm
     - input
     - 0.9 V, the level of sum and of the output reset
   * - ibias
     - input
     - 10 uA sunk by the OTA's reference diode
   * - p1, p1e, p2
     - input
     - non-overlapping clock phases, 0 V to vdd
   * - vout
     - output
     - residue, loaded by 0.5 pF

Timing
------

Each edge takes 0.5 ns and starts at the time given. "40 ns into the
amplification phase" is counted from the 50 % point of the rising edge of p2,
at 50.25 ns.

.. list-table::
   :header-rows: 1

   * - Event
     - Time (ns)
   * - clock period (fclk = 10 MHz)
     - 100
   * - p1 high
     - 0 to 48
   * - p1e high
     - 0 to 47
   * - p2 high
     - 50 to 98
   * - output reset (p2b) on
     - while p2 is low

Devices
-------

Every switch is an sg13_hv_nmos device of L = 0.45 um with its body on vss
and its gate driven from 0 V to vdd. The capacitor unit is the one that
``namset size mdac`` chose (doc/solver.rst), 5.95 um by 5.95 um and 54.06 fF at
typ (``namset size mdac``, run on 75c2e18).

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - W / L (um)
     - Between
     - Gate
   * - Cs1 to Cs18
     - cap_cmim
     - 6 / 6
     - sum, ns
     -
   * - Cf1 to Cf6
     - cap_cmim
     - 6 / 6
     - sum, nf
     -
   * - Msum
     - sg13_hv_nmos
     - 2 / 0.45
     - sum, vcm
     - p1e
   * - Mins, Minf
     - sg13_hv_nmos
     - 10 / 0.45
     - vin, ns and vin, nf
     - p1
   * - Mdac
     - sg13_hv_nmos
     - 10 / 0.45
     - vdac, ns
     - p2
   * - Mfb
     - sg13_hv_nmos
     - 10 / 0.45
     - vout, nf
     - p2
   * - Mrst
     - sg13_hv_nmos
     - 10 / 0.45
     - vout, vcm
     - p2b
   * - Minvp, Minvn
     - sg13_hv_pmos, sg13_hv_nmos
     - 4 / 0.45, 2 / 0.45
     - inverter from p2 to p2b
     - p2
   * - xota
     - ota
     -
     - vinp on vcm, vinn on sum
     -

Switch sizes
------------

The switches were sized at ss_hot, where the channel resistance is highest and
the OTA slowest. ``make switch-study`` runs the step bench there with the sum
switch at 2, 5 and 10 um and the other five switches at 5, 10 and 20 um. The
first table gives that study in a clean clone of commit a9feba1, with the OTA
before its fold-node change. The second gives ``make switch-study`` run again
on 4c4a871, with the present OTA and capacitor unit.

.. list-table::
   :header-rows: 1

   * - Sum, other switches (um)
     - Residue offset (mV)
     - sum at the start of p2, up step (V)
     - Error at 40 ns, up and down (%)
   * - 2, 10
     - +20.9
     - 0.807
     - 0.0278, 0.0202
   * - 5, 10
     - +36.6
     - 0.803
     - 0.0286, 0.0174
   * - 10, 10
     - +60.6
     - 0.799
     - 0.0297, 0.0146
   * - 2, 5
     - +20.8
     - 0.841
     - 0.0287, 0.0240
   * - 2, 20
     - +21.0
     - 0.754
     - 0.0210, 0.0454

.. list-table::
   :header-rows: 1

   * - Sum, other switches (um)
     - Residue offset (mV)
     - sum at the start of p2, up step (V)
     - Error at 40 ns, up and down (%)
   * - 2, 10
     - +10.3
     - 0.804
     - 0.0053, 0.0009
   * - 5, 10
     - +26.3
     - 0.801
     - 0.0055, 0.0008
   * - 10, 10
     - +50.7
     - 0.796
     - 0.0058, 0.0008
   * - 2, 5
     - +10.2
     - 0.839
     - 0.0052, 0.0008
   * - 2, 20
     - +10.4
     - 0.752
     - 0.0057, 0.0032

The sum switch sets the offset of the residue. Its channel charge is left on
sum when p1e opens, about 5 mV of residue for each um of width, so 10 um
gives +50.7 mV and 2 um +10.3 mV at ss_hot (+61 and +21 mV in the study of
a9feba1). With 2 um the residue reaches 1.510 V at the top of the range
instead of 1.5 V, and the down step ends at 0.311 V. In the study of a9feba1
the error at 40 ns of the down step was higher with the narrow switch (0.0202
against 0.0146 %), because the output then ended nearer 0.3 V, where the sink
and the cascode share the least headroom. On the present design the three
widths lie within 0.0001 % there. The sum switch only has to hold sum at vcm
during p1. With 3.17 kOhm um at ss_hot it has 1.59 kOhm.

The other switches sit in the loop or on the plates. The feedback switch
passes up to 1.5 V with 3.0 V on its gate, 6.51 kOhm um at ss_hot (checked
against the tables in tests/test_switch_study.py), so 10 um give 651 Ohm. The
DAC switch has 296 Ohm at 0.8 V and the input switches 337 Ohm at 0.975 V.
Wider switches lower the resistance but inject more charge onto the floating
plates when p1 opens, which pulls sum from 0.90 V to 0.752 V at the start of
p2 with 20 um and makes the down step start with a kick the wrong way (0.0032
% at 40 ns, 0.045 % in the study of a9feba1). Narrower ones add resistance
and leave the output further from vcm at the start of p2. In the study of
a9feba1, 10 um was the best of the three at ss_hot in both steps. On the
present design 5 um is lower than 10 um by 0.0001 % at 40 ns in each step,
and the five stay at 10 um. The reset switch holds the output within 16.5 mV
of vcm at the start of p2 (12.5 mV in the study of a9feba1) while the OTA,
whose inverting input sits 96 to 98 mV below vcm at the end of the gap (about
94 mV then), pushes against it.

The resistances and the levels at the start of p2 above are those of ``make
switch-study`` run on 4c4a871, and the figures marked as the study of a9feba1
are that study's. The study's hand estimates, before the fold-node change,
were not redone: a sampling time constant of about 2.8 ns with the input
switch, a seventeenth of p1e, and a pole of the feedback switch near 850 MHz
with Cf in series with the rest of the summing node (about 287 fF), 1.6 deg of
lag at that OTA's crossover of 23.3 MHz. tests/test_switch_study.py, run on
d495eb5, prints 6511.8 Ohm um for the feedback switch by simulation against
6500.8 Ohm um from the tables.

Layout
------

layout/mdac.py draws the stage as cell mdac from the netlist that xschem
writes, with every size read from it. The OTA is read from build/gds/ota.gds
and placed at the right, the cap array of layout/cap_array.py at the left, and
the switches between them. The cell is 156.74 um by 85.31 um, 13371 um2 (the
stretch row of 20000 um2 is met), with the OTA's 80.88 um by 85.31 um, as
``make layouts`` prints them (run on 75c2e18).

.. figure:: mdac_layout.png

   The stage as ``make`` builds it, drawn by layout/render.py (``make
   picture`` writes this file). Cap array at the left, switch rows above its
   right end, OTA at the right.

.. list-table::
   :header-rows: 1

   * - Part
     - Place (um, from the lower left corner)
   * - ota
     - x 76.08 to 156.96, the whole height
   * - cap array (cell mdac_caps)
     - x 0 to 68.28, y 11.6 to 60.0
   * - switch row (XMdac, XMins, XMinf, XMfb, XMrst, XMinvn)
     - x 58.4 to 68.3, y 62.4 to 73.4, over the right end of the array, with
       a p-tap rail under it
   * - XMinvp
     - x 66.2 to 68.6, y 77.3 to 82.6, in an n-well row of its own
   * - XMsum
     - x 73.1 to 74.8, y 42.9 to 45.9, beside the OTA's inverting input

The cap array has the 24 units of the netlist, 5.95 um by 5.95 um, in four rows of
six inside a ring of 24 dummy units. From the top row down the order is
(S in Cs, F in Cf, D a dummy)::

    D D D D D D D D
    D S S S S S S D
    D F S F S F S D
    D S F S F S F D
    D S S S S S S D
    D D D D D D D D

The six Cf units are point-symmetric about the centre, so the centroids of Cs
and Cf coincide. Every core unit has one TopMetal1 tap to a sum bus in the gap
beside it, so that each unit carries the same top-plate wiring, and the three
buses join in a TopMetal1 bar beyond the ring on the side away from the
bottom-plate exits. Each unit takes its bottom plate down to Metal4 through
Via4. The Cf tracks run under the Cs units of their column, where the Cs
plates on Metal5 shield them from sum, to a bar beyond the ring, and the Cs
tracks run the same way to a bar of their own. Both leave the array on its
top side toward the switch row. The dummies' Metal5 plates form one vss ring,
and each dummy's top plate is tied to it through TopVia1. The unit pitch is
7.75 um down and 7.75 um or 9.97 um across, where a gap holds a sum bus. The
array is 68.06 um by 48.12 um (``make layouts``, run on 75c2e18).

sum leaves the array's bar on TopMetal1, rises in the gap between the array
and the OTA to the height of the OTA's inverting input and drops there through
one via stack to the input's Metal2 track. The drain of XMsum joins the same
track 8.6 um away. A vss ring on Metal3, Metal4 and Metal5 surrounds the stack
without touching it, and a vss strip on Metal5 runs under the TopMetal1. vout
leaves the OTA at its top right and reaches XMfb and XMrst along the top of the
cell, 36 um from sum. nf and vout meet only at XMfb. Every port is labelled on
metal in the top cell: vin, vdac, p1, p2, p1e, vcm and vdd on the top edge, vss
and ibias on the bottom edge, vout at the top of its column, and sum on
TopMetal1. The 24 dummy units are shorted, so LVS drops them and the schematic
holds none.

layout/check_array.py reads the GDS, sorts every MIM unit of mdac_caps by the
nets of its plates and fails unless the Cs and Cf counts and the unit size equal
the netlist's, every ring position holds a dummy tied to vss on both plates, and
the centroids of Cs and Cf lie within 0.1 um of each other. Moving one Cf unit
by one pitch moves the Cf centroid by more than 1.3 um, while a common-centroid
array on the 1 nm grid is off by 1 nm at most. ``make all`` runs it, and on
d495eb5 it prints 18 Cs units, 6 Cf units, 6.000 um by 6.000 um, a centroid
difference of 0.000 um and 24 dummies.

``make coupling`` sums the wiring capacitance from sum to vout and from sum to
the Cf bottom plates (nf) in the extracted stage (build/extracted/mdac.spice,
from ``signoff extract``) against the Spec's coupling budget of 0.2 fF
(DR6). It also prints the capacitance from sum to ns and the part of sum-nf
that the Cs units do not match, C(sum, nf) - C(sum, ns) Nf / Ns, which is the
part that moves the gain. The check fails on this layout (below).

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Kind
     - Prints
   * - loop (benches/loop.py)
     - command
     - vout_op, pm_low_deg, pm_mid_deg, pm_high_deg and the crossover at each
       level with the booster's crossover, margin and ratio to the stage's,
       then pm_deg (the least), crossover_mhz, booster_ratio and
       booster_pm_deg (the least)
   * - step (benches/step.sp)
     - deck
     - for each step the settled value, the output and sum at the start of
       p2, the signed error at 40, 48 and 70 ns and the time constant, then
       settle_error_pct and tau_ns (the larger of the two)
   * - supply (benches/supply.sp)
     - deck
     - ibias_ua, p1_current_ua, p2_current_ua and current_ua (the larger)
   * - residue (benches/residue.sp, post script benches/residue.py)
     - deck with a post script
     - for each DAC segment its level, gain error and offset, then offset_mv
       (their mean), residue_error_mv (the largest error of any point) and
       gain_error_pct (the worst segment), all signed
   * - noise (benches/noise.py)
     - command
     - the switches and capacitance of the charge meter, sampled_noise_uv,
       vout_op and amplifier_low_uv, amplifier_mid_uv and amplifier_high_uv
       with the part of each device group and the input noise at that level,
       the sinks of both sides at 0.9 V, then amplifier_noise_uv (the
       largest), input_noise_uv and noise_margin_uv (against the noise row of
       signoff/mdac.limits.toml)

The loop bench copies the netlist that it is given with benches/stage_netlist.py,
which flattens it, adds the DC servo from vout to sum (1 TH in series with a
DC source) and moves every gate on sum to a new node, with Tian's probe
between that node and sum. The copy is refused unless the moved width equals
the width of the gates on sum in build/xschem/mdac.spice within 0.1 %, which
is less than a finger. The switches of p2 are held on by DC levels, vdac is
0.5 V and the servo holds the output at 0.3, 0.9 and 1.5 V in turn. The loop
gain comes from the voltage and current runs of the probe, and the margin is
the least over every crossing of unity. A level that the servo misses by more
than 10 mV stops the bench before pm_deg is printed. A second Tian probe
breaks the booster's loop at the gate of the output cascode M7, found as the
NMOS devices from vout whose gate is driven by a device that senses their
source, and two more AC runs give the booster's own crossover and margin with
the stage's loop closed.

The operating points of the loop and noise benches start from node sets. For
each level the bench first runs a transient of the same circuit from rest, every
node at 0 V and the supply ramped up over 100 ns, for 1 us, with the servo's
inductor replaced by 100 kOhm so that the output reaches its level in a few R
Cf. The node voltages at its end become .nodeset lines for every node of the
stage except sum and the nodes that the servo and the probes tie to it, because
two node sets across a source fight by their rounding error and stall Newton's
method. From that start ngspice converges by Newton's method alone, in 12
iterations at each of the three levels at ss_hot on the schematic (the decks
that ``signoff sim signoff/mdac.toml loop --schematic --corner ss_hot`` leaves
in its run folder, run again with ``rusage totiter`` after op, on 4c4a871).
The loop bench prints the largest
change of any set node over the last 100 ns of the transient (start_drift_low_mv
and so on), which is 0.1 uV or less on the extracted stage at the nine corners
(``signoff sim signoff/mdac.toml loop``, run on d495eb5). Both benches refuse an
operating point that ngspice reached only through its transient fallback, and
the level check stays as it was. Without the start, the loop bench on the stage
around the extracted OTA of commit 818a419 failed at ss_cold with "Transient op
failed, timestep too small" and left vout at 0.94 or 1.21 V at other slow or
cold points (DR23).

The step, supply and residue decks also start from rest. Each transient
starts with every node at 0 V (uic) and the supply ramping up over 100 ns, so
that ngspice never solves the sampling phase as a DC problem, in which the
reset holds the output of an open-loop OTA and which needed the transient
fallback in three mismatch samples of the residue deck at commit 818a419.

The step bench runs the conversion with Vin* = 0.6 V and vdac = 0.3 V (up to
1.5 V) and the one with Vin* = 0.675 V and vdac = 0.8 V (down to 0.3 V). The
stage settles in the sampling phase for 300 ns, then p1e, p1 and p2 switch as
in the timing table, 300 ns later than there. p2 is held for 200 ns with steps
of at most 100 ps, and the settled value is read at its end. ``make
step-long`` runs the long form, with p2 held for 1 us and steps of at most
50 ps (the deck's parameters hold and largest_step). Up to 98 ns the
transient is the clocked one, so the errors at 40 and 48 ns are those of a
real amplification phase. The error is signed and taken against the 1.2 V
range. tau is the time between the last crossings of 1 % and 0.1 % of the
step divided by ln 10. The supply bench runs six clock periods with the up
step and averages the vdd current over each phase of the sixth. ibias comes
from a supply of its own and is added once.

The residue bench runs three conversions that are not read while the stage
settles from rest, then 27 conversions in one transient of 3.0 us with the
clocks of the supply bench and steps of at most 1 ns. ``make residue-long``
runs it with steps of at most 100 ps (the deck's parameter largest_step). Its control script computes the three DAC levels
from VRL = 0.3 V and VRH = 1.5 V with the equations of "A 12-bit,
2.5-bit/Phase Column-Parallel Cyclic ADC" (Section II), which give 0.3, 0.5
and 0.8 V. In each segment Vin* takes nine equal steps from the value whose
residue is VRL to the one whose residue is VRH, so every segment covers 0.3 to
1.5 V in steps of 0.15 V and Vin* spans 0.3 to 0.975 V. vin and vdac change at
99 ns of each period, after p2 and before the next p1. The script writes Vin*
as sampled at 47 ns, vdac and the residue at 98 ns, the end of p2, to
residue.txt in the run folder. The post script takes the same levels from
the stage's Spec, which computes them with the same equations, plans the same
bounds, refuses the file unless every conversion ran at its planned Vin* and
vdac within 1 uV, and fits each segment's slope by least squares.
The gain error of a segment is its slope against 4, and its offset is the
fitted residue against 4 Vin* - 3 Vdac at the centre of the residue range,
0.9 V, where a gain error adds nothing. A missing, truncated or non-numeric
file stops the post script with an error.

The noise bench copies the netlist with stage_netlist.py twice, and starts each
of its operating points from node sets as the loop bench does. For the sampled
part every drain and source on sum (the sum switch) is moved to a node of its
own, and a 0 V source between that node and sum feeds a copy of the switch
current into 1 uF with a noiseless leak. The voltage on it is the charge
delivered to sum over 1 uF. A .noise analysis with p1 and p1e on then gives the
rms charge that the sum switch freezes when it opens, from 1 kHz to 10 GHz, and
the gain from vin to the same node at 1 kHz gives the capacitance that vin
charges, Cs + Cf. Their ratio is the sampled noise referred to the input. No
capacitance of the stage is typed into the bench. For the amplification phase
the copy holds the DC servo at 0.3, 0.9 and 1.5 V in turn, with p2 on and p1,
p1e off. The output noise from 1 kHz to 10 GHz is divided by 4. The device parts
that ngspice integrates for each noise source are summed into groups (the roles
of the OTA, the switches, the capacitors), and the bench refuses a run whose
parts do not add up to the total within 1 %. The line that ngspice prints for a
whole kit device is not used, because for these OSDI devices it does not equal
the sum of the device's sources. At ff_hot_low with the output at 0.9 V its
line gives 139.0 uV for the feedback switch against 10.3 uV from its sources,
both referred to the input (noise_0.9.out of ``signoff sim signoff/mdac.toml
noise --schematic --corner ff_hot_low``, run on 4c4a871). An earlier run, not
recorded, gave 136.1 against 10.2 uV. The sinks are
found from the netlist as the NMOS devices from the drains of the input pair to
vss, so every finger of an extracted sink is counted. The largest amplifier part
of the three levels and the sampled part give input_noise_uv as their root sum
of squares.

The benches' own figures are compared with hand calculations on stand-ins
(tests/test_stage_benches.py, tests/test_residue.py, tests/test_noise.py) and
with second simulations of the stage (below).

Results after extraction
------------------------

The sign-off runs every row of the stage on the netlist that Magic extracts
from build/gds/mdac.gds, with 880.2 fF of wiring capacitance. The figures are
from ``.ci/run`` on a clean clone of commit 75c2e18 (the 5.95 um unit and the
OTA written by ``namset size mdac --write``), where drc, lvs (55 devices and 10
ports) and pex passed on mdac and every row is met. The worst figures are a
margin of 77.89 deg at ff_cold, 0.0069 % of settling error at sf_hot, a gain
error of -0.1003 % at ff_hot_low and -0.1376 % in the worst mismatch sample, a
noise of 135.8 uV and a current of 342.7 uA, both at ff_hot_low. The stage's
bounding box is 13371 um2. The same run of commit 4453f67, with the 6.00 um
unit and the OTA of fa36c70, gave 77.98 deg, 0.0068 %, -0.0977 %, -0.1734 %,
135.1 uV, 342.0 uA and 13367 um2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin (deg)
     - Booster ratio at 0.3, 0.9, 1.5 V
     - Settling (%)
     - Gain error (%)
     - Noise (uV)
     - Current (uA)
   * - tt
     - 79.74
     - 3.59, 3.78, 3.82
     - 0.0050
     - -0.0860
     - 119.7
     - 336.2
   * - ss_hot
     - 80.39
     - 3.49, 3.82, 3.85
     - 0.0061
     - -0.0846
     - 130.1
     - 338.7
   * - ff_cold
     - 77.89
     - 3.57, 3.68, 3.73
     - 0.0047
     - -0.0933
     - 107.4
     - 331.3
   * - ss_cold
     - 79.31
     - 3.80, 3.89, 3.91
     - 0.0046
     - -0.0797
     - 104.5
     - 316.9
   * - ff_hot_low
     - 79.55
     - 3.34, 3.64, 3.68
     - 0.0067
     - -0.1003
     - 135.8
     - 342.7
   * - sf_hot
     - 79.85
     - 3.41, 3.74, 3.77
     - 0.0069
     - -0.0914
     - 132.5
     - 340.1
   * - fs_cold
     - 78.67
     - 3.65, 3.75, 3.80
     - 0.0056
     - -0.0871
     - 104.5
     - 329.0
   * - ss_capbcs
     - 79.72
     - 3.59, 3.78, 3.81
     - 0.0049
     - -0.0961
     - 124.3
     - 333.0
   * - ff_capwcs
     - 79.73
     - 3.60, 3.78, 3.83
     - 0.0053
     - -0.0794
     - 115.7
     - 339.9

The margin is the least of the three output levels. The gain error over the
ten mismatch samples at tt runs from -0.1376 % (sample 10) to -0.0396 %
(sample 7).

Against the schematic, the extracted stage has 85.4 fF of wiring on sum (37.6 fF
of it to vss, 15.4 fF to vdd, 13.2 fF to ns and 4.7 fF to nf, in
build/extracted/mdac.spice as ``make coupling`` extracts it, run on d495eb5), so
its feedback factor is lower. Its loop crosses over at 36.7 MHz at tt with the
output at 1.5 V (``signoff sim signoff/mdac.toml loop``, run on d495eb5) against
38.9 MHz on the schematic (``.ci/run`` on 7e4adda), the margin rises by 2.1 deg
at tt (79.83 against 77.74 deg in ``.ci/run`` on commit b9dd0da) and the booster
ratio rises with it, to 3.36 at least. ``make layout-term`` in ``.ci/run`` on
4453f67 puts the layout's part of the gain error at -0.0643 % at tt (-0.0841 %
extracted against -0.0198 % on the schematic). The coupling check (``make
coupling``, run on d495eb5) gives 0.0089 fF from sum to vout and 4.690 fF from
sum to nf, 4.699 fF against the budget of 0.2 fF, so it fails. Each unit's
TopMetal1 crosses the Metal5 rim of its own bottom plate, which couples the
plates outside the MIM, and the Cs units carry the same, so most of the 4.69
fF scales Cs and Cf alike. One 5.95 um cmim PCell as layout/cap_array.py draws
it, with a label on each plate, extracted alone by ``signoff extract`` gives
0.307 fF from plate to plate beside the cap_cmim device (run on 645703a, with a
KLayout script and a sign-off configuration of that one cell that are not
committed). An earlier run of the same kind, not recorded, gave about 0.30
fF. The part that the Cs units do not match is 0.299 fF, about 0.05 fF per Cf
unit. Extra capacitance on Cf alone changes the gain by
-(Cs / (Cs + Cf)) / Cf, -0.23 % per fF with the six units of 54.96 fF, so 0.299
fF gives about -0.068 %, close to the layout term. The miss stands in
signoff/pending. The noise falls against the schematic (135.1 against 146.4 uV
at ff_hot_low, ``.ci/run`` on 4453f67 and on 7e4adda) with the extracted OTA, as
it did on the stand-in.

The faults of the stage are caught on the extracted stage: cf_large by
gain_error with -15.01 % at ss_hot, cs_open by lvs (one cap_cmim top plate
on a net of its own, ns and nf unmatched) and by gain_error with -4.18 % at
ff_hot_low. The tail_quarter fault's build failed in that run, because its
patch gave M3 fingers of 5.395 um, off the 10 nm grid, which the OTA
generator refuses. The patch now keeps the 26 fingers at 1.25 um. Its step
bench on the extracted stage gives 5.45 % at ss_hot (``signoff sim
signoff/mdac.toml step --corner ss_hot`` on a clone of d495eb5 with the patch
applied and ``make netlists layouts`` run).

Results on the schematic
------------------------

The sign-off runs the five benches on the schematic at all nine corners, as
the items phase_margin/schematic, settling/schematic, gain_error/schematic,
noise/schematic and current/schematic, and the residue bench over the ten
mismatch samples at tt as gain_error_mismatch/schematic. The figures are from
``.ci/run`` on a clean clone of commit 7e4adda, with the OTA sizes that
Namset wrote in commit fa36c70 (doc/ota.rst, doc/solver.rst). Every row is
met. The worst figures are a margin of 75.6 deg at ff_cold with the output at
0.3 V, an error of 0.0053 % at ss_hot at 40 ns (the largest at 48 and 70 ns
are 0.0045 % and 0.0028 %, both at ff_cold), a gain error of -0.0271 % at
ff_hot_low, -0.0938 % in the worst mismatch sample, a noise of 146.4 uV at
ff_hot_low and 340.8 uA at ff_hot_low.

Loop gain, with the booster's own loop broken at the gate of M7 (the ratio is
the booster's crossover over the stage's at the same level):

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin at 0.3, 0.9, 1.5 V (deg)
     - Crossover (MHz)
     - Booster crossover (MHz)
     - Ratio
     - Booster margin (deg)
     - vout_op off its level (mV)
   * - tt
     - 77.8, 78.0, 77.7
     - 37.8, 38.6, 38.9
     - 141.4, 152.6, 155.7
     - 3.75, 3.95, 4.01
     - 48.6, 44.4, 43.3
     - 0.1
   * - ss_hot
     - 79.3, 79.4, 78.6
     - 30.7, 31.9, 32.1
     - 112.5, 128.4, 130.2
     - 3.66, 4.02, 4.05
     - 55.0, 47.8, 46.7
     - 0.2
   * - ff_cold
     - 75.6, 75.7, 75.7
     - 47.2, 47.8, 48.1
     - 174.1, 182.1, 186.4
     - 3.69, 3.81, 3.87
     - 42.4, 40.1, 38.8
     - 0.0
   * - ss_cold
     - 78.2, 78.2, 77.4
     - 40.6, 41.1, 41.4
     - 161.6, 167.7, 170.2
     - 3.98, 4.08, 4.11
     - 44.9, 43.1, 41.9
     - 0.2
   * - ff_hot_low
     - 77.9, 78.0, 77.6
     - 33.0, 34.4, 34.7
     - 114.2, 130.2, 132.9
     - 3.46, 3.78, 3.83
     - 55.4, 48.2, 47.0
     - 0.2
   * - sf_hot
     - 78.5, 78.6, 77.9
     - 32.1, 33.4, 33.6
     - 114.1, 130.8, 132.9
     - 3.56, 3.91, 3.95
     - 54.7, 47.2, 46.1
     - 0.2
   * - fs_cold
     - 76.5, 76.7, 76.6
     - 45.1, 45.6, 45.9
     - 170.6, 178.2, 182.3
     - 3.79, 3.91, 3.97
     - 43.4, 41.2, 39.9
     - 0.0
   * - ss_capbcs
     - 78.0, 78.1, 77.8
     - 37.1, 38.0, 38.2
     - 139.1, 150.2, 152.9
     - 3.75, 3.96, 4.00
     - 49.0, 44.8, 43.7
     - 0.1
   * - ff_capwcs
     - 77.7, 77.9, 77.7
     - 38.4, 39.2, 39.5
     - 143.4, 154.8, 158.2
     - 3.74, 3.95, 4.01
     - 48.3, 44.1, 42.8
     - 0.1

Steps (the residue offset is the settled value against 1.5 V and 0.3 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at 40 ns, up and down (%)
     - At 48 ns (%)
     - At 70 ns (%)
     - tau up and down (ns)
     - vout and sum at the start of p2 (V)
     - Residue offset up and down (mV)
   * - tt
     - +0.0019, +0.0017
     - -0.0013, +0.0019
     - -0.0018, +0.0010
     - 1.65, 2.14
     - 0.913, 0.807
     - +14.3, +14.4
   * - ss_hot
     - +0.0053, +0.0010
     - +0.0007, +0.0012
     - -0.0016, +0.0009
     - 2.26, 3.22
     - 0.916, 0.804
     - +10.1, +10.4
   * - ff_cold
     - +0.0007, +0.0048
     - -0.0038, +0.0045
     - -0.0028, +0.0017
     - 5.31, 3.64
     - 0.909, 0.813
     - +19.2, +19.4
   * - ss_cold
     - +0.0012, +0.0021
     - -0.0021, +0.0019
     - -0.0018, +0.0007
     - 1.42, 2.18
     - 0.913, 0.813
     - +10.1, +10.3
   * - ff_hot_low
     - +0.0044, +0.0004
     - +0.0003, +0.0014
     - -0.0017, +0.0009
     - 1.62, 2.46
     - 0.914, 0.808
     - +13.9, +14.3
   * - sf_hot
     - +0.0050, +0.0001
     - +0.0005, +0.0012
     - -0.0017, +0.0009
     - 1.82, 2.76
     - 0.916, 0.807
     - +11.5, +11.8
   * - fs_cold
     - +0.0015, +0.0037
     - -0.0032, +0.0036
     - -0.0025, +0.0014
     - 5.13, 0.98
     - 0.909, 0.810
     - +16.8, +17.0
   * - ss_capbcs
     - +0.0015, +0.0017
     - -0.0014, +0.0018
     - -0.0018, +0.0009
     - 1.76, 2.29
     - 0.914, 0.805
     - +15.0, +15.2
   * - ff_capwcs
     - +0.0023, +0.0017
     - -0.0012, +0.0021
     - -0.0019, +0.0011
     - 1.53, 2.00
     - 0.912, 0.809
     - +13.7, +13.9

Current, ibias included:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sampling phase (uA)
     - Amplification phase (uA)
   * - tt
     - 320.7
     - 334.3
   * - ss_hot
     - 322.9
     - 336.9
   * - ff_cold
     - 316.6
     - 329.3
   * - ss_cold
     - 301.6
     - 315.2
   * - ff_hot_low
     - 327.6
     - 340.8
   * - sf_hot
     - 324.6
     - 338.2
   * - fs_cold
     - 314.0
     - 327.0
   * - ss_capbcs
     - 318.1
     - 331.1
   * - ff_capwcs
     - 323.6
     - 337.9

Residue, with the gain error of the segments at vdac = 0.3, 0.5 and 0.8 V,
the offset at the residue centre and the largest error of any point against
4 Vin* - 3 Vdac:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error by segment (%)
     - Offset (mV)
     - Largest error (mV)
   * - tt
     - -0.0138, -0.0176, -0.0198
     - +14.3
     - +14.5
   * - ss_hot
     - -0.0209, -0.0248, -0.0254
     - +10.3
     - +10.5
   * - ff_cold
     - -0.0114, -0.0232, -0.0222
     - +19.3
     - +19.6
   * - ss_cold
     - -0.0128, -0.0160, -0.0185
     - +10.2
     - +10.4
   * - ff_hot_low
     - -0.0210, -0.0257, -0.0271
     - +14.1
     - +14.4
   * - sf_hot
     - -0.0203, -0.0248, -0.0253
     - +11.6
     - +11.9
   * - fs_cold
     - -0.0137, -0.0217, -0.0205
     - +16.9
     - +17.1
   * - ss_capbcs
     - -0.0152, -0.0192, -0.0207
     - +15.1
     - +15.3
   * - ff_capwcs
     - -0.0137, -0.0189, -0.0194
     - +13.8
     - +14.0

Noise, input-referred, with the amplifier part at 0.3, 0.9 and 1.5 V and at
0.9 V the parts of the sinks (M4, M5), of the bias network (M17 to M23) and of
the booster (M12 to M16). The margin is against the 150 uV of the noise row,
with the largest amplifier part of the three levels:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sampled (uV)
     - Amplifier (uV)
     - Sinks, bias, booster at 0.9 V (uV)
     - Total (uV)
     - Margin (uV)
   * - tt
     - 62.7
     - 108.8, 111.4, 112.7
     - 78.5, 20.7, 36.5
     - 129.0
     - 21.0
   * - ss_hot
     - 64.3
     - 116.5, 121.3, 123.6
     - 85.7, 20.8, 40.1
     - 139.4
     - 10.6
   * - ff_cold
     - 59.7
     - 97.5, 98.9, 99.9
     - 69.0, 20.8, 32.6
     - 116.4
     - 33.6
   * - ss_cold
     - 52.3
     - 96.2, 97.5, 99.4
     - 67.9, 17.3, 34.1
     - 112.3
     - 37.7
   * - ff_hot_low
     - 72.9
     - 120.3, 125.2, 127.0
     - 88.6, 23.0, 40.8
     - 146.4
     - 3.6
   * - sf_hot
     - 68.3
     - 117.7, 122.8, 124.9
     - 86.5, 22.1, 40.4
     - 142.4
     - 7.6
   * - fs_cold
     - 55.6
     - 95.9, 97.2, 98.2
     - 68.1, 19.1, 32.0
     - 112.8
     - 37.2
   * - ss_capbcs
     - 66.6
     - 112.0, 114.8, 116.1
     - 80.8, 21.5, 38.2
     - 133.9
     - 16.1
   * - ff_capwcs
     - 59.5
     - 105.8, 108.4, 109.6
     - 76.4, 20.1, 35.0
     - 124.7
     - 25.3

The hot corners gave 198 to 204 uV before the fold-node change and give 139
to 146 uV in this run. The amplifier part of each device group at 0.9 V,
before (``signoff sim signoff/mdac.toml noise --schematic --corner
ss_hot,ff_hot_low`` on commit bcc633e) and after (``.ci/run`` on commit
7e4adda), in uV:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pair
     - Tail
     - Sinks
     - NMOS cascodes
     - Mirror
     - PMOS cascodes
     - Booster
     - Bias
     - Switches
     - Amplifier
     - Total
   * - ss_hot, before
     - 44.0
     - 6.2
     - 73.5
     - 16.4
     - 42.2
     - 10.7
     - 103.7
     - 125.4
     - 16.3
     - 190.5
     - 203.8
   * - ss_hot, after
     - 52.0
     - 8.0
     - 85.7
     - 14.2
     - 43.8
     - 11.0
     - 40.1
     - 20.8
     - 17.7
     - 121.3
     - 139.4
   * - ff_hot_low, before
     - 47.3
     - 7.6
     - 79.0
     - 15.4
     - 44.0
     - 11.1
     - 81.2
     - 126.7
     - 15.6
     - 183.6
     - 200.3
   * - ff_hot_low, after
     - 53.8
     - 8.7
     - 88.6
     - 14.6
     - 45.1
     - 11.3
     - 40.8
     - 23.0
     - 16.8
     - 125.2
     - 146.4

Before the change the booster held fb at vref, which only the replica set, so
the noise of the bias lines and of the replica reached vout through the
conductance of M5 at fb with nothing to cancel it. With fb held at fa, that
noise moves both fold nodes and cancels through the mirror, and the bias group
falls from 125 and 127 uV to 21 and 23 uV. The booster's own noise now appears
between fb and fa and halves with its larger input pair. The sinks gain 12 to
17 % because the fold nodes sit higher and the sinks carry more current, and
they are now the largest part. The sampled part, 52 to 73 uV, is unchanged.

The gain error stays under 0.03 % at every corner, well inside 0.5 %. The
OTA's gain of 79.5 dB or more with beta near 0.21 bounds the static error
1/(A beta) near 0.05 %, and the units of Cs and Cf are alike. The offset of
+10 to +19 mV is the charge of the sum switch and the OTA's own offset, as in
the step bench. Over the ten mismatch samples at tt the gain error runs from
-0.0938 % (sample 1) to +0.0240 % (sample 3). Every one of the 19 residue
transients starts from rest, and each log shows the operating point skipped
by uic, so none of them needed the transient fallback.

The step errors are 0.0053 % or less at every corner, about a ninth of the
0.05 % budget. At ss_hot the up step is +0.0053, +0.0007 and -0.0016 % off at
40, 48 and 70 ns, against +0.0278, +0.0186 and +0.0182 % before the fold-node
change (``.ci/run`` on commit 6fcddcd, with p2 held for 1 us), and at
ff_hot_low +0.0044, +0.0003 and -0.0017 % against +0.0058, +0.0107 and
+0.0191 %. The slow tail that the replica node rd and the bias lines left is
gone at the hot corners. At ff_cold and fs_cold the up step undershoots by
0.003 to 0.004 % near 48 ns, which stretches its tau (5.31 and 5.13 ns)
because tau is read between the last crossings of 1 % and 0.1 %.

The tail_quarter fault (tests/faults/tail_quarter.patch, M3 at a quarter of
its width) is caught by settling/schematic in the same run, with 4.45 % at
ss_hot and more than 0.54 % at every corner.

Checks of the benches
---------------------

The figures of this section are printed by the tests named when pytest runs
with -s. They were read from such a run of the whole test suite on d495eb5,
with the sizes that Namset wrote in commit fa36c70.

Margin against a small step (tests/test_loop.py, tt, output at 0.9 V). A
step of 10 mV on vdac in the loop bench's configuration overshoots by
0.029 % and decays with 2.58 ns from 10 % to 1 % of the step. A two-pole loop
with the bench's 78.0 deg at 38.6 MHz has a damping of 1.072, no overshoot
and a slower closed-loop time constant of 2.74 ns. A margin of half the
measured one would give an overshoot of 20 % or more. Without the servo the
operating point puts the output at 0.18 V, 721 mV off its level, which the
bench refuses (DR1). The transient of this test runs with a print step of
20 ps and a largest step of 10 ps, because with a 5 ps print step its first
step after the operating point did not converge once the booster took fa.

Booster crossover against gm over C (tests/test_loop.py, tt, output at
0.9 V). The operating point gives gm = 158.2 uS for M13 and 94.3 fF on
vboost (the gate of M7 and the drains of M13 and M16), which is 267.1 MHz.
The loop bench's booster crossover is 152.6 MHz, 0.57 of it, because the
source of M7 follows its gate with a gain under one and the pole at fb and the
booster's mirror take gain and phase near the crossover. The test accepts
0.45 to 0.9, which a factor of 2 either way leaves.

Time constant against the operating point (tests/test_stage_benches.py,
ss_hot). The operating point at 0.9 V gives gm = 0.887 mS for the inverting
input device, beta = 0.208 with its gate capacitance and the kit's unit
capacitor at wcs, and 882 fF of load (0.5 pF, 95.5 fF of drains on vout and
Cf in series with the rest of sum), so load / (beta gm) is 4.78 ns. The step
bench gives 2.26 ns up and 3.22 ns down, 0.67 of the hand figure for the
larger. The second pole speeds up the dominant closed-loop pole (DR18), and
the test accepts 0.45 to 1.0, which a factor of 2 either way leaves.

Current against the devices (tests/test_stage_benches.py, tt). In the
sampling phase the eight devices fed from vdd carry 307.7 uA, 317.7 uA with
ibias, against 320.7 uA from the supply bench. The rest is the charge of the
clock edges. The amplification phase draws 13.6 uA more, while the output
slews and settles on the step up.

Sampled noise against the summing node (tests/test_noise.py, ff_hot_low and
ss_hot). C_node is summed from the netlist: the 24 cap_cmim units with the
kit's capacitance at the corner, and from the operating point of the sampling
phase the gate of the inverting input device and the side of the sum switch
on sum. At ff_hot_low the units give 1189.4 fF and the devices 310.6 fF, so
sqrt(kT C_node) / (Cs + Cf) is 72.41 uV against the bench's 72.91 uV
(ratio 1.007). At ss_hot the figures are 1448.6 fF, 293.2 fF, 64.06 uV and
64.30 uV (1.004). The test accepts 10 %, and the capacitance that vin charges
in the bench (1189.7 and 1449.0 fF) must match the units within 1 %. The
sum leaves out the gate-bulk overlap of the input device, which the
operating point does not give.

The residue deck and its post script are run together on an ideal stand-in
(tests/cases/residue/ideal.spice) with Cf 2 % large and 1 fF from p1 to sum,
whose gain error (-1.4710 %) and offsets (3.3 fC over 306 fF less the ratio
error at each segment's centre) are known by hand, and on a copy of the deck
with a wrong DAC level, which the post script refuses. The post script alone
is tested with a slope just past 0.5 % in each sense, unequal segment errors
in both orders, a missing file, a truncated file, a line cut short and a
non-numeric line. The noise bench's two analyses are run on stand-ins whose
noise is one resistor: 10 kohm charging 1.4 pF, which freezes sqrt(kT 1.4 pF)
on sum, and 100 kohm at the input of a 1 mS transconductor, whose output noise
is 4kTR / beta^2 through the closed-loop pole (tests/cases/noise). Both match
within 1 %.

The probe itself is checked on a loop of known gain (tests/cases/loop/toy.sp)
to 1e-4, and stage_netlist.py on a hierarchical and an extracted-style
netlist with 22 fingers in either orientation, a netlist with no sum, a
garbled line and a width one finger short (tests/test_stage_netlist.py). Its
charge meter is tested on both netlists and refuses a resistor or a bulk on
sum, a stage with no switch on sum and a net already named charge. The
booster probe is placed at the NMOS devices from vout whose gate is driven by
a device that senses their source. It is tested on both netlists, with the
fingers of M7 in either orientation and the reset switch on vout left alone,
and refuses a stage with no such device, with two such gate nets, and with a
net already named boost_gates.

Run time
--------

Each stage bench was run alone at tt on one core on the extracted stage
(``signoff sim signoff/mdac.toml BENCH --corner tt`` under taskset, on a clean
clone of commit 4453f67): loop 19.6 s, step 38.9 s, residue 36.9 s with its
post script, noise 19.3 s and supply 19.2 s. Nine corners of the five and the
ten residue samples sum to about 1570 s of one core, 13 minutes on two cores.
The whole ``.ci/run`` of that commit took 1774 s (29.6 minutes) on two cores
(taskset -c 0,1), with its spec group at 858 s and its faults at 329 s, and
1091 s on six. Its tail_quarter fault stopped in its build there, and the
fault's step bench at nine corners on the extracted stage adds about 180 s on
two cores, so the sign-off fits the 45 minutes of the budget with about 12
minutes to spare. One residue transient of 27 conversions on the schematic
takes 13.3 s at tt on one core (commit 940ea7a).

Not yet done
------------

The coupling check fails, the Cf bottom plates leave the array on the side
that vout also reaches, and the stage route depends on where the OTA puts its
vout and vdd tracks. These and the Spec's summing-node parasitic, which is
lower than the extracted one, stand in signoff/pending.
