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

With vout at 0.3 V the sink M5 and the cascode M7 share 0.3 V, so neither can
sit well inside saturation at 85 C. M7 is therefore gain-boosted. The booster
is a five-transistor amplifier with a PMOS input (M12 to M16), because its
inputs sit near 0.15 V. It compares the sink drain fb with the reference vref
and drives the gate of M7. Its input devices are long and narrow and their
wells are tied to vdd, so their sources sit more than 1 V above the inputs and
leave M13 in saturation with vboost near 0.8 V. The mirror-side cascode M6 is
not boosted, because the mirror input is a low-impedance node.

Bias
----

Every bias is mirrored from ibias. M17 is the reference diode. M18 feeds the
PMOS diode M19 that sets vbp for the tail, the booster tail and two 5 uA
branches. The cascode gates come from wide-swing diodes, M21 for vbpc and M23
for vbnc, which are narrow so that their gate-source voltage exceeds that of
the cascodes they bias by the drain-source voltage wanted below them. M24 to
M26 are a replica of the sink and the mirror-side cascode at 5 uA, biased from
vbnc. Its middle node is vref, so the booster holds fb at the voltage that fa
takes, which tracks the sink's saturation voltage over process and temperature
and keeps the two sinks at equal drain voltage.

Sizes
-----

M1 to M11 are sized by ``namset size mdac`` (doc/solver.rst) and written into
xschem/ota.sch by its ``--write``. The bias network and the booster are the
first cut, taken from the plan's budget and adjusted in ngspice runs at the
nine corners of the specification. The layout reads every size from the
netlist of the schematic. The currents are Namset's at tt with the output at
0.9 V for M1 to M11, and design values for the rest.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W / L (um)
     - Fingers
     - Current (uA)
   * - M1, M2
     - input pair
     - 222.64 / 0.45
     - 22
     - 64
   * - M3
     - tail
     - 126.25 / 1
     - 25
     - 128
   * - M4, M5
     - sinks
     - 373.33 / 0.9
     - 37
     - 135
   * - M6, M7
     - NMOS cascodes (M7 boosted)
     - 123.12 / 0.45
     - 12
     - 71
   * - M8, M9
     - PMOS mirror
     - 105.6 / 0.9
     - 11
     - 72
   * - M10, M11
     - PMOS cascodes
     - 84 / 0.9
     - 8
     - 74
   * - M12
     - booster tail
     - 15 / 1
     - 3
     - 15
   * - M13, M14
     - booster input pair
     - 10 / 2
     - 1
     - 7.5
   * - M15, M16
     - booster load mirror
     - 4 / 4
     - 1
     - 7.5
   * - M17
     - reference diode
     - 24 / 0.9
     - 4
     - 10
   * - M18, M19
     - vbp branch
     - 19.2 / 0.9, 10 / 1
     - 4, 2
     - 10
   * - M20, M21
     - vbpc branch
     - 10 / 0.9, 1.2 / 1
     - 2, 1
     - 5
   * - M22, M23
     - vbnc branch
     - 5 / 1, 3 / 1
     - 1, 1
     - 5
   * - M24 to M26
     - replica branch
     - 5 / 1, 9 / 0.45, 14 / 0.9
     - 1, 1, 2
     - 5

M18 is narrower than M17 because its drain sits near 2.5 V, where the output
conductance of the hv device adds current that the smaller width takes back.

Layout
------

layout/ota.py places the kit's nmosHV and pmosHV PCells in rows, with every
size read from the netlist that xschem writes. From the top: the PMOS mirror M8
and M9 in ABBA order between the halves of the PMOS cascodes, the row of
devices gated by vbp (the tail split in two halves around the booster and bias
devices), the input pair, the NMOS cascodes in ABBA order beside the NMOS bias
devices, and the sinks over two rows (ABBA above BAAB). The input pair is the
cell ota_pair, with its units in a mirrored ABBA order, a shorted dummy finger
at each end and a closed n-tap ring tied to vdd. Sources and drains run on
Metal2 over the devices, the rows are joined by Metal3 columns, and TopMetal1
is left free for the summing node of the stage. Every port is labelled on
Metal2 in the top cell.

The ring around ota_pair is checked by the project's own rule,
layout/check_guard_ring.py, which ``make`` runs on every built OTA. It fails
unless the n-tap active around the pair is closed, encloses every gate of the
pair, lies in NWell outside pSD, and carries contacts under Metal1 along each
side with no run longer than 1 um without one. The ring built from the sizes
of commit f3fbe7e is 78.28 um by 15.64 um with 690 contacts on each long side
and 120 on each short one. The
sign-off's guard_ring fault deletes the ring from the generator and must make
the rule fail.

Results
-------

The figures below are from the CI job (``.ci/run`` on a clean clone of commit
bc97fa1, with the sizes that Namset wrote), in which ``signoff run
signoff/mdac.toml`` ran the ota_ac bench on the extracted OTA. Each corner's
run.log holds the gain with the output held at each level, and ``namset gains``
prints them beside Namset's prediction (doc/solver.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 0.3 V (dB)
     - Gain at 0.9 V (dB)
     - Gain at 1.5 V (dB)
   * - tt
     - 83.6
     - 90.8
     - 90.3
   * - ss_hot
     - 79.7
     - 83.7
     - 83.1
   * - ff_cold
     - 80.8
     - 95.5
     - 96.9
   * - ss_cold
     - 89.2
     - 92.0
     - 91.4
   * - ff_hot_low
     - 80.5
     - 84.7
     - 83.9
   * - sf_hot
     - 80.3
     - 84.5
     - 83.8
   * - fs_cold
     - 80.7
     - 95.0
     - 96.4
   * - ss_capbcs
     - 83.3
     - 89.9
     - 89.5
   * - ff_capwcs
     - 83.4
     - 91.4
     - 90.9

ota_gain is the least of the three, which falls at 0.3 V at every corner, and
is 79.66 dB at ss_hot in the worst case, against 66 dB and the stretch bar of
78 dB. The same run reports a cell of 80.88 um by 87.57 um (7083 um2) with
759.4 fF of extracted wiring capacitance, clean in the kit's DRC deck and
matched in LVS, and the stretch row offset on the extracted cell at tt over 40
mismatch samples at -7.06 to +7.00 mV (mean -0.03 mV, sigma 2.34 mV) against
the 6 mV stretch bar, which is missed. The first-cut sizes gave 79.3 dB at
ss_hot, 5168 um2 and -7.55 to +7.32 mV (``.ci/run`` on commit 654291b). The
OTA offset study gives the schematic figures of the first cut, a hand estimate
and the parts of the offset. The study of the output branch at the bottom of
the range, run on the first cut, shows that the sink M5 is 17 to 35 mV out of
saturation at 0.3 V at the hot corners.

Known limits of the first cut
-----------------------------

The booster's unity-gain frequency is set by the gm of M13 against the gate
capacitance of M7, which is wide and works in weak inversion. It has not been
measured yet. If it lies below three times the loop crossover, a slow doublet
will show in the step response. The step bench of the stage and the Namset
solver are to settle this.
