Output branch at the bottom of the range
========================================

With the output at 0.3 V, the sink M5 and the boosted cascode M7 share 0.3 V.
The booster holds the sink drain fb at the mirror-side sink drain fa, which
the diode M23 sets just above the sinks' saturation voltage, so the VDS of M5
is whatever fa gives and M7 takes the rest. This study measures, at the three
hot corners where the saturation voltages are largest, each output-branch
device's VDS and saturation voltage beside the OTA gain at the same operating
point (finding DR3 of the design review). It was first run on the first cut,
whose booster took its reference from a replica of the sink and cascode.

Method
------

The headroom bench (benches/headroom.py, a command of signoff/mdac.toml) holds
the output at 0.3 V with the servo of the ota_ac bench and prints VDS and the
model's saturation voltage (vdss of PSP) of M5, M7, M9 and M11. It finds each
device by its gate net and channel nets, so it reads the schematic and the
extracted netlist alike, and with fingers extracted as separate devices it
prints the finger with the least margin. The gain is gain_low_db of the ota_ac
bench at the same corner. ``make headroom`` runs both benches through
``signoff sim`` at ss_hot, sf_hot and ff_hot_low, once with ``--schematic`` and
once on the extracted cell.

Results
-------

The commands of ``make headroom``, each with ``-j 2`` and a folder of its own
(``--out``), run on d495eb5 with the sizes that Namset wrote in commit fa36c70,
gave the figures below. The schematic and the extracted cell agree to
within 0.01 mV and 0.005 dB, and the table gives the extracted cell's figures.
VDS, saturation voltage and margin are in mV. CI does not run the study.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 0.3 V (dB)
     - M5 sink
     - M7 cascode
     - M9 mirror
     - M11 cascode
   * - ss_hot
     - 79.52
     - 171.1, 149.0, +22.1
     - 128.7, 148.2, -19.4
     - 228.0, 200.0, +27.9
     - 2472, 216, +2257
   * - sf_hot
     - 79.51
     - 173.2, 148.7, +24.5
     - 126.7, 147.8, -21.1
     - 225.2, 197.1, +28.1
     - 2475, 212, +2263
   * - ff_hot_low
     - 79.58
     - 171.2, 147.6, +23.6
     - 128.7, 146.7, -18.1
     - 226.6, 196.2, +30.5
     - 2474, 211, +2262

The sink sits 22 to 25 mV inside saturation and the boosted cascode 18 to 21 mV
below its saturation voltage, the reverse of the first cut, and the booster
keeps the gain within 0.6 dB of the first cut's. At ss_hot M5 and M7 need 297.2
mV together and the servo leaves them 299.9 mV. With the sink in saturation the
offset no longer depends on a separate reference for fb (doc/ota.rst). The sizes
of commit 862b7c5, before Namset wrote the present ones in fa36c70, gave the
same voltages to within 0.5 mV and 0.39 to 0.43 dB less gain (``make headroom``
on the working tree of that commit).

The first cut's figures are from ``make headroom`` in a clean clone of commit
654291b. The schematic and the extracted cell gave the same operating point to
within 0.01 mV, because the extraction adds only wiring capacitance, and the
same gain to within 0.005 dB. The table gives the extracted cell's figures. VDS,
saturation voltage and margin are in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 0.3 V (dB)
     - M5 sink
     - M7 cascode
     - M9 mirror
     - M11 cascode
   * - ss_hot
     - 79.34
     - 114.1, 148.9, -34.9
     - 188.2, 146.6, +41.6
     - 230.4, 198.9, +31.5
     - 2467, 214, +2253
   * - sf_hot
     - 79.93
     - 121.1, 148.6, -27.4
     - 181.5, 146.6, +34.9
     - 225.3, 197.3, +27.9
     - 2472, 212, +2260
   * - ff_hot_low
     - 80.16
     - 130.4, 147.5, -17.1
     - 174.1, 146.4, +27.8
     - 222.9, 198.7, +24.2
     - 2473, 214, +2259

Conclusions for the first cut
-----------------------------

The booster holds the gain at 0.3 V at all three hot corners: the least is
79.34 dB at ss_hot, 13.3 dB above the 66 dB of the specification and 1.3 dB
above the stretch bar. No mend of the design is needed for the gain.

The sink M5 is out of saturation at all three corners, by 17 to 35 mV. Its
saturation voltage meets the plan's aim of at most 0.15 V at 85 C (147.5 to
148.9 mV), but M5 and M7 together need 295.5 mV at ss_hot, and the servo leaves
them 302 mV, so only 6.7 mV is left for both. The replica puts the shortfall on
the sink, whose low output resistance the boosted M7 multiplies, which is why
the gain holds. The mirror-side sink M4 sits at the same drain voltage by
design.

The low output resistance of the sinks has a cost elsewhere. It makes the
offset depend on the replica and on the vbp branch, which set vref, and the
answer is uneven because the sinks are at the edge of saturation (OTA offset,
Sources of the offset). More headroom needs lower saturation voltages in
M5 and M7 (wider devices at lower current density), which adds capacitance on
the folding node, so it is left to the Namset solver and the OTA mends.

Namset's predicted gain at 0.3 V and 85 C, which DR3 also asks for, is
compared with the extracted OTA in doc/solver.rst.
