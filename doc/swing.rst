=============================================
Open capacitor-bank branches under full swing
=============================================

.. Written by benches/swing.py 3e3f2b0 (make swing) at d13ada1; do not edit.

1. Design
=========

An open branch of the capacitor bank (code bit low) is shorted from its inner
node to the plate by a transmission gate, an NMOS and a PMOS on the code
lines, so the branch holds no charge and its inner node follows the plate over
the whole swing. The floating bank of revision 3e3f2b0 left its inner nodes to
junction leakage, which pulls them toward vssa at fast_hot.

2. Drive and output levels
==========================

The whole filter is held at code 0, with every branch open, at fast_hot (ff,
res and cap low, 125 C, 1.98 V). A quadrature tone of 11 MHz and 0.53 V
differential amplitude drives in_i and in_q. At that frequency and code I1 and
I3 swing alike and I2, which is scaled down by 1.66, about 0.7 times as much,
so I1 and I3 go past the swing that I2 reaches. Each output must reach 0.6 V
pk-pk differential without clipping, that is with less than 0.5 dB of
compression against the AC response and less than 3 % of second and third
harmonics, both taken over the last microsecond. The levels reached are given
in the following table, and the side levels are those of the shorted bank.

.. list-table:: Integrator outputs at code 0, fast_hot
   :header-rows: 1

   * - Output
     - AC (V pk-pk)
     - Floating (V pk-pk)
     - Shorted (V pk-pk)
     - Compression (dB)
     - Distortion (%)
     - Lowest side (V)
     - Highest side (V)
   * - o1i
     - 0.874
     - 1.031
     - 0.882
     - -0.076
     - 0.008
     - 0.730
     - 1.171
   * - o2i
     - 0.684
     - 0.605
     - 0.679
     - 0.061
     - 0.004
     - 0.779
     - 1.119
   * - o3i
     - 0.934
     - 0.970
     - 0.936
     - -0.019
     - 0.012
     - 0.715
     - 1.183
   * - o1q
     - 0.874
     - 1.031
     - 0.882
     - -0.076
     - 0.007
     - 0.730
     - 1.171
   * - o2q
     - 0.684
     - 0.605
     - 0.679
     - 0.061
     - 0.004
     - 0.779
     - 1.119
   * - o3q
     - 0.934
     - 0.970
     - 0.936
     - -0.019
     - 0.011
     - 0.715
     - 1.183

3. Inner nodes
==============

Each inner node (mid0 to mid4 of both banks) is followed for 20 us after 3 us
of settling. Its drift is the mean over the last microsecond less the mean
over the first, each over whole cycles, and it must stay under 20 mV with the
node between the rails. The node of each integrator that drifts most is given
in the following table with its lowest and highest level.

.. list-table:: Worst inner node of each integrator over the swing run
   :header-rows: 1

   * - Integrator
     - Floating node
     - Drift (mV)
     - Range (V)
     - Shorted node
     - Drift (mV)
     - Range (V)
   * - i1i
     - mid4
     - 60.70
     - 0.056 to 0.602
     - mid4
     - 0.00
     - 0.730 to 1.171
   * - i2i
     - mid4
     - 22.26
     - 0.129 to 0.435
     - mid0
     - 0.00
     - 0.779 to 1.119
   * - i3i
     - mid4
     - 53.09
     - 0.067 to 0.577
     - mid4
     - 0.00
     - 0.715 to 1.183
   * - i1q
     - mid4
     - 72.92
     - 0.040 to 0.600
     - mid0
     - 0.00
     - 0.730 to 1.171
   * - i2q
     - mid4
     - 20.20
     - 0.133 to 0.437
     - mid4
     - 0.00
     - 0.779 to 1.119
   * - i3q
     - mid4
     - 53.42
     - 0.067 to 0.576
     - mid0
     - 0.00
     - 0.715 to 1.183
   * - all
     - mid4
     - 72.92
     - 0.040 to 0.600
     - mid4
     - 0.00
     - 0.715 to 1.183

47 of the 60 inner nodes of the floating bank drift by 20 mV or more, against
0 of the shorted bank.

4. Ripple at codes 0 and 11
===========================

An open branch loads the plate through the junctions of its inner node, and a
closed one through the junction and overlap of its off short. The ripple from
5.4 to 7.4 MHz at a crossing that trims to code 0 (ff:high:125:1.98) and at tt
with code 11 held is given in the following table.

.. list-table:: Ripple with the floating and the shorted bank
   :header-rows: 1

   * - Case
     - Bank
     - Code
     - Centre (MHz)
     - Ripple (dB)
   * - ff:high:125:1.98, trimmed
     - floating
     - 1
     - 6.3031
     - 0.731
   * - ff:high:125:1.98, trimmed
     - shorted
     - 2
     - 6.3923
     - 0.564
   * - tt:nom:27:1.8, held
     - floating
     - 11
     - 6.5447
     - 0.664
   * - tt:nom:27:1.8, held
     - shorted
     - 11
     - 6.8725
     - 2.789

5. Run time
===========

The CPU time of each run, on one thread, is given in the following table.

.. list-table:: CPU time of each run
   :header-rows: 1

   * - Run
     - Floating (s)
     - Shorted (s)
   * - swing
     - 71
     - 82
   * - crossing
     - 18
     - 15
   * - held
     - 9
     - 11
