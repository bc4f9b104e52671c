OTA operating point
===================

Every inner node of the OTA must have a DC level that a device sets, and every
device must be in saturation over the output range. The earlier OTA broke the
first rule at the replica node rd between M24 and M25, whose level was set only
by the ratio of two output conductances (finding DR17 of the design review).
This page describes the bench that checks both rules at the nine corners and
gives its results for the OTA with the booster referenced to fa.

Method
------

The operating-point bench (benches/operating_point.py, a command of
signoff/mdac.toml) places the OTA in the servo circuit of the ota_ac bench,
which holds vout at 0.3, 0.9 and 1.5 V, and runs one operating point at each
level. It prints the DC voltage of every inner node (every net of the OTA other
than its six ports) and, for every device, VDS less the saturation voltage of
the model (vdss of PSP). Devices with drain and source on one net are dummies
and are not checked.

The impedance of each inner node to ground is found with a transfer-function
analysis (``tf``) from a zero-valued current source on the node. At DC the
servo is closed, so vout and vinn are held as in the stage. A node held by a
diode, a source follower or a feedback loop shows a low impedance, while a node
between two current sources shows the parallel of their output resistances.

The bench reads the schematic and extracted netlists alike, because it finds
nets and devices by name in the flat subcircuit and the extraction labels
every inner net. ``make op`` runs it through ``signoff sim --schematic`` at the
nine corners, one corner at a time, and stops at the first corner whose run
fails or whose log lacks the summary figures.

Checks
------

The bench exits with an error, naming the node or device, the corner and the
level, in the following cases:

* a node impedance of 130 kohm or more, or a negative one
* a device with VDS below its vdss, except the boosted cascode M7 at 0.3 V
* a failed simulation, a missing print, or vout more than 10 mV from its level

The limit of 130 kohm lies a factor of 2.2 above the largest node impedance of
this OTA (59.3 kohm at vbpc, ss_hot) and a factor of 2.2 below the least
impedance of rd in the earlier OTA at the corners where both of its devices
conduct in saturation (290 kohm, ss_cold). The largest impedances here belong
to the bias diodes, whose 1/gm is large because they carry a few
microamperes.

A node between two current sources does not always show a high impedance.
Where the two currents disagree by more than the output resistances can
absorb, one source leaves saturation and pins the node near a rail, where its
impedance is that of a device in the linear region. rd did this at ff_cold and
fs_cold (87 and 102 kohm, with M24 36 to 42 mV below its vdss). The saturation
check catches that case, so the two checks together catch rd at every corner.

M7 is excused at 0.3 V because the sink M5 and M7 share the 0.3 V below vout,
and the booster holds fb at fa so that M5 stays in saturation while M7 takes
what is left. M7 is found by its gate net vboost and its channel nets fb and
vout, as in the headroom bench, so the exception holds for every finger of an
extracted M7 and for no other device. Its margin at 0.3 V is printed as
``cascode_low_margin_mv``.

Results
-------

The figures are from ``make op`` in ``.ci/run`` on a clean clone of commit
7e4adda, on the schematic, and ``make op`` run on d495eb5 gave the same
figures. Margins are VDS less vdss in mV, least over the
devices that are held to vdss, with the device in parentheses. The M7 column
is the excused margin of the boosted cascode at 0.3 V. The node impedance of
vbpc does not depend on the output level.

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin at 0.3 V
     - Margin at 0.9 V
     - Margin at 1.5 V
     - M7 at 0.3 V
     - Largest node impedance (kohm)
   * - tt
     - 30.80 (M4)
     - 30.79 (M4)
     - 30.78 (M4)
     - +12.97
     - 49.69 (vbpc)
   * - ss_hot
     - 20.16 (M4)
     - 20.15 (M4)
     - 20.14 (M4)
     - -19.43
     - 59.28 (vbpc)
   * - ff_cold
     - 39.40 (M4)
     - 39.39 (M4)
     - 39.39 (M4)
     - +51.48
     - 40.05 (vbpc)
   * - ss_cold
     - 17.45 (M4)
     - 17.45 (M4)
     - 17.44 (M4)
     - +70.28
     - 45.08 (vbpc)
   * - ff_hot_low
     - 21.24 (M4)
     - 21.23 (M4)
     - 21.22 (M4)
     - -18.09
     - 55.40 (vbpc)
   * - sf_hot
     - 22.22 (M4)
     - 22.22 (M4)
     - 22.21 (M4)
     - -21.14
     - 56.63 (vbpc)
   * - fs_cold
     - 36.65 (M4)
     - 36.64 (M4)
     - 36.63 (M4)
     - +53.57
     - 42.11 (vbpc)
   * - ss_capbcs
     - 30.12 (M4)
     - 30.11 (M4)
     - 30.11 (M4)
     - +12.50
     - 51.52 (vbpc)
   * - ff_capwcs
     - 31.78 (M4)
     - 31.78 (M4)
     - 31.77 (M4)
     - +13.12
     - 47.97 (vbpc)

Every check passes at every corner. The least margin is 17.44 mV (M4, ss_cold),
set by the mirror-side sink, whose drain fa the diode M23 places just above the
sinks' saturation voltage. fa lies between 0.125 and 0.171 V over the corners,
and fb sits 1.5 to 2.6 mV above it at every level. The next nodes after vbpc are
the diodes vbp (21 to 32 kohm) and vbnc (15 to 26 kohm).

The table below gives rd of the earlier OTA, from the same bench on that OTA's
schematic netlist (commit bcc633e) with the corner headers of a ``make op``
run. rd does not move
with the output level. The earlier OTA fails at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - rd (V)
     - rd impedance (kohm)
     - Failed check on rd
   * - tt
     - 2.983
     - 1515
     - impedance
   * - ss_hot
     - 1.531
     - 5244
     - impedance
   * - ff_cold
     - 3.462
     - 86.8
     - M24, 42.2 mV below vdss
   * - ss_cold
     - 2.818
     - 290
     - impedance
   * - ff_hot_low
     - 0.474
     - 6075
     - impedance
   * - sf_hot
     - 1.389
     - 5842
     - impedance
   * - fs_cold
     - 3.454
     - 102
     - M24, 36.4 mV below vdss
   * - ss_capbcs
     - 3.005
     - 1176
     - impedance
   * - ff_capwcs
     - 2.993
     - 1393
     - impedance

The extracted view is not in ``make op``. ``signoff sim signoff/mdac.toml
operating_point`` without ``--schematic``, run on d495eb5, runs the bench on the
extracted OTA (239 devices, 78 s at tt on one core). Every check passes at the
nine corners there, and each figure of the table above comes within 0.02 mV
and 0.01 kohm of the schematic's, because the extraction adds only wiring
capacitance.
