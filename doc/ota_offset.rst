OTA offset
==========

This study is of the OTA before the fold-node change of commit 862b7c5, which
removed the replica M24 to M26 and gave the booster fa as its reference. The
sign-off's offset of the OTA after that change, -4.57 to +4.31 mV at 3 sigma,
is given in doc/ota.rst. Its split into devices is not run again here.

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
     - sign-off in ``.ci/run``, clean clone of commit 654291b
     - -0.11
     - 2.48
     - -7.55 to +7.32
   * - schematic
     - ``signoff sim signoff/mdac.toml offset --schematic --samples 40``, same
       clone and seeds
     - 0.60
     - 3.59
     - -10.17 to +11.38
   * - schematic
     - tests/test_offset.py, seeds 1001 to 1040
     - not printed
     - 3.99
     - not printed

The row is missed on the extracted cell, although all 40 samples lie within
6 mV (-5.81 to +5.93 mV). It stands in signoff/pending with these figures.

The schematic gives a larger spread than the extracted cell because of the
kit's mismatch model. It draws the threshold and mobility errors with a sigma
that falls as 1/sqrt(WL), but the length and width errors (3 nm sigma each)
once for each instance, whatever its size. The schematic's pair is one
instance of 20 fingers with one length draw, while the extraction gives every
finger a device and a draw of its own, so the length term averages over the
fingers.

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

.. list-table::
   :header-rows: 1

   * - Group
     - Threshold (mV)
     - Length (mV)
     - Length, per finger (mV)
   * - pair M1, M2
     - 0.657
     - 2.731
     - 0.611
   * - sinks M4, M5
     - 1.181
     - 0.152
     - 0.025
   * - mirror M8, M9
     - 0.390
     - 0.401
     - 0.127

On the schematic, the hand sum of 3.10 mV is 0.78 times the 3.99 mV of
tests/test_offset.py, which accepts 0.7 to 1.4, so an estimate wrong by a factor
of 2 fails. The area terms alone (threshold and mobility) give 1.41 mV, 0.35
times the simulated sigma. The length term of the 0.45 um pair carries most of
the schematic's offset, and an estimate from the areas alone misses it.

The mobility and width terms are under 0.06 mV in every group. The per-finger
sum, 1.54 mV, is 0.62 times the signed-off 2.48 mV. Most of the rest comes from
the bias network, which the hand sum leaves out, and from its uneven answer
(Sources of the offset).

Sources of the offset
---------------------

benches/offset_split.py moves one device at a time by plus and minus one sigma
of threshold and of length, on the schematic at tt, and takes half the
difference of the two offsets. Its root sum of squares is 3.33 mV, 0.83 times
the simulated sigma of the same test. The largest parts are below.

.. list-table::
   :header-rows: 1

   * - Device
     - Threshold (mV)
     - Length (mV)
     - Offset for +1 and -1 sigma of threshold (mV)
   * - M1, M2 pair
     - 0.463 each
     - 1.966 each
     - +0.463, -0.463
   * - M4, M5 sinks
     - 0.800, 0.863
     - 0.103, 0.112
     - -0.865, +0.861 (M5)
   * - M26 replica sink
     - 0.865
     - 0.016
     - +1.412, -0.318
   * - M18 vbp branch
     - 0.360
     - 0.019
     - -0.021, +0.699
   * - M8, M9 mirror
     - 0.277, 0.278
     - 0.285, 0.286
     - +0.277, -0.277 (M8)
   * - M25, M24 replica
     - 0.261, 0.232
     - 0.174, 0.051
     - +0.343, -0.121 (M24)

The replica and the vbp branch set vref, where the booster holds the sink
drains. The sinks sit at the edge of saturation (Output branch at the bottom of
the range), so a change of vref changes their current through their low output
resistance, and unevenly, because a lower vref pushes them further into the
linear region. These devices do not appear in a hand sum of the signal path,
and their uneven answer widens the spread beyond what half differences give.

For the signed-off figure, with each finger drawn apart, the sinks' threshold
term (1.18 mV) and the replica M26 (0.87 mV) are the largest parts, ahead of
the pair (0.66 mV of threshold and 0.61 mV of length). A lower gm in the sinks,
and more sink headroom, which takes the replica out of the offset, are therefore
the levers for the OTA mends. A longer pair helps the schematic figure far more
than the signed-off one.
