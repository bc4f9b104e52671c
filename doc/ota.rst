OTA
===

The OTA of the MDAC stage is a p-input folded cascode with a single-ended
output. The PMOS tail M3 feeds the input pair M1 and M2, whose drains fa and fb
fold into the NMOS sinks M4 and M5. The NMOS cascodes M6 and M7 carry the
difference of the sink and pair currents up into a low-voltage PMOS cascode
mirror (M8 to M11), which turns the two branches into the output vout. The
inverting input is vinn, on the output side, and is the input that the summing
node of the stage drives.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - supply
     - ground and substrate
   * - ibias
     - input
     - 10 uA sunk by the block into the diode M17
   * - vinp
     - input
     - non-inverting input, held at vcm (0.9 V) in the stage
   * - vinn
     - input
     - inverting input, the summing node of the stage
   * - vout
     - output
     - 0.3 to 1.5 V

Gain at the bottom of the output range
--------------------------------------

With vout at 0.3 V the sink M5 and the cascode M7 share 0.3 V, and each needs
about 0.15 V at 85 C (147 to 149 mV of saturation voltage in the headroom study,
run on d495eb5), so M7 is gain-boosted. The booster is a five-transistor
amplifier with a PMOS input (M12 to M16), because its inputs sit near 0.15 V.
M13 senses the sink drain fb, M14 the mirror-side sink drain fa, and the output
vboost drives the gate of M7. The booster therefore holds fb at fa. Any noise or
drift that moves the fold nodes (the bias lines vbnc, vbp and ibias, the tail)
moves fa and fb together, and the sink currents that it changes cancel through
the mirror M8 and M9. Only the booster's own input-referred noise appears
between fb and fa, and it reaches vout through the conductance at fb. The wells
of the booster's input devices are tied to vdd, so their sources sit more than 1
V above the inputs, which leaves M13 in saturation with vboost near 0.8 V (0.73
to 0.93 V over the corners and levels in ``make op``, run on d495eb5). The
mirror-side cascode M6 is not boosted, because the mirror input is a
low-impedance node.

The booster's own loop (vboost, the gate of M7, fb as its source, back through
M13) must cross over well above the stage's loop, or a slow doublet shows in the
settling. Its unity-gain frequency is about gm13 over the capacitance on vboost,
mostly the gate of M7 (94.3 fF in all at tt with the drains of M13 and M16, as
tests/test_loop.py prints it, run on d495eb5). M13 and M14 are short (0.8 um)
and wide enough for about 13 uA each at moderate inversion, and the mirror M15
and M16 is short and narrow (2 um by 2 um), so that its pole at bd stays well
above the crossover. M13 and M14 have four fingers, so that each unit of two
fingers in the layout shares its drain strip, which halves the junction on
vboost against single fingers. After extraction the wiring adds 23.7 fF to
vboost (the extracted OTA of ``signoff sim``, run on d495eb5). At 30 um in two
fingers the booster crossed over at only 2.83 times the stage's loop at
ff_hot_low with the output at 0.3 V. The run that gave that ratio is not
recorded, and the 30 um pair is no longer drawn, so it was not run again. At
40 um in four fingers it is 3.06 times there and 3.06 to 3.61 times over the nine corners
and three levels on the stand-in of commit 7e4adda, with 38.4 to 54.8 deg of its
own margin, least at ff_cold (doc/design_review.rst, DR21). On the extracted
stage it is 3.36 times there and 3.36 to 3.94 times over the corners and levels
(``signoff sim signoff/mdac.toml loop``, run on d495eb5). The booster's gain,
gm13 over gds13 + gds16 at 0.9 V, is 42.6 dB at ff_hot_low and 43.7 to 44.3 dB
at tt, ss_hot and ff_cold in Namset's operating point (``namset size mdac``, run
on d495eb5), set by the length of M13 and of the mirror. A longer input pair
raises it, and the gain at 0.3 V with it, but adds capacitance on fb and bd and
takes phase from the booster's loop.

Bias
----

Every bias is mirrored from ibias. M17 is the reference diode. M18 feeds the
PMOS diode M19 with 5 uA, which sets vbp for the tail, the booster tail and
two 5 uA branches. The cascode gates come from wide-swing diodes, M21 for vbpc
and M23 for vbnc. M23 has the length of the cascode M6 (0.45 um), so that the
two threshold voltages track over process, and it works at a higher current
density, so that fa = vbnc - VGS6 is its overdrive less that of M6. That sets
fa at 0.125 to 0.171 V over the nine corners, 17 to 40 mV above the saturation
voltage of the sinks at every corner (``make op``, run on d495eb5,
doc/ota_operating_point.rst). A diode at 1 um length, as in the first cut, put
fa 14 mV below that voltage at ss_hot and 59 mV above it at ff_cold, because
the thresholds of the two lengths move apart over process. The run that gave
those two figures is not recorded, and the 1 um diode is no longer drawn, so it
was not run again.

Sizes
-----

M1 to M11 are sized by ``namset size mdac`` (doc/solver.rst) and written into
xschem/ota.sch by its ``--write``. The bias network and the booster are drawn
by hand and were chosen in ngspice runs of the stage's benches at the nine
corners of the specification (doc/mdac.rst). The layout reads every size from
the netlist of the schematic. The currents are Namset's at tt with the output
held at 0.9 V (``namset size mdac``, run on 75c2e18).

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W / L (um)
     - Fingers
     - Current (uA)
   * - M1, M2
     - input pair
     - 228.8 / 0.45
     - 22
     - 65.9
   * - M3
     - tail
     - 130 / 1
     - 26
     - 131.8
   * - M4, M5
     - sinks
     - 372.96 / 0.9
     - 37
     - 138.2
   * - M6, M7
     - NMOS cascodes (M7 boosted)
     - 126.62 / 0.45
     - 13
     - 72.4
   * - M8, M9
     - PMOS mirror
     - 108.57 / 0.9
     - 11
     - 72.4
   * - M10, M11
     - PMOS cascodes
     - 86.4 / 0.9
     - 9
     - 72.3
   * - M12
     - booster tail
     - 25 / 1
     - 5
     - 26.1
   * - M13, M14
     - booster input pair
     - 40 / 0.8
     - 4
     - 13.0
   * - M15, M16
     - booster mirror
     - 2 / 2
     - 1
     - 13.0
   * - M17
     - reference diode
     - 24 / 0.9
     - 4
     - 10.0
   * - M18, M19
     - vbp branch
     - 9.6 / 0.9, 5 / 1
     - 2, 1
     - 5.2
   * - M20, M21
     - vbpc branch
     - 10 / 0.9, 1.2 / 1
     - 2, 1
     - 5.2
   * - M22, M23
     - vbnc branch
     - 5 / 1, 0.8 / 0.45
     - 1, 1
     - 5.3

M18 has 0.4 of the width of M17 for half its current, because its drain sits
near 2.4 V (vbp, 2.41 V at tt in ``make op``, run on d495eb5), where the output
conductance of the hv device adds current that the smaller width takes back.

Layout
------

layout/ota.py places the kit's nmosHV and pmosHV PCells in rows, with every
size read from the netlist that xschem writes. From the top: the PMOS mirror M8
and M9 in ABBA order between the halves of the PMOS cascodes, the source row
(the tail split in two halves around the PMOS bias devices, the booster tail
and the booster's input pair M13 and M14 in ABBA order), the input pair, the
NMOS cascodes in ABBA order between the booster mirror and the NMOS bias
devices, and the sinks over two rows (ABBA above BAAB). The booster pair is
matched because its offset sets fb - fa. The generator refuses a netlist with
a device that it does not place. The input pair is the
cell ota_pair, with its units in a mirrored ABBA order, a shorted dummy finger
at each end and a closed n-tap ring tied to vdd. Sources and drains run on
Metal2 over the devices, the rows are joined by Metal3 columns, and TopMetal1
is left free for the summing node of the stage. Every port is labelled on
Metal2 in the top cell.

The wiring capacitance on vboost slows the booster, and that on vinn adds to
the summing node, so both are kept short and narrow. The booster pair sits in
the source row, the PMOS row nearest M7, and the gates of M7 face the pair, so
that the booster's output crosses only the pair on its way down. Its column
keeps 2 um from every other column. The tracks of vboost, bd, vinp and vinn
are 0.3 um wide, and every source or drain strip stops at its own track. The
ring around the pair is joined to vdd by one short strap on its top side, with
no rails along the gate tracks of the inputs.

The ring around ota_pair is checked by the project's own rule,
layout/check_guard_ring.py, which ``make`` runs on every built OTA. It fails
unless the n-tap active around the pair is closed, encloses every gate of the
pair, lies in NWell outside pSD, and carries contacts under Metal1 along each
side with no run longer than 1 um without one. The ring that ``.ci/run``
built on a clean clone of commit 7e4adda is 78.28 um by 15.43 um with 690
contacts on each long side and 117 on each short one, and ``make`` on d495eb5
builds the same. The sign-off's
guard_ring fault deletes the ring from the generator and must make the rule
fail.

Results
-------

The figures below are from the CI job (``.ci/run`` on a clean clone of commit
7e4adda, with the sizes that Namset wrote in commit fa36c70), in which
``signoff run signoff/mdac.toml`` ran the ota_ac bench on the extracted OTA.
Each corner's run.log holds the gain with the output held at each level, and
``namset gains`` prints them beside Namset's prediction (doc/solver.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 0.3 V (dB)
     - Gain at 0.9 V (dB)
     - Gain at 1.5 V (dB)
   * - tt
     - 83.3
     - 91.0
     - 90.7
   * - ss_hot
     - 79.5
     - 86.5
     - 85.5
   * - ff_cold
     - 81.7
     - 94.2
     - 95.4
   * - ss_cold
     - 89.0
     - 91.9
     - 91.4
   * - ff_hot_low
     - 79.6
     - 86.8
     - 85.9
   * - sf_hot
     - 79.5
     - 86.8
     - 85.9
   * - fs_cold
     - 81.3
     - 93.8
     - 95.0
   * - ss_capbcs
     - 83.1
     - 90.8
     - 90.4
   * - ff_capwcs
     - 83.4
     - 91.2
     - 90.8

ota_gain is the least of the three, which falls at 0.3 V at every corner, and
is 79.51 dB at sf_hot in the worst case, against 66 dB and the stretch bar of
78 dB. The same run reports a cell of 80.88 um by 85.16 um (6888 um2) with
658.4 fF of extracted wiring capacitance, clean in the kit's DRC deck and
matched in LVS (23 devices), and the stretch row offset on the extracted cell
at tt over 40 mismatch samples at -4.74 to +4.27 mV at 3 sigma (mean
-0.24 mV, sigma 1.50 mV) against the 6 mV stretch bar, which is met. With
the sizes and layout of commit 862b7c5 the same rows gave 79.09 dB at sf_hot,
7032 um2 with 769.5 fF of wiring and -4.57 to +4.31 mV (``.ci/run`` on that
commit). Before the fold-node change they gave 79.66 dB at ss_hot, 7083 um2
and -7.06 to +7.00 mV (``.ci/run`` on commit bc97fa1). The replica's sink M26
and the vbp branch that fed it were among the largest parts of that offset
(doc/ota_offset.rst, which splits the offset of the present OTA and gives the
largest parts before the change).

Every node has a defined DC level and every device but M7 at 0.3 V sits above
its saturation voltage at the nine corners (doc/ota_operating_point.rst). At
0.3 V the boosted cascode M7 is 18 to 21 mV below its saturation voltage at
ss_hot, sf_hot and ff_hot_low, and the booster keeps the gain there at
79.5 dB or more (doc/ota_headroom.rst, run on d495eb5).

The booster's loop, broken at the gate of M7 by the loop bench of the stage,
crosses over at 3.46 to 4.11 times the stage's loop at every corner and level on
the schematic stage, with 38.8 to 55.4 deg of its own margin (``.ci/run`` on
7e4adda, doc/mdac.rst), and at 3.36 to 3.94 times with 38.7 to 54.7 deg on the
extracted stage (``signoff sim signoff/mdac.toml loop``, run on d495eb5). The
least ratio is at ff_hot_low with the output at 0.3 V, and the least margin at
ff_cold with the output at 1.5 V. At tt with the output at 0.9 V the crossover
is 0.57 of gm13 over the capacitance on vboost (152.6 MHz against 158.2 uS over
94.3 fF, tests/test_loop.py run on d495eb5). With the booster pair of commit
862b7c5 (30 / 0.8 um in two fingers) it was 0.60 of gm13 over 92 fF
(tests/test_loop.py on that commit). Before the fold-node change the ratio was
1.10 to 1.30 (the same bench on commit bcc633e).
