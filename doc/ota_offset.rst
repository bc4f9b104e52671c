OTA offset
==========

This study is of the OTA as sized by Namset in commit fa36c70, with the
booster referenced to fa. Its figures were run on d495eb5, whose OTA schematic
and layout are those of fa36c70, and the figures of the earlier OTA name their
own runs.

The stretch row offset asks that the OTA's input-referred offset stay within
6 mV as mean plus or minus 3 sigma over 40 mismatch samples. The offset bench
(benches/offset.sp) connects the OTA in unity gain with vinp at 0.9 V and prints
offset_mv, the difference of vout and vinp. The sign-off runs it on the
extracted cell at tt with the kit's mismatch sections and its own 40 seeds.

Results
-------

.. list-table::
   :header-rows: 1

   * - Netlist
     - Run
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma to mean + 3 sigma (mV)
   * - extracted
     - ``signoff sim signoff/mdac.toml offset --samples 40``, the sign-off's
       seeds, run on d495eb5
     - -0.24
     - 1.50
     - -4.74 to +4.27
   * - schematic
     - ``signoff sim signoff/mdac.toml offset --schematic --samples 40``, same
       seeds, run on d495eb5
     - 0.36
     - 2.52
     - -7.19 to +7.92
   * - schematic
     - tests/test_offset.py, seeds 1001 to 1040, run on d495eb5
     - not printed
     - 2.91
     - not printed

The row is met on the extracted cell, and its 40 samples lie between -3.63
and +2.62 mV. The ``.ci/run`` on 7e4adda gave the same figures. On the
schematic the same seeds spread from -4.38 to +6.55 mV, with one sample beyond
6 mV, and the 3 sigma bounds miss the row. That miss stands in signoff/pending,
although the sign-off judges the row on the extracted cell alone.

The schematic gives a larger spread than the extracted cell because of the
kit's mismatch model. It draws the threshold and mobility errors with a sigma
that falls as 1/sqrt(WL), but the length and width errors (3 nm sigma each)
once for each instance, whatever its size. The schematic's pair is one
instance of 22 fingers with one length draw, while the extraction gives every
finger a device and a draw of its own, so the length term averages over the
fingers.

Before the fold-node change of commit 862b7c5 the OTA had a replica branch
(M24 to M26) that set the booster's reference. It gave -7.55 to +7.32 mV on
the extracted cell (sigma 2.48 mV) in the sign-off of ``.ci/run`` on a clean
clone of commit 654291b, and -10.17 to +11.38 mV on the schematic (sigma
3.59 mV) with ``signoff sim`` in the same clone and seeds.

Hand estimate
-------------

benches/offset_hand.py sums the pair, the sinks and the mirror by hand. Each
device adds its threshold term gm A_VT / sqrt(WL), its mobility and width term
and its length term, all referred to the input through the gm of M1. The
coefficients are the kit's (A_VT of 7 mV um for sg13_hv_nmos and 4.5 mV um for
sg13_hv_pmos, 3 nm for length and width), gm and the currents come from the
operating point at tt, and the length term uses the change of drain current
for 3 nm of length from two operating points of the device alone at its bias.
With ``--per-finger`` each finger draws its own length and width errors, as in
the extracted netlist. ``make offset`` prints both, from the schematic netlist.
The figures below are from ``make offset`` run on d495eb5.

.. list-table::
   :header-rows: 1

   * - Group
     - Threshold (mV)
     - Length (mV)
     - Length, per finger (mV)
   * - pair M1, M2
     - 0.628
     - 2.717
     - 0.579
   * - sinks M4, M5
     - 1.116
     - 0.148
     - 0.024
   * - mirror M8, M9
     - 0.359
     - 0.374
     - 0.113

On the schematic, the hand sum of 3.05 mV is 1.05 times the 2.91 mV of
tests/test_offset.py, which accepts 0.7 to 1.4, so an estimate wrong by a factor
of 2 fails. The area terms alone (threshold and mobility) give 1.33 mV, 0.46
times the simulated sigma. The length term of the 0.45 um pair carries most of
the schematic's offset, and an estimate from the areas alone misses it.

The mobility and width terms are under 0.05 mV in every group. The per-finger
sum, 1.46 mV, is 0.97 times the 1.50 mV of the extracted cell. The bias
network and the booster, which the hand sum leaves out, add little (Sources of
the offset). Before the fold-node change the per-finger sum (1.54 mV, from
``make offset`` on a clean clone of commit 654291b) was 0.62 times the
extracted sigma, and most of the rest came from the replica branch.

Sources of the offset
---------------------

benches/offset_split.py moves one device at a time by plus and minus one sigma
of threshold and of length, on the schematic at tt, and takes half the
difference of the two offsets. Its root sum of squares is 3.11 mV, 1.07 times
the simulated sigma of tests/test_offset.py. The largest parts are below, from
``make offset`` run on d495eb5. Every other device gives less than 0.01 mV.

.. list-table::
   :header-rows: 1

   * - Device
     - Threshold (mV)
     - Length (mV)
     - Offset for +1 and -1 sigma of threshold (mV)
   * - M1, M2 pair
     - 0.444 each
     - 1.964 each
     - +0.444, -0.444 (M1)
   * - M4, M5 sinks
     - 0.788, 0.789
     - 0.105 each
     - -0.791, +0.788 (M5)
   * - M8, M9 mirror
     - 0.249 each
     - 0.260 each
     - +0.249, -0.249 (M8)
   * - M15, M16 booster mirror
     - 0.101, 0.103
     - 0.012 each
     - +0.104, -0.102 (M16)
   * - M13, M14 booster pair
     - 0.071 each
     - 0.051 each
     - +0.072, -0.071 (M13)
   * - M23 vbnc diode
     - 0.025
     - 0.004
     - -0.028, +0.022

The sinks answer evenly to either sign, because they sit about 31 mV inside
saturation at tt (OTA operating point). The booster holds fb at fa, so its own
offset appears between the sink drains and reaches the input through the
conductance at fb. It is under 0.15 mV, as is every device of the bias
network. In the OTA before the fold-node change the replica sink M26 gave
0.87 mV and M18 of the vbp branch 0.36 mV, and both answered unevenly
(+1.41 and -0.32 mV for M26), because the booster then held the sinks at the
edge of saturation. Those figures are from ``make offset`` on a clean clone of
commit 654291b, run beside the ones above.

For the signed-off figure, with each finger drawn apart, the sinks' threshold
term (1.12 mV) is the largest part, ahead of the pair (0.63 mV of threshold
and 0.58 mV of length) and the mirror (0.36 mV of threshold). A lower gm in
the sinks is therefore the lever for the offset. A longer pair helps the
schematic figure far more than the signed-off one.
