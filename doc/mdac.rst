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
``namset size mdac`` chose (doc/solver.rst), 54.96 fF at typ.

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
figures below are from that study in a clean clone of commit a9feba1.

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

The sum switch sets the offset of the residue. Its channel charge is left on
sum when p1e opens, about 5 mV of residue for each um of width, so 10 um
gives +61 mV and 2 um +21 mV at ss_hot. The residue then reaches 1.52 V at the
top of the range instead of 1.5 V, and the down step ends at 0.32 V. The
error at 40 ns of the down step is higher with the narrow switch, because the
output then ends nearer 0.3 V, where the sink and the cascode share the least
headroom. The sum switch only has to hold sum at vcm during p1. With 3.17
kOhm um at ss_hot it has 1.6 kOhm, and with the input switch the sampling
network has a time constant of about 2.8 ns, a seventeenth of p1e.

The other switches sit in the loop or on the plates. The feedback switch
passes up to 1.5 V with 3.0 V on its gate, 6.51 kOhm um at ss_hot (checked
against the tables in tests/test_switch_study.py), so 10 um give 651 Ohm.
With Cf in series with the rest of the summing node (about 287 fF) that is a
pole near 850 MHz, 1.6 deg of lag at the 23.3 MHz crossover. The DAC switch
has 296 Ohm at 0.8 V. Wider switches lower the resistance but inject more
charge onto the floating plates when p1 opens, which pulls sum from 0.90 V to
0.75 V at 20 um and makes the down step start with a kick the wrong way
(0.045 % at 40 ns). Narrower ones add resistance and leave the output further
from vcm at the start of p2. 10 um is the best of the three at ss_hot in both
steps. The reset switch holds the output within 12.5 mV of vcm at the start
of p2 while the OTA, whose inverting input sits about 94 mV below vcm in the
gap, pushes against it.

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
       level, then pm_deg (the least) and crossover_mhz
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
       with the part of each device group, the sinks of both sides at 0.9 V,
       then amplifier_noise_uv (the largest) and input_noise_uv

The loop bench copies the netlist that it is given with benches/stage_netlist.py,
which flattens it, adds the DC servo from vout to sum (1 TH in series with a
DC source) and moves every gate on sum to a new node, with Tian's probe
between that node and sum. The copy is refused unless the moved width equals
the width of the gates on sum in build/xschem/mdac.spice within 0.1 %, which
is less than a finger. The switches of p2 are held on by DC levels, vdac is
0.5 V and the servo holds the output at 0.3, 0.9 and 1.5 V in turn. The loop
gain comes from the voltage and current runs of the probe, and the margin is
the least over every crossing of unity. A level that the servo misses by more
than 10 mV stops the bench before pm_deg is printed.

The step bench runs the conversion with Vin* = 0.6 V and vdac = 0.3 V (up to
1.5 V) and the one with Vin* = 0.675 V and vdac = 0.8 V (down to 0.3 V). p2 is
held for 1 us, and the settled value is read at its end. Up to 98 ns the
transient is the clocked one, so the errors at 40 and 48 ns are those of a
real amplification phase. The error is signed and taken against the 1.2 V
range. tau is the time between the last crossings of 1 % and 0.1 % of the
step divided by ln 10. The supply bench runs three clock periods with the up
step and averages the vdd current over each phase of the third. ibias comes
from a supply of its own and is added once.

The residue bench runs 27 conversions in one transient of 2.7 us with the
clocks of the supply bench. Its control script computes the three DAC levels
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

The noise bench copies the netlist with stage_netlist.py twice. For the
sampled part every drain and source on sum (the sum switch) is moved to a node
of its own, and a 0 V source between that node and sum feeds a copy of the
switch current into 1 uF with a noiseless leak. The voltage on it is the
charge delivered to sum over 1 uF. A .noise analysis with p1 and p1e on then
gives the rms charge that the sum switch freezes when it opens, from 1 kHz to
10 GHz, and the gain from vin to the same node at 1 kHz gives the capacitance
that vin charges, Cs + Cf. Their ratio is the sampled noise referred to the
input. No capacitance of the stage is typed into the bench. For the
amplification phase the copy holds the DC servo at 0.3, 0.9 and 1.5 V in
turn, with p2 on and p1, p1e off. The output noise from 1 kHz to 10 GHz is
divided by 4. The device parts that ngspice integrates for each noise source
are summed into groups (the roles of the OTA, the switches, the capacitors),
and the bench refuses a run whose parts do not add up to the total within
1 %. The line that ngspice prints for a whole kit device is not used, because
for these OSDI devices it does not equal the sum of the device's sources (at
ff_hot_low, 136.1 uV for the feedback switch against 10.2 uV from its
sources). The sinks are found from the netlist as the NMOS devices from the
drains of the input pair to vss, so every finger of an extracted sink is
counted. The largest amplifier part of the three levels and the sampled part
give input_noise_uv as their root sum of squares.

The benches' own figures are compared with hand calculations on stand-ins
(tests/test_stage_benches.py, tests/test_residue.py, tests/test_noise.py) and
with second simulations of the stage (below).

Results on the schematic
------------------------

The sign-off runs the five benches on the schematic at all nine corners, as
the items phase_margin/schematic, settling/schematic, gain_error/schematic,
noise/schematic and current/schematic, and the residue bench over the ten
mismatch samples at tt as gain_error_mismatch/schematic. The loop, step and
supply figures are from ``.ci/run`` on a clean clone of commit 6fcddcd, and
the residue and noise figures from ``.ci/run`` on a clean clone of commit
940ea7a, which gave the same loop, step and supply figures. Every row but
noise is met. The worst figures are a margin of 72.3 deg at ff_cold with the
output at 1.5 V, an error of 0.0278 % at ss_hot on the up step, a gain error
of -0.0193 % at ss_capbcs, -0.0836 % in the worst mismatch sample and
340.5 uA at ff_capwcs. The noise is 203.8 uV at ss_hot against 150 uV, and
ff_hot_low and sf_hot miss as well.

Loop gain:

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin at 0.3, 0.9, 1.5 V (deg)
     - Crossover (MHz)
     - vout_op off its level (mV)
   * - tt
     - 76.2, 75.4, 74.9
     - 31.7, 33.1, 33.6
     - 0.9
   * - ss_hot
     - 80.5, 79.4, 78.3
     - 22.2, 23.3, 23.7
     - 2.2
   * - ff_cold
     - 73.3, 72.6, 72.3
     - 41.0, 42.8, 43.4
     - 0.3
   * - ss_cold
     - 75.9, 75.5, 74.6
     - 34.3, 35.2, 35.6
     - 1.5
   * - ff_hot_low
     - 78.9, 77.6, 76.8
     - 25.8, 27.2, 27.7
     - 4.5
   * - sf_hot
     - 79.5, 78.2, 77.3
     - 24.1, 25.3, 25.7
     - 2.6
   * - fs_cold
     - 74.1, 73.6, 73.4
     - 39.5, 40.9, 41.4
     - 0.5
   * - ss_capbcs
     - 76.7, 76.0, 75.5
     - 29.9, 31.1, 31.6
     - 1.4
   * - ff_capwcs
     - 75.8, 74.9, 74.5
     - 32.7, 34.5, 35.0
     - 0.6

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
     - +0.0093, +0.0211
     - +0.0099, +0.0050
     - +0.0043, -0.0033
     - 1.47, 2.22
     - 0.910, 0.811
     - +10.6, +10.8
   * - ss_hot
     - +0.0278, +0.0202
     - +0.0186, -0.0076
     - +0.0182, -0.0161
     - 2.80, 3.59
     - 0.912, 0.806
     - +20.9, +21.3
   * - ff_cold
     - +0.0039, -0.0040
     - +0.0029, -0.0043
     - +0.0004, -0.0008
     - 2.36, 2.72
     - 0.909, 0.816
     - +17.6, +17.8
   * - ss_cold
     - -0.0038, +0.0099
     - -0.0012, +0.0029
     - +0.0002, -0.0002
     - 1.96, 2.24
     - 0.910, 0.816
     - +4.1, +4.2
   * - ff_hot_low
     - +0.0058, +0.0043
     - +0.0107, -0.0042
     - +0.0191, -0.0205
     - 2.26, 3.30
     - 0.912, 0.812
     - +36.0, +36.4
   * - sf_hot
     - +0.0193, -0.0021
     - +0.0131, -0.0054
     - +0.0177, -0.0163
     - 2.46, 3.21
     - 0.913, 0.809
     - +24.4, +24.8
   * - fs_cold
     - +0.0018, -0.0010
     - +0.0020, -0.0031
     - +0.0003, -0.0007
     - 2.07, 1.41
     - 0.909, 0.813
     - +14.4, +14.6
   * - ss_capbcs
     - +0.0068, +0.0218
     - +0.0056, +0.0093
     - +0.0029, -0.0026
     - 4.67, 2.19
     - 0.911, 0.809
     - +8.9, +9.1
   * - ff_capwcs
     - +0.0084, +0.0180
     - +0.0092, +0.0021
     - +0.0035, -0.0031
     - 1.41, 2.31
     - 0.910, 0.812
     - +11.4, +11.5

Current, ibias included:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sampling phase (uA)
     - Amplification phase (uA)
   * - tt
     - 318.9
     - 333.7
   * - ss_hot
     - 310.1
     - 324.4
   * - ff_cold
     - 321.2
     - 335.4
   * - ss_cold
     - 299.5
     - 315.2
   * - ff_hot_low
     - 326.3
     - 337.7
   * - sf_hot
     - 315.8
     - 329.0
   * - fs_cold
     - 317.3
     - 332.1
   * - ss_capbcs
     - 311.3
     - 325.9
   * - ff_capwcs
     - 325.2
     - 340.5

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
     - -0.0009, -0.0066, -0.0087
     - +10.8
     - +11.0
   * - ss_hot
     - -0.0035, -0.0114, -0.0112
     - +21.2
     - +21.4
   * - ff_cold
     - -0.0002, -0.0054, -0.0044
     - +17.7
     - +17.8
   * - ss_cold
     - -0.0110, -0.0161, -0.0173
     - +4.2
     - +4.4
   * - ff_hot_low
     - -0.0104, -0.0162, -0.0157
     - +36.2
     - +36.5
   * - sf_hot
     - -0.0080, -0.0154, -0.0141
     - +24.7
     - +24.9
   * - fs_cold
     - -0.0040, -0.0058, -0.0082
     - +14.5
     - +14.7
   * - ss_capbcs
     - -0.0098, -0.0179, -0.0193
     - +9.0
     - +9.4
   * - ff_capwcs
     - +0.0017, -0.0037, -0.0062
     - +11.5
     - +11.7

Noise, input-referred, with the amplifier part at 0.3, 0.9 and 1.5 V and at
0.9 V the parts of the sinks (M4, M5), of the bias network with the replica
(M17 to M26) and of the booster (M12 to M16):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sampled (uV)
     - Amplifier (uV)
     - Sinks, bias, booster at 0.9 V (uV)
     - Total (uV)
   * - tt
     - 63.7
     - 112.1, 116.2, 118.0
     - 72.5, 37.3, 53.0
     - 134.1
   * - ss_hot
     - 65.2
     - 186.3, 190.5, 193.1
     - 73.5, 125.4, 103.7
     - 203.8
   * - ff_cold
     - 60.5
     - 94.7, 98.4, 100.0
     - 65.1, 22.9, 40.8
     - 116.8
   * - ss_cold
     - 52.8
     - 98.1, 100.3, 102.5
     - 62.4, 25.0, 49.3
     - 115.3
   * - ff_hot_low
     - 75.1
     - 179.5, 183.6, 185.7
     - 79.0, 126.7, 81.2
     - 200.3
   * - sf_hot
     - 69.7
     - 178.8, 183.1, 185.4
     - 75.5, 120.8, 92.9
     - 198.1
   * - fs_cold
     - 56.2
     - 93.9, 97.0, 98.4
     - 64.3, 21.6, 40.3
     - 113.3
   * - ss_capbcs
     - 67.5
     - 119.3, 123.0, 124.9
     - 72.9, 40.7, 63.4
     - 142.0
   * - ff_capwcs
     - 60.5
     - 106.2, 111.1, 112.8
     - 71.6, 32.8, 46.9
     - 128.0

The gain error stays under 0.02 % at every corner, well inside 0.5 %. The
OTA's gain of 79.7 dB or more with beta near 0.21 bounds the static error
1/(A beta) below 0.05 %, and the units of Cs and Cf are alike. The offset of
+4 to +36 mV is the charge of the sum switch and the OTA's own offset, as in
the step bench. The residue at Vin* = 0.6 V and vdac = 0.3 V at tt is
1.51082 V at the end of p2, 0.21 mV above the settled 1.51062 V of the step
bench, whose own output 48 ns into p2 lies 0.12 mV above it. The two runs
differ in that this conversion follows eight others in the residue bench and
is the first in the step bench. Over the ten mismatch samples at tt the gain
error runs from -0.0836 to +0.0434 % and the offset from -8.5 to +47.1 mV
(18.4 mV sigma). That spread is larger than the OTA's offset of
doc/ota_offset.rst (2.34 mV sigma over 40 samples) times 1/beta, about
11 mV, and its cause is not traced.

The noise misses at the three hot corners at vdd = 3.0 V. There the bias
network and replica give 121 to 127 uV and the booster 81 to 104 uV of the
amplifier part at 0.9 V, more than the sinks (74 to 79 uV) or the pair (44 to
47 uV). Their noise reaches the output through the fold node fb, which the
booster ties to vref while the sink M5 works below its saturation voltage
(DR16). The sampled part, 53 to 75 uV, is a third of the total there. The
amplifier part grows by only 2 to 4 % from 0.3 to 1.5 V.

At ss_hot the loop crosses over at 23.3 MHz with 79.4 deg at 0.9 V, below the
35 to 50 MHz of the first-cut budget, and the stage still settles with 44 % of
the error budget to spare. At the hot corners the up step is still 0.011 to
0.019 % off at 48 and 70 ns, and the down step drifts to -0.016 to -0.021 %
by 70 ns. This slow part comes from the bias lines that the output swing kicks
(DR10) and the replica node rd (DR17). The residue offset of +4 to +36 mV is the
charge of the sum switch and the OTA's own offset, which is largest at
ff_hot_low.

The tail_quarter fault (tests/faults/tail_quarter.patch, M3 at a quarter of
its width) is caught by settling/schematic in the same run, with 9.60 % at
ss_hot and more than 0.75 % at every corner.

Checks of the benches
---------------------

The figures of this section are printed by the tests named when pytest runs
with -s. They were read from such a run in the clean clone of commit 6fcddcd
that CI ran above.

Margin against a small step (tests/test_loop.py, tt, output at 0.9 V). A
step of 10 mV on vdac in the loop bench's configuration overshoots by
0.036 % and decays with 2.43 ns from 10 % to 1 % of the step. A two-pole loop
with the bench's 75.4 deg at 33.1 MHz has a damping of 0.963, an overshoot of
0.001 % and a slower closed-loop time constant of 2.51 ns. A margin of half
the measured one would give an overshoot of 20 % or more, and no margin
(90 deg) a time constant of 4.8 ns. Without the servo the operating point puts
the output at 1.13 V, 230 mV off its level, which the bench refuses (DR1).

Time constant against the operating point (tests/test_stage_benches.py,
ss_hot). The operating point at 0.9 V gives gm = 0.855 mS for the inverting
input device, beta = 0.209 with its gate capacitance and the kit's unit
capacitor at wcs, and 877 fF of load (0.5 pF, 91 fF of drains on vout and Cf
in series with the rest of sum), so load / (beta gm) is 4.91 ns. The step
bench gives 2.80 ns up and 3.59 ns down, 0.73 of the hand figure for the
larger. The second pole speeds up the dominant closed-loop pole (DR18), and
the test accepts 0.45 to 1.0, which a factor of 2 either way leaves.

Current against the devices (tests/test_stage_benches.py, tt). In the
sampling phase the nine devices fed from vdd carry 305.9 uA, 315.9 uA with
ibias, against 318.9 uA from the supply bench. The rest is the charge of the
clock edges. The amplification phase draws 14.8 uA more, while the output
slews and settles on the step up.

Sampled noise against the summing node (tests/test_noise.py, ff_hot_low and
ss_hot). C_node is summed from the netlist: the 24 cap_cmim units with the
kit's capacitance at the corner, and from the operating point of the sampling
phase the gate of the inverting input device and the side of the sum switch
on sum. At ff_hot_low the units give 1189.4 fF and the devices 303.1 fF, so
sqrt(kT C_node) / (Cs + Cf) is 72.23 uV against the bench's 75.14 uV
(ratio 1.040). At ss_hot the figures are 1448.6 fF, 286.1 fF, 63.93 uV and
65.23 uV (1.020). The test accepts 10 %, and the capacitance that vin charges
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
sum, a stage with no switch on sum and a net already named charge.

Run time
--------

One residue transient of 27 conversions on the schematic at tt takes 13.3 s
on one core with its post script. The nine corners and the ten mismatch
samples take 2 min 20 s on two cores, and the noise bench at nine corners
17 s (``signoff sim`` under taskset, commit 940ea7a). The extracted stage is
not timed yet.

Not yet done
------------

The stage has no layout, so none of its rows is judged on an extracted
netlist. The noise row is missed on the schematic at the hot corners. These
stand in signoff/pending.
