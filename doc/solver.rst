MDAC and OTA solver
===================

``namset size mdac`` sizes the flip-around MDAC and its folded-cascode OTA from
the gm/ID tables at every corner of the stage's Spec. The same table is printed
by the command and by the API::

    namset size mdac --gain 4 --range 0.3:1.5 --fclk 10e6 --cload 0.5p --settle 5e-4

    from namset.mdac import size_mdac
    from namset.spec import Spec
    print(size_mdac(Spec.load("specs/mdac.yaml")).table())

The command reads specs/mdac.yaml and replaces the values given on its line.
With ``--write`` the sizes of M1 to M11 go into the w, l and ng attributes of
their instances in xschem/ota.sch, and the chosen capacitor unit and the
Spec's switch sizes go into the w and l attributes of the 24 cap_cmim units
and the switches of xschem/mdac.sch (``--stage`` names another stage
schematic, by default mdac.sch beside the OTA schematic). No other byte of
either file changes, and both files are checked before either is written, so
a stage schematic that is missing or lacks a unit or a switch stops the write
with nothing written. The
command exits with 0 when every row of the Spec is predicted to be met, 2 when
the table lists a miss and 1 when it refuses to run. ``make size`` runs it
(``SIZE_FLAGS=--write`` writes).

Spec
----

specs/mdac.yaml holds the stage's requirements, the nine corners of the
specification and every value that is not computed. ``Spec.load`` refuses a
missing, unknown, mistyped or inconsistent field and a corner list that differs
from the locked one in signoff/mdac.limits.toml, naming the field.

.. list-table::
   :header-rows: 1

   * - Field
     - Value
     - Use
   * - gain, output_range, vcm, references
     - 4, 0.3 to 1.5 V, 0.9 V, 0.3 and 1.5 V
     - Cs = 3 Cf, the DAC levels 0.3, 0.5 and 0.8 V of "A 12-bit, 2.5-bit/Phase
       Column-Parallel Cyclic ADC" (Section II), the residue steps
   * - load, settling
     - 0.5 pF; 0.05 % of 1.2 V within 40 ns, sized for 37 ns
     - settling
   * - noise
     - 150 uV limit, 130 uV aim, 1 kHz to 10 GHz
     - unit capacitor
   * - current
     - 350 uA limit, 330 uA aim, ibias 10 uA
     - tail current
   * - assumptions
     - 39.5 fF on sum (29.5 fF of the extracted OTA on its inverting input and
       10 fF estimated for the route of sum), 0.2 fF coupling, 40 fF on vout
       besides the OTA's drains,
       cascode branch at 0.55 times the tail, 15 uA of bias, 25 uA of booster
     - beta, load and current
   * - capacitors
     - 6 Cf units, square sides of 4 to 12 um in 50 nm steps
     - unit capacitor
   * - ota
     - L of each role, pair gm/ID from 10 to 16 /V, cascodes and mirror at
       19.7, 8.8 and 8.1 /V, 10 um fingers
     - device sizes
   * - switches
     - W and L of Msum (2 / 0.45 um), Mins, Minf, Mdac, Mfb, Mrst (10 / 0.45
       um) and of the p2b inverter Minvp, Minvn (4 / 0.45 and 2 / 0.45 um),
       as drawn in xschem/mdac.sch
     - switch resistance in tau, the margin and the noise

The clock section gives the phase timing that the settling read point must fit.
p1 falls one non-overlap gap (2 ns) before p2 rises at half the period, and p2
falls one gap before p1 rises, with 0.5 ns edges. Between the 50 % points of
its edges p2 lasts half the period less the gap, 48 ns at 10 MHz and 23 ns at
20 MHz. settling.window is the read point, counted from the 50 % point of the
rising edge of p2 (40 ns), and settling.time is the time that the solver sizes
for (37 ns). A read point after the end of p2, an edge longer than the gap or
a gap that leaves no p2 is refused, so ``namset size mdac --fclk 20e6`` exits
with 1. Another clock rate needs a copy of the Spec with its own read point.

Besides the rows of the Spec, the sizing lists as a miss a DC gain under the
min of the ota_gain row of the locked limits file (66 dB, the least of the
three output levels) and a phase margin under the min of its phase_margin row
(50 deg), at any corner. The rows are read by name, and a missing or
unreadable file, a missing or repeated row or a min that is not a number is
refused. The booster's unity-gain frequency, gm of M13 over the capacitance
on vboost (the gate of M7 and the drains of M13 and M16), is computed with
vout at each of the three output levels, and its least ratio to the loop
crossover is the figure. The table prints that ratio (fbst/fc), the booster's
crossover and the level at which it falls, and a ratio under 3 is a miss. The
gain columns are headed by the same three levels, which follow ``--range``
(A0.4, A0.9 and A1.4 for ``--range 0.4:1.4``).

The booster is slowest with vout at 0.3 V at every corner, where M7 has the
least VDS (0.12 V) and the largest Cgg (187.1 fF against 178.2 fF at 0.9 V at
tt), while gm13 does not change with the level. The loop bench on the
extracted stage is also slowest at 0.3 V at every corner. For the sizes of
commit fa36c70 and a 6.00 um unit, Namset on commit 011ca8b gives the ratios
below beside the loop bench's (``.ci/run`` on commit 4453f67, doc/mdac.rst):

.. list-table::
   :header-rows: 1

   * - Corner
     - Namset at 0.3, 0.9, 1.5 V
     - Loop bench at 0.3, 0.9, 1.5 V
   * - tt
     - 3.38, 3.53, 3.59
     - 3.62, 3.81, 3.85
   * - ss_hot
     - 3.64, 3.84, 3.90
     - 3.52, 3.85, 3.88
   * - ff_cold
     - 3.27, 3.40, 3.46
     - 3.60, 3.70, 3.75
   * - ss_cold
     - 3.73, 3.86, 3.91
     - 3.83, 3.92, 3.94
   * - ff_hot_low
     - 3.28, 3.48, 3.54
     - 3.36, 3.67, 3.70
   * - sf_hot
     - 3.45, 3.65, 3.71
     - 3.43, 3.77, 3.79
   * - fs_cold
     - 3.28, 3.41, 3.47
     - 3.67, 3.78, 3.83
   * - ss_capbcs
     - 3.48, 3.64, 3.70
     - 3.62, 3.80, 3.84
   * - ff_capwcs
     - 3.30, 3.46, 3.52
     - 3.62, 3.81, 3.86

Namset's least ratio is 0.89 (fs_cold) to 1.03 (ss_hot) of the bench's, and
its worst corner is ff_cold at 3.27 where the bench's is ff_hot_low at 3.36.
Its capacitance on vboost still holds M7's overlap terms and leaves out the
cascode's follower, two errors that partly cancel (design review DR14).

The command exits with 0 when every row is met, 2 when it lists a miss and 1
when it refuses, an argument error included. A negative value after its option
(``--fclk -10e6``) is read as that option's value, and a bad value is blamed on
its option. ``from namset import Spec, size_mdac`` gives the Spec and the
solver in Python, and ``size_mdac(Spec.load('specs/mdac.yaml')).table()`` is
the sizing table. ``namset tables`` writes make's stamp when the set of tables
in its folder is complete, so make does not build them again.

The pair's gm/ID stops at 16 /V because above it the pair grows faster than its
gm. With 20 /V allowed in a copy of the Spec, run on d495eb5, the solver
chooses a 519 um pair in 52 fingers and a 7 um unit, and the OTA cell that
``make`` draws from them is 137 um by 85 um, against 81 um by 85 um.

Equations
---------

The summing node carries Cs, Cf, the coupling, the gate capacitance Cgg of the
inverting input device and the wiring Cp. The feedback factor and the sampled
noise referred to the input are

    beta = Cf / (Cs + Cf + Cc + Cgg + Cp)

    v_sampled^2 = kT (Cs + Cf + Cc + Cgg + Cp) / (Cs + Cf)^2

The OTA drives the load, its own output capacitance (the drain capacitance of
M7 and M11 from the tables plus the 40 fF assumption) and Cf in series with the
rest of the summing node, Cf (1 - beta). The time constant is the effective load
over beta gm, and the OTA slews at the tail current over the same load.

At the start of p2 the output, reset to vcm, shares charge with the bottom
plate of Cf, and Cs steps from Vin* to vdac. Solving the two charge equations
gives the output before the OTA moves, so the step that the OTA must settle is
found for both ends of the residue in each of the three DAC segments. The
largest at ss_hot is 0.77 V, up to 1.5 V from 0.73 V with vdac at 0.3 V
(``size_mdac``, run on d495eb5). A step larger than the
slew rate times tau slews until that much is left, and then settles linearly to
0.6 mV.

The amplification-phase noise is a sum over the OTA's devices. The drain
noise current of each device, thermal plus flicker (sid + sfl/f from the
tables at its bias), reaches the OTA's output current through the node that it
enters, and the output current reaches vout through the closed loop of p2. The
loop's impedance at vout is (Cs + Cf + Cc + Cgg + Cp) / (s C + gm Cf H(s)),
where C is the load in series with the capacitors around sum and H(s) is the
pair's signal transfer, half through fb and half through fa and the mirror.
The output power of each device is integrated with the trapezoid rule on a
log grid of 40 points a decade from 1 kHz to 10 GHz, at each of the three
output levels as the noise bench does, and the worst level counts. The switches
are ideal in this sum, and their own noise is added from the loop with them
(below). The transfers are:

.. list-table::
   :header-rows: 1

   * - Devices
     - Transfer to the OTA's output current
   * - M1, M2
     - half through fb and half through fa, as the signal
   * - M4, M5
     - the fa path (pole at fa, mirror pole, PMOS cascode pole), the fb path (fold pole)
   * - M8, M9
     - mirror and PMOS cascode poles, PMOS cascode pole
   * - M6, M7, M10, M11
     - Y / (Y + gm + gmb), with Y = g + sC of the node below each, then the path above it; gm7 carries the booster's gain, which falls from its crossover
   * - M13 to M16 (booster)
     - referred to the booster's input by gm13, as a voltage between fa and fb that fb follows within the booster's crossover and that drives (g_fb + s C_fb) through M7
   * - M3 and the ibias and vbp lines (M17, M18, M19)
     - a current into both fold nodes, which reaches the output as the difference of the fb and fa paths, through the pole of each line (gm17 and gm19 over the gates on it)
   * - M12, M20 to M23
     - 0: the booster's tail moves both of its inputs, and the cascode gate lines are left out

At low frequency the transfers are the flat weights of the earlier model
((g_fb / gm13)^2 for the booster, the degeneration for the cascodes), and the
tail and bias lines cancel, while above a few MHz the fa path falls behind the
fb path and they do not. The search keeps its reduced model, which integrates
the 1 MHz densities of the pair, sinks and mirror flat over the closed-loop
band, and corrects it by the ratio of each corner's full figure (below).
``namset size mdac`` prints, after the worst corners, the input-referred noise
of each of the noise bench's groups (pair, tail, sinks, NMOS cascodes, mirror,
PMOS cascodes, booster with M12, bias with M17 to M23, and the switches) at the
worst noise corner and its worst output level, with the sampled part and the
total.

Switches
--------

Every switch of the stage is an sg13_hv_nmos with vdd on its gate and its
body on vss. Its on-resistance is read from the nmos table of the corner at
VGS = vdd - V and VSB = V, where V is the voltage that it passes. The tables
start at 50 mV across the channel, and gds falls linearly with VDS in the
triode region, so gds at the first two points is carried back to VDS = 0.
Each switch is taken at the largest resistance over the voltages that it
passes:

.. list-table::
   :header-rows: 1

   * - Switch
     - Clock
     - Passes
   * - Msum
     - p1e
     - vcm
   * - Mins, Minf
     - p1
     - Vin* of the residue steps, up to 0.975 V
   * - Mdac
     - p2
     - the DAC levels, up to 0.8 V
   * - Mfb
     - p2
     - the output range, up to 1.5 V
   * - Mrst
     - p2b
     - vcm

The inverter Minvp, Minvn passes no signal. Its sizes are held in the Spec
and written with the others.

In p2 only the feedback switch, between vout and the Cf plates, and the DAC
switch, between vdac and the Cs plates, conduct, and both carry the loop's
current. With the OTA as a transconductor gm into vout, the nodal equations
of the load and OTA drains on vout, Cf through Rfb, Cs through Rdac, the gate
and wiring on sum and the coupling give the loop gain gm N(s) / (s D(s)). Alone,
the feedback switch adds a pole at 1 / (2 pi Rfb C), where C is the load, Cf
and the rest of sum in series, the capacitance that Rfb charges while the
OTA's output is a current source. The DAC switch adds a zero at
1 / (2 pi Rdac Cs) and a pole at 1 / (2 pi Rdac C'), where C' is Cs in series
with the rest of sum and with Cf in series with the load. The zero lies below
the pole, so the DAC switch gives the loop a phase lead, yet its zero becomes
a slow closed-loop pole.

The OTA's transconductance carries its own poles, those of the margin
estimate: the fold and PMOS cascode poles, and the mirror pole with its zero at
twice its frequency. As Z(s) / P(s) they make the loop gain
gm N(s) Z(s) / (s D(s) P(s)), and the closed-loop poles are the roots of
s D(s) P(s) + gm N(s) Z(s). Each residue step ends with the feedback switch at
the settled output and the DAC switch at the step's level, and its tau is the
time constant of the slowest closed-loop pole of the loop with those
resistances, of the envelope when the slowest poles are a complex pair. The
table's tau is the largest of the steps, and it sets the linear part of each
step's settling. The non-dominant poles make the slowest closed-loop pole
faster than the single-pole figure, the effective load over beta gm, and for
the drawn stage at ss_hot tau is 3.345 ns against 5.135 ns (design review
DR18).

The crossover (fc) is the lowest frequency where the magnitude of that loop
gain falls to 1, with vout at the middle of the output range and the DAC switch
at the middle DAC level (0.9 and 0.5 V, where the loop bench holds the stage
for its middle level). It is found on a grid of 5 % steps from a thousandth of
the single-pole crossover beta gm / (2 pi C) and refined by bisection. The
phase margin is the OTA's estimate at that crossover less the switches' phase
there, taking the largest lag of the steps, and the booster ratio is taken
against it. The amplifier noise keeps the single pole at beta gm / (2 pi C)
for its band. The 4kTR of both switches, each at its largest resistance, is
integrated over the band through the closed loop with the OTA's own poles and
added to the amplifier noise.

The table gives the single-pole tau (1p ns) beside tau, the switches' phase
(sw deg, a lag positive) and their noise (sw uV) at every corner. A block
after it gives at the corner of the largest feedback switch resistance
(ss_hot) each switch's
resistance, and for the two loop switches alone the capacitance that each
charges, its pole and zero, its phase at the crossover, its change of tau and
its noise, the change of tau taken in the loop with the OTA's poles. For the
drawn OTA and unit (commit 99df369) it reads:

.. list-table::
   :header-rows: 1

   * - Switch
     - Passes (V)
     - Ron (Ohm, Ohm um)
     - Pole, zero (MHz)
     - Phase at 30.2 MHz (deg)
     - Change of tau (ns)
   * - Mfb, 10 / 0.45 um
     - 1.5
     - 650.1, 6501
     - 1240.2
     - +1.40
     - -0.242
   * - Mdac, 10 / 0.45 um
     - 0.8
     - 275.1, 2751
     - 1569.5, 532.5
     - -2.15
     - +0.601
   * - Msum, 2 / 0.45 um
     - 0.9
     - 1480.5, 2961
     -
     -
     -
   * - Mins, Minf, 10 / 0.45 um
     - 0.975
     - 315.0, 3150
     -
     -
     -
   * - Mrst, 10 / 0.45 um
     - 0.9
     - 296.1, 2961
     -
     -
     -

At ss_hot the two switches move the margin by +0.25 deg (a lead of the steps'
largest lag, the up step to 1.5 V with vdac at 0.3 V), and add 18.3 uV of noise
at the input, which takes the total from 127.4 to 128.7 uV (commit d2da431).
tau at ss_hot is 3.345 ns, the down step to 0.3 V with vdac at 0.8 V, and the
settling 22.96 ns, against 5.296 and 36.94 ns when tau was the single-pole
figure plus the switches' change (commit 99df369 against 05a081e).

tests/test_switches.py checks the parts. The feedback switch at ss_hot has
6501 Ohm um against the design review's hand figure of 7.0 kOhm um (the
review of the solver, DR11), and 650.1 Ohm against 661.7 Ohm from an ngspice
operating point of the drawn 10 um device with 1 mV across it; the DAC switch
at 0.8 V has 275.1 Ohm against 277.8 Ohm. The pole, phase and closed-loop
time constant of each switch alone, and of an OTA pole, are checked against
hand figures on round values, and the noise of each switch without the OTA
against kT/C of the loop that it sits in. The noise bench at ss_hot puts the
switches at 17.03, 17.75 and 18.57 uV with vout at 0.3, 0.9 and 1.5 V and
vdac at 0.5 V, and Namset at 16.50, 16.85 and 17.61 uV. With the DAC switch
narrowed from 10 to 2 um at ss_hot the step bench's tau grows by 1.689 ns on
the up step and 1.739 ns on the down step, and the sizing's tau, now the loop
with the OTA's own poles, by 1.394 and 1.505 ns, within 30 %. The single-pole
loop that the sizing took before gave 0.670 and 0.879 ns, about half. With the
feedback switch at 2 um the step bench's tau grows by 3.43 ns on the up step
and falls by 0.61 ns on the down step, against +0.02 and -0.54 ns from the
sizing (tests/test_switches.py, commit 99df369). The linear loop does not
follow the up step there, which stands in signoff/pending. The phase of the
2 um switch is 7.1 deg, and the loop bench has not been run with it.

Operating point
---------------

Every device is placed at its real bias for vout at 0.3, 0.9 and 1.5 V at each
corner: the reference diode M17 at 10 uA and M19 at the current of M18, vbpc
and vbnc from their diodes (M23 at its drawn length), the tail from M19 and its
VSD, fa at vbnc less the VGS of M6, fb at fa, where the booster holds it, the
sinks at fa, the cascode currents as sink minus half the tail, and the PMOS
cascode source where M11 carries the mirrored current. The tail, fa and the
mirror side are solved together, and a solution that has not settled within
1 uV after 30 steps is refused. The DC gain is gm1 times the parallel output
resistance of the boosted NMOS cascode over the sink and the pair, and of the
PMOS cascode over the mirror. The booster's gain is gm13 over gds13 plus gds16.
The phase margin estimate takes the folding node, the PMOS cascode source and
the mirror node (with its zero at twice its pole) against the loop crossover.

The booster's input devices sit in wells tied to vdd, so their VSB can exceed
the tables' 1.8 V. They are then taken at 1.8 V, and the operating point notes
it.

Search
------

Cs + Cf, the tail current and the pair's gm/ID are searched on a reduced model
of each corner (tail and sink currents from their bias diodes, the pair's gm,
Cgg and noise against current density, and per-ampere figures of the cascodes
and mirror). For each unit side the least tail current that settles in 37 ns at
every corner is found by bisection at each pair gm/ID. Each unit is screened
with the current of the corrected model. A tail is tried first at the corner
where the last tail failed to settle, so most failing tails cost one corner.
The settling time of a corner is that of its largest step, because the time
grows with the step.

The unit side is chosen on the side_step grid (50 nm) in two bisections. The
current falls with the unit at the smallest sides, where the pair's gate
weighs on beta, and rises above its least, so the units within the current aim
form one span of sides. The largest side within the aim is found by bisection,
from the top of the range when it is within the aim, or else from the largest
side within the aim on a coarse grid of 16 steps (0.5 um). Noise falls as the
unit grows, so below that side the least side that meets the noise aim is
found by a second bisection. When none does, the unit is the side of least
noise among those tried at or below the largest, which is the largest itself
while noise falls with the unit. tests/test_mdac.py places a current and a
noise against the side by hand and checks the chosen side, the side just past
each aim and the least noise picked in both orders.

The OTA is then sized and evaluated at every corner at the real bias of every
device, the reduced model is corrected by the ratio of each corner's noise,
settling time and current, and the search is repeated until the corrections
agree within 1 %, at most eight times. A sized circuit that is slow by a little
gets 1 % more tail current at the same gm/ID. A sizing that has not converged
after eight sized circuits is refused (exit 1), and the refusal names the
correction and corner that moved most in the last round, or the settling time
of the last circuit when the corrections agree.

The reduced model keeps the single-pole tau, the effective load over beta gm,
and its settling correction carries the loop with the OTA's poles and the
switches. For the sizing of commit 99df369 that correction is 0.644 (ff_cold)
to 0.753 (ss_hot), where it was 0.981 (ff_hot_low) to 1.020 (fs_cold) with
the single-pole tau (commit 05a081e), and the search converges in 5 sized
circuits instead of 3.

The tail, sinks, cascodes and mirror are sized by gm/ID at tt and 27 C. Their
gates are driven by the bias network, which is kept as drawn with the booster
(M12 to M23), so the tail and sink widths follow from the current of their bias
diodes at their drain voltage. The sinks' drain is vbnc less the VGS of M6 at
its sized current density. Finger counts are the width over 10 um, even for
the pair.

Run time
--------

``make bench`` (benches/speed.py) runs ``namset size mdac`` on one core and
``namset tables`` on ``BENCH_JOBS`` cores (2 by default), and prints the wall
time and peak memory of each with the machine's core count. The sizing on one
core of an 8-core machine, before (main 6e93ded, float64 tables, timed with
``/usr/bin/time``) and after (f643fd1, ``make bench``):

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - Peak memory
   * - 6e93ded
     - 48.8 s
     - 935 MB
   * - f643fd1
     - 4.74 s
     - 225 MB

After the predictions moved to the loop with the OTA's poles and the
per-device noise sum (commit 6a5a31d), the search's settling correction starts
at 0.64 to 0.75 instead of about 1, and the solver sizes seven circuits where
it sized three. The same command then takes 9.6 to 10.0 s on one core and
268 MB (``/usr/bin/time``), over the aim of 5 s (signoff/pending).

The time went into about 64,000 scalar lookups, each building its stencil
with array operations, and 600,000 two-by-two solves of the charge sharing.
The stencil of a scalar lookup is now computed with floats and kept while the
solver holds L, VDS and VSB, the operating point takes every device of a
table in one vectorised call, the charge sharing is solved in closed form, and
an Illinois false-position root finder replaces scipy's brentq, whose import
alone took 0.5 s. The sizing table is the same to every printed digit before
and after. The chain of bias voltages in the operating point is still solved
one device after another, because each device's gate voltage depends on the
node that the one before it sets.

Refusals
--------

The solver loads every table that the Spec's corners need before it sizes, and
refuses when any is missing, truncated, garbled or has a header that does not
match the kit, the installed ngspice or the standard grid. It names every such
table at once. A Spec naming a kit that is not under PDK_ROOT is refused, and
so is a schematic that lacks one of M1 to M23 or holds another MOS (the
replica M24 to M26 of the first cut, for example).

Result
------

``namset size mdac`` on commit f3fbe7e (tables of that commit) chose a unit of
6.00 um by 6.00 um (54.96 fF at typ, Cs 989 fF, Cf 330 fF) and a tail of
126 uA, with the pair at gm/ID 16 /V. These are the sizes in xschem/ota.sch:

.. list-table::
   :header-rows: 1

   * - Device
     - W / L (um)
     - Fingers
     - Current at tt (uA)
   * - M1, M2
     - 222.64 / 0.45
     - 22
     - 63.8
   * - M3
     - 126.25 / 1
     - 25
     - 128.0
   * - M4, M5
     - 373.33 / 0.9
     - 37
     - 135.8, 134.6
   * - M6, M7
     - 123.12 / 0.45
     - 12
     - 71.9, 70.6
   * - M8, M9
     - 105.6 / 0.9
     - 11
     - 71.9
   * - M10, M11
     - 84 / 0.9
     - 8
     - 73.6, 74.1

These sizes were chosen for the OTA with a replica branch, which set the sink
drain. The replica has since been removed, the booster holds fb at fa, and the
bias network and booster were redrawn. On that drawing ``namset size mdac``
keeps the 6.00 um unit and asks for a tail of 128 uA at gm/ID 16 /V, so its M1
to M11 lay 1 to 2 % from the sizes above. ``namset size mdac --write`` put them
into xschem/ota.sch in commit 862b7c5:

.. list-table::
   :header-rows: 1

   * - Device
     - Before W / L (um), fingers
     - Written W / L (um), fingers
   * - M1, M2
     - 222.64 / 0.45, 22
     - 225.5 / 0.45, 22
   * - M3
     - 126.25 / 1, 25
     - 128.18 / 1, 26
   * - M4, M5
     - 373.33 / 0.9, 37
     - 367.41 / 0.9, 37
   * - M6, M7
     - 123.12 / 0.45, 12
     - 124.8 / 0.45, 12
   * - M8, M9
     - 105.6 / 0.9, 11
     - 107.03 / 0.9, 11
   * - M10, M11
     - 84 / 0.9, 8
     - 85.14 / 0.9, 9

The Spec then took 39.5 fF on sum in place of 25 fF: the extracted OTA alone
carries 29.5 fF of wiring on its inverting input, and the stage's route of
sum adds about 10 fF (the comment in specs/mdac.yaml gives the estimate).
beta falls by about 1 %, and ``namset size mdac --write`` put the sizes below
into xschem/ota.sch in commit fa36c70, 1.0 to 1.2 % wider than those of
862b7c5. The booster pair was redrawn at the same time (doc/ota.rst).

.. list-table::
   :header-rows: 1

   * - Device
     - 862b7c5 W / L (um), fingers
     - fa36c70 W / L (um), fingers
   * - M1, M2
     - 225.5 / 0.45, 22
     - 228.14 / 0.45, 22
   * - M3
     - 128.18 / 1, 26
     - 129.48 / 1, 26
   * - M4, M5
     - 367.41 / 0.9, 37
     - 371.85 / 0.9, 37
   * - M6, M7
     - 124.8 / 0.45, 12
     - 126.23 / 0.45, 13
   * - M8, M9
     - 107.03 / 0.9, 11
     - 108.24 / 0.9, 11
   * - M10, M11
     - 85.14 / 0.9, 9
     - 86.13 / 0.9, 9

For these sizes ``namset size mdac`` on commit 862b7c5 predicts at the worst
corners 36.72 ns of settling at ss_hot (0.64 ns of it slewing), a phase margin of 72.8 deg at
ff_cold with the loop crossing at 44.3 MHz, 328.2 uA at ff_hot_low, and
134.2 uV of noise at ff_hot_low, of which 72.8 uV is sampled. Every row is
predicted to be met, and the noise lies 4 uV above the 130 uV aim. The sinks
lead the input-referred density with 6.2 nV/rtHz each, ahead of the pair
(4.1), the mirror (3.7) and each input device of the booster (1.1). Namset's
input-referred density at 1 MHz, ss and 85 C is 1.05 times that of a noise
analysis of the drawn schematic OTA (tests/test_ota_model.py, commit
862b7c5).

For the sizes of commit fa36c70 it predicts (run on d495eb5) 36.76 ns of
settling at ss_hot, 72.6 deg at ff_cold with the loop crossing at 44.2 MHz, 331.5 uA at
ff_hot_low and 134.9 uV of noise at ff_hot_low, with every row met.

The earlier search took the unit of least noise from a 0.5 um grid, screened
with the current before its correction. The mended search alone (``namset
size mdac`` on commit 011ca8b) finds no unit that meets the 130 uV noise aim
within the 330 uA current aim, so the unit is the largest within the current
aim, 6.05 um, with every width of M1 to M11 0.4 % wider at the same finger
counts. The search changes more where the old one went wrong most. On the
one-corner Spec of tests/cases/cli/tt.yaml the earlier search took 8.50 um
(93.3 uV, 318.3 uA) and the mended one takes 5.10 um, the least unit that
meets both aims (129.4 uV, 255.5 uA). With the current aim raised to 350 uA on
the full Spec it took 6.50 um (127.9 uV, 342.1 uA at ff_hot_low) and now takes
6.35 um (129.9 uV, 338.9 uA).

The switches alone (commit d2da431, with the earlier search) moved the 6.00 um
unit to 330.3 uA in the search's reduced model, just over the aim, and that
search fell back to 5.50 um. With both repairs (``namset size mdac`` on commit
8129e18) the unit is 5.95 um and M1 to M11 are 0.3 % wider than drawn at the
same finger counts. At the worst corners it predicts 36.74 ns of settling at
ss_hot, 73.0 deg at ff_cold, 332.4 uA and 136.7 uV at ff_hot_low and a
booster ratio of 3.25 at ff_cold, every row met, the noise 6.7 uV over its aim
and the current 2.4 uA over its aim after the 1 % step of tail current. These
sizes were written into xschem/ota.sch and xschem/mdac.sch by ``namset size
mdac --write`` in commit 75c2e18 and replace those of fa36c70:

.. list-table::
   :header-rows: 1

   * - Device
     - fa36c70 W / L (um), fingers
     - 8129e18 W / L (um), fingers
   * - M1, M2
     - 228.14 / 0.45, 22
     - 228.80 / 0.45, 22
   * - M3
     - 129.48 / 1, 26
     - 130.00 / 1, 26
   * - M4, M5
     - 371.85 / 0.9, 37
     - 372.96 / 0.9, 37
   * - M6, M7
     - 126.23 / 0.45, 13
     - 126.62 / 0.45, 13
   * - M8, M9
     - 108.24 / 0.9, 11
     - 108.57 / 0.9, 11
   * - M10, M11
     - 86.13 / 0.9, 9
     - 86.40 / 0.9, 9
   * - unit
     - 6.00 um
     - 5.95 um

With tau and the crossover from the loop with the OTA's poles and the switches
(``namset size mdac`` on commit 99df369), the settling of each candidate is
about 0.7 of the reduced model's, so the search takes a 6.30 um unit and a
tail of 95.7 uA at tt instead of 131.8 uA, with every width of M1 to M11
27.1 % narrower:

.. list-table::
   :header-rows: 1

   * - Device
     - 99df369 W / L (um), fingers
   * - M1, M2
     - 166.24 / 0.45, 16
   * - M3
     - 94.43 / 1, 19
   * - M4, M5
     - 270.81 / 0.9, 27
   * - M6, M7
     - 91.98 / 0.45, 9
   * - M8, M9
     - 78.88 / 0.9, 8
   * - M10, M11
     - 62.76 / 0.9, 6
   * - unit
     - 6.30 um

It predicts 36.23 ns of settling at ss_hot, 76.6 deg at ff_cold, 254.9 uA and
129.9 uV at ff_hot_low and a booster ratio of 5.69 at ff_cold, every row met.
Written into a copy of the schematics (``namset size mdac --write``) and run
through the step bench on the copy's schematic stage (``signoff sim
signoff/mdac.toml step --schematic -j 2``), the stage settles to 0.049625 % at
40 ns at ss_hot against the 0.05 % of the specification, and to 0.0053 to
0.028 % at the other corners. The bench's tau at ss_hot is 5.372 ns against
Namset's 5.171 ns, yet the stage reaches the error only at about 40 ns where
Namset puts it at 36.23 ns, so the 3 ns that the 37 ns target keeps before
the read point are used up (runs on 99df369, outside CI).
These sizes are not written into xschem/ and not signed off, and the extracted
stage, with more wiring on sum (DR22), would settle later still.

Gain against the extracted OTA
------------------------------

``namset gains`` prints Namset's DC gain beside the ota_ac bench of a sign-off
run. The printout below is from ``.ci/run`` on a clean clone of commit
7e4adda, on the extracted OTA with the sizes above.

::

    predicted (Namset) and simulated (build/signoff/mdac/spec/ota_ac) OTA DC gain, dB
    corner        0.3 V pred     sim   diff  0.9 V pred     sim   diff  1.5 V pred     sim   diff
    tt                  85.4    83.3   +2.1        91.0    91.0   -0.1        90.4    90.7   -0.2
    ss_hot              79.4    79.5   -0.1        86.3    86.5   -0.2        85.2    85.5   -0.3
    ff_cold             91.2    81.7   +9.6        95.7    94.2   +1.5        95.6    95.4   +0.3
    ss_cold             89.9    89.0   +0.9        92.2    91.9   +0.3        91.6    91.4   +0.1
    ff_hot_low          79.1    79.6   -0.5        85.8    86.8   -1.0        84.7    85.9   -1.2
    sf_hot              79.1    79.5   -0.4        85.9    86.8   -0.9        84.8    85.9   -1.0
    fs_cold             91.1    81.3   +9.8        95.5    93.8   +1.6        95.3    95.0   +0.4
    ss_capbcs           85.4    83.1   +2.3        90.9    90.8   +0.1        90.4    90.4   -0.1
    ff_capwcs           85.3    83.4   +1.9        91.0    91.2   -0.2        90.4    90.8   -0.4
    largest difference +9.8 dB at fs_cold, 0.3 V; 2 of 27 beyond 3 dB
      miss: ff_cold at 0.3 V, predicted 91.2 dB, simulated 81.7 dB
      miss: fs_cold at 0.3 V, predicted 91.1 dB, simulated 81.3 dB

At 0.3 V and 85 C, the case that the design review asked about, the prediction
lies within 0.5 dB at ss_hot, ff_hot_low and sf_hot, and every figure at 0.9
and 1.5 V within 1.6 dB. Two of the 27 values miss the 3 dB aim, at 0.3 V at
ff_cold and fs_cold, where Namset is 9.6 and 9.8 dB high. Before the
fold-node change (``.ci/run`` on commit bc97fa1, with the replica) six missed,
the same two by 10.8 and 11.1 dB. A direct simulation of the schematic OTA at
tt with vout at 0.9 V (commit 862b7c5) puts fa at 159 mV and fb at 161 mV
against Namset's 176 mV for both (the same on d495eb5, with ``make op`` and
``namset size mdac``), and tests/test_ota_model.py holds the two gains within
3 dB. Its gain test prints 91.05 dB simulated and 90.99 dB Namset for the
present sizes (``pytest -s tests/test_ota_model.py -k dc_gain``, run on
645703a). An earlier run,
not recorded, gave 90.77 and 90.80 dB.

Predicted against simulated
---------------------------

``namset report mdac`` (``make report``) prints Namset's time constant,
crossover, DC gain and noise of the drawn stage at every corner beside the last
sign-off.
The OTA sizes come from xschem/ota.sch and the capacitor unit from
xschem/mdac.sch, whose cap_cmim instances must all be one square unit. The
simulated gain and noise are the ota_gain and noise rows of
build/signoff/mdac/spec/values.csv, tau is tau_ns of the step bench's log
at each corner, and the crossover is crossover_mid_mhz of the loop bench's
log, the loop held with vout at 0.9 V, on the netlist of the phase_margin
rows. The report names the netlist that gave each kind. The aims are 30 % for
tau, the crossover and noise and 3 dB for the gain, and the command exits with
2 when any figure lies beyond its aim, 1 when a file is missing or garbled. CI
runs it after the sign-off. The printout below is from ``.ci/run`` on a clean
clone of commit 7e4adda, before tau and the crossover were taken from the loop
with the OTA's poles, so it has no crossover column.

::

    predicted (Namset) and simulated (build/signoff/mdac) stage figures
    tau: tau_ns of build/signoff/mdac/spec/step/<corner>/run.log, on the schematic netlist
    gain: ota_gain rows of build/signoff/mdac/spec/values.csv, on the layout netlist
    noise: noise rows of build/signoff/mdac/spec/values.csv, on the schematic netlist

    corner         tau ns     sim  diff %   gain dB    sim   diff   noise uV     sim  diff %
    tt              4.271   2.145   +99.2      85.4   83.3   +2.1      117.4   129.0    -9.0
    ss_hot          5.135   3.217   +59.6      79.4   79.5   -0.1      127.4   139.4    -8.6
    ff_cold         3.604   5.311   -32.1      91.2   81.7   +9.6      105.8   116.4    -9.1
    ss_cold         4.027   2.178   +84.9      89.9   89.0   +0.9      101.1   112.3    -9.9
    ff_hot_low      4.795   2.463   +94.7      79.1   79.6   -0.5      134.9   146.4    -7.9
    sf_hot          4.926   2.763   +78.3      79.1   79.5   -0.4      130.3   142.4    -8.5
    fs_cold         3.724   5.135   -27.5      91.1   81.3   +9.8      102.6   112.8    -9.1
    ss_capbcs       4.354   2.288   +90.3      85.4   83.1   +2.3      122.1   133.9    -8.7
    ff_capwcs       4.215   1.998  +111.0      85.3   83.4   +1.9      113.3   124.7    -9.1

    largest tau difference +111.0 % at ff_capwcs, aim 30 %
    largest gain difference +9.8 dB at fs_cold, aim 3 dB
    largest noise difference -9.9 % at ss_cold, aim 30 %
      miss: tt tau, predicted 4.271 ns, simulated 2.145 ns, +99.2 %
      miss: ss_hot tau, predicted 5.135 ns, simulated 3.217 ns, +59.6 %
      miss: ff_cold tau, predicted 3.604 ns, simulated 5.311 ns, -32.1 %
      miss: ff_cold gain, predicted 91.2 dB, simulated 81.7 dB, +9.6 dB
      miss: ss_cold tau, predicted 4.027 ns, simulated 2.178 ns, +84.9 %
      miss: ff_hot_low tau, predicted 4.795 ns, simulated 2.463 ns, +94.7 %
      miss: sf_hot tau, predicted 4.926 ns, simulated 2.763 ns, +78.3 %
      miss: fs_cold gain, predicted 91.1 dB, simulated 81.3 dB, +9.8 dB
      miss: ss_capbcs tau, predicted 4.354 ns, simulated 2.288 ns, +90.3 %
      miss: ff_capwcs tau, predicted 4.215 ns, simulated 1.998 ns, +111.0 %
    10 of 27 beyond their aim

    amplifier noise at ff_hot_low, input-referred, vout 0.9 V (simulated: build/signoff/mdac/spec/noise/ff_hot_low/command.log)
                                    Namset  simulated
    amplifier part uV                113.3      125.2
    share of M4 and M5 %              55.0       50.1
    Namset's share is of the thermal densities, the simulated one of the integrated noise.

Namset's tau there is the single-pole figure, 0.68 to 2.11 times the step
bench's (DR18). Its noise lies
7.9 to 9.9 % below the bench at every corner, within the 30 % aim. Before the
fold-node change (``.ci/run`` on commit 940ea7a) it was 2.4 to 3.7 times the
bench's, because the replica and bias terms that led it were integrated flat
from their 1 MHz densities over the closed-loop band, while their noise falls
about fivefold by 10 MHz (DR16). Those terms now cancel through the mirror at
low frequency, and the noise sum follows each device's spectrum (Equations).

Below the stage table the report gives the noise at every corner: Namset's
total, sampled part and amplifier part beside those that the noise bench
printed in its command.log at that corner (spec/noise/<corner>/ in the
sign-off folder). The total must lie within 30 % and the sampled part within
10 %, and a part beyond its aim is a miss, which makes the command exit with 2
as the other misses do. The report then sets Namset's noise groups beside the
bench's at the corner of Namset's largest noise, each at its own worst output
level. On an extracted netlist the bench groups every device as other
(signoff/pending), and the report marks the groups that it did not print. The
printout above predates these tables, and no full sign-off has been run with
them yet.

Noise against the noise bench
-----------------------------

The noise bench was run on the schematic stage at three corners
(``signoff sim signoff/mdac.toml noise --schematic --corner C -j 2`` on commit
05a081e), and its figures are kept in tests/cases/noise/schematic_bench.toml.
tests/test_noise_model.py compares Namset's total with them within 30 % and
the sampled part within 10 %, and a figure past its aim passes only while
signoff/pending lists it. Namset's figures are those of ``namset report mdac``
for the drawn stage, before (commit 05a081e, 1 MHz densities integrated flat)
and after (commit 0f97751) the per-device sum:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench total uV
     - Namset before
     - Namset after
     - Bench sampled uV
     - Namset sampled
   * - tt
     - 129.0
     - 118.3 (-8.3 %)
     - 125.7 (-2.6 %)
     - 62.74
     - 62.98 (+0.4 %)
   * - ss_hot
     - 139.4
     - 128.7 (-7.7 %)
     - 136.4 (-2.2 %)
     - 64.30
     - 64.71 (+0.6 %)
   * - ff_hot_low
     - 146.4
     - 135.9 (-7.2 %)
     - 143.9 (-1.7 %)
     - 72.91
     - 73.20 (+0.4 %)

The table above is for the sizes of fa36c70. With the sizes written in
75c2e18 the bench was run again at the same three corners on commit 6a5a31d
(``-j 6``), and tests/cases/noise/schematic_bench.toml now holds that run. The
bench gives 129.7, 140.1 and 147.2 uV at tt, ss_hot and ff_hot_low and Namset
126.4, 137.1 and 144.7 uV (-2.5, -2.1 and -1.7 %), with the sampled parts
63.40, 64.95 and 73.69 uV against Namset's 63.63, 65.37 and 73.97 uV (+0.4,
+0.6 and +0.4 %).

On the extracted stage (the same command without ``--schematic``, with the
layouts of the worktree at commit 0f97751, whose layout sources are those of
05a081e) the bench gives 119.1, 129.5 and 135.1 uV at tt, ss_hot and
ff_hot_low, of which 60.73, 62.76 and 70.43 uV are sampled. Namset's drawn
stage lies 5.5, 5.3 and 6.5 % above these totals (the flat sum of 05a081e
-0.7, -0.6 and +0.6 %) and 3.1 to 3.9 % above the sampled parts. On the
extracted netlist the bench puts every OTA device in its group other, so its
groups are compared on the schematic only.

The bench's worst output level is 1.5 V at the three corners, and so is
Namset's. The groups at ff_hot_low, input-referred, at 1.5 V (commit 0f97751
against the same bench run):

.. list-table::
   :header-rows: 1

   * - Group
     - Bench uV
     - Namset uV
   * - pair (M1, M2)
     - 54.3
     - 55.9
   * - tail (M3)
     - 8.8
     - 10.4
   * - sinks (M4, M5)
     - 89.5
     - 85.2
   * - NMOS cascodes (M6, M7)
     - 15.2
     - 11.4
   * - mirror (M8, M9)
     - 45.5
     - 51.5
   * - PMOS cascodes (M10, M11)
     - 11.8
     - 8.8
   * - booster (M12 to M16)
     - 42.2
     - 35.3
   * - bias (M17 to M23)
     - 23.4
     - 21.4
   * - switches
     - 17.5
     - 17.0

At the three corners the pair lies within 3 % of the bench, the sinks 5 to 6 %
low, the bias 3 to 8 % low, the switches 1 to 4 % low, the mirror 12 to 13 %
high, the tail 18 to 19 % high and the booster 16 to 18 % low. The cascodes
are furthest: the NMOS cascodes 25 to 28 % low and the PMOS cascodes 25 to
31 % low (-31.0 % at ss_hot), so the degeneration by the node below each
carries less of their noise than the bench finds. The groups are printed, not
held to an aim. The bench counts every noise source of the kit's device model,
while the tables hold the channel's thermal and flicker noise only, so the
induced gate noise (igig) and the noise of the bulk and well resistances
(rbulk, rwell) are left out of Namset's sum. For M7 at ss_hot with vout at
1.5 V the bench's log (noise_1.5.out of the run above) gives 51.2 uV at vout
from its channel, 20.1 uV of induced gate noise, 12.9 uV from rbulk and
14.7 uV from rwell, against Namset's 39.4 uV for the channel. The booster's
M13 carries 44.1 uV of induced gate noise beside 78.7 uV from its channel
(Namset 84.9 uV). The open-loop density of the
schematic OTA at ss_hot with vout at 0.9 V against an ngspice noise analysis
(tests/test_ota_model.py, commit 0f97751) is 14.26 against 13.58 nV/rtHz at
1 MHz (+5.0 %) and 12.78 against 13.02 nV/rtHz at 10 MHz (-1.8 %).

For the search the reduced model's amplifier noise is corrected by the ratio
of the full figure, as before. ``namset size mdac`` on commit 0d159c1 takes
4.52 to 5.02 s in three runs and 261 MB on one core (``/usr/bin/time``),
against 4.69 to 4.97 s on 05a081e in runs taken in turn with them, and chooses the same sizes as before (the 5.95 um unit and the widths of
8129e18 below). It still finds no unit that meets the 130 uV noise aim within
the 330 uA current aim: the worst corner is ff_hot_low with 144.7 uV (136.7 uV
with the flat model), under the 150 uV limit. With the current aim raised to
350 uA in a copy of the Spec, on the same commit, it takes a 6.80 um unit with
133.1 uV at ff_hot_low, still over the noise aim, and that sized circuit draws
352.3 uA at ff_hot_low, over the 350 uA limit, with a booster ratio of 2.95 at
ff_cold.

With tau and the crossover from the loop with the OTA's poles and the
switches (commit 99df369), tests/test_tau_model.py compares the drawn stage
with the step and loop benches of the stage schematic, run on commit 05a081e
(``signoff sim signoff/mdac.toml step --schematic -j 2`` and the same for
loop, kept in tests/cases/predict/stage_benches.csv). Before is the model of
05a081e, the single-pole tau plus the switches' change, with its crossover at
beta gm / (2 pi C):

.. list-table::
   :header-rows: 1

   * - Corner
     - tau before, now, bench (ns)
     - tau now against bench
     - fc before, now, bench (MHz)
     - fc now against bench
   * - tt
     - 4.359, 2.290, 2.144
     - +6.8 %
     - 37.26, 36.15, 38.61
     - -6.4 %
   * - ss_hot
     - 5.296, 3.345, 3.217
     - +4.0 %
     - 31.00, 30.23, 31.92
     - -5.3 %
   * - ff_cold
     - 3.651, 2.133, 5.311
     - -59.8 %
     - 44.16, 42.58, 47.78
     - -10.9 %
   * - ss_cold
     - 4.122, 2.098, 2.178
     - -3.7 %
     - 39.52, 38.42, 41.11
     - -6.5 %
   * - ff_hot_low
     - 4.895, 2.506, 2.463
     - +1.7 %
     - 33.19, 32.25, 34.41
     - -6.3 %
   * - sf_hot
     - 5.059, 2.901, 2.763
     - +5.0 %
     - 32.31, 31.44, 33.42
     - -5.9 %
   * - fs_cold
     - 3.782, 2.109, 5.135
     - -58.9 %
     - 42.73, 41.32, 45.62
     - -9.4 %
   * - ss_capbcs
     - 4.436, 2.296, 2.288
     - +0.4 %
     - 36.55, 35.50, 37.96
     - -6.5 %
   * - ff_capwcs
     - 4.307, 2.290, 1.998
     - +14.6 %
     - 37.76, 36.60, 39.20
     - -6.6 %

With the sizes written in 75c2e18 both benches were run again on commit
6a5a31d (``-j 6``), and tests/cases/predict/stage_benches.csv now holds that
run. Namset's tau against the bench is then +9.0 % at tt, +4.2 % at ss_hot,
-59.7 % at ff_cold, -1.6 % at ss_cold, +3.4 % at ff_hot_low, +4.5 % at
sf_hot, -58.9 % at fs_cold, +2.1 % at ss_capbcs and +17.4 % at ff_capwcs, and
the crossover lies 5.3 to 11.0 % below the loop bench's (-6.5 % at tt).

tau now lies within 30 % of the bench at seven corners, where the single-pole
figure lay +64.6 to +115.6 % above it. At ff_cold and fs_cold the bench's tau
is its up step's, 5.31 and 5.13 ns against 3.64 and 0.98 ns on the down step,
because the up step reaches its last 0.1 % crossing late on a tail of a few
thousandths of a percent that the linear loop does not hold. Step by step,
the down step lies within 15 % at the other seven corners, while the up step
lies +30 to +55 % above the bench at those seven, so the bench's up step
settles faster than the small-signal loop around the settled operating point
(taking the OTA's operating point at 1.5 V instead of 0.9 V moves Namset's
tau by less than 1 %). The crossover lies 2.5 to 3.6 % lower than the
single-pole figure and 5.3 to 10.9 % below the bench's. These misses stand in
signoff/pending (namset:predict:tau, namset:predict:step_tau). The extracted
stage is not compared with this model yet.

Checks of the model
-------------------

The stage equations are checked against hand calculations in
tests/test_mdac.py (sampled noise with the whole summing node, beta, the
effective load, the time constant, the slewing and linear split for rising and
falling steps and for steps just inside and just outside the error, the charge
sharing at the start of p2, the integrated amplifier noise and the unit
capacitor), and the switches in tests/test_switches.py (above). The loop's
tau and crossover are checked in tests/test_tau_model.py against two hand
loops, wu / (s (1 + s / wp)): with wp = 4 wu the closed-loop poles meet at
-2 wu, so tau is 2.1 ns for a single-pole 4.2 ns, and the crossover is
36.823 MHz, and with wp = 2 wu the pair at -wu +/- j wu gives an envelope of
4.2 ns and a crossover of 34.490 MHz. The operating
point, gain and noise density are checked against a direct ngspice run of the schematic OTA in tests/test_ota_model.py: tail node
and PMOS cascode source within 10 mV, tail current and pair gm within 3 %, fa and
fb within 25 mV and the DC gain within 3 dB at tt, and the input noise density
at 1 MHz and 10 MHz at ss_hot within the report's 30 % aim (Namset +5.0 % and
-1.8 %, commit 0f97751). tests/test_noise_model.py checks the per-device sum:
one device with a flat transfer against the single-pole formula, the
transfers at 1 Hz against the flat weights, the tail and bias lines cancelling
at 1 kHz and not at 100 MHz, the grid against one ten times finer, the groups
in both orders, and the comparison with the noise bench above. A density beyond the aim passes only while signoff/pending lists it
with its figure. The same file checks that the model's fb
equals its fa, that the bias lines carry no noise weight, and that a fold loop
that does not settle, or a design point that leaves the sinks below 50 mV, is
refused.
