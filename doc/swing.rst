=============================================
Open capacitor-bank branches under full swing
=============================================

.. Written by benches/swing.py 3e3f2b0 (make swing); do not edit.

1. Design
=========

An open branch of the capacitor bank (code bit low) is shorted from its inner
node to the plate by a minimum NMOS on the complement line, so the branch
holds no charge and its inner node follows the plate. The floating bank of
revision 3e3f2b0 left its inner nodes to junction leakage, which pulls them
toward vssa at fast_hot.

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
     - 0.986
     - 0.984
     - 0.981
     - 0.042
     - 0.005
     - 0.706
     - 1.196
   * - o2i
     - 0.606
     - 0.605
     - 0.607
     - -0.015
     - 0.002
     - 0.798
     - 1.102
   * - o3i
     - 0.945
     - 0.942
     - 0.943
     - 0.015
     - 0.011
     - 0.715
     - 1.186
   * - o1q
     - 0.986
     - 0.984
     - 0.981
     - 0.043
     - 0.005
     - 0.706
     - 1.196
   * - o2q
     - 0.606
     - 0.605
     - 0.607
     - -0.015
     - 0.002
     - 0.798
     - 1.102
   * - o3q
     - 0.945
     - 0.942
     - 0.943
     - 0.015
     - 0.011
     - 0.715
     - 1.186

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
     - 56.83
     - 0.062 to 0.582
     - mid3
     - 0.00
     - 0.707 to 1.192
   * - i2i
     - mid4
     - 22.30
     - 0.129 to 0.435
     - mid4
     - 0.00
     - 0.801 to 1.097
   * - i3i
     - mid4
     - 50.47
     - 0.071 to 0.565
     - mid0
     - 0.00
     - 0.715 to 1.186
   * - i1q
     - mid4
     - 70.55
     - 0.044 to 0.579
     - mid4
     - 0.00
     - 0.708 to 1.188
   * - i2q
     - mid4
     - 20.23
     - 0.133 to 0.437
     - mid4
     - 0.00
     - 0.801 to 1.097
   * - i3q
     - mid4
     - 50.82
     - 0.071 to 0.565
     - mid0
     - 0.00
     - 0.714 to 1.186
   * - all
     - mid4
     - 70.55
     - 0.044 to 0.579
     - mid0
     - 0.00
     - 0.715 to 1.186

48 of the 60 inner nodes of the floating bank drift by 20 mV or more, against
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
     - 0
     - 6.3570
     - 0.579
   * - ff:high:125:1.98, trimmed
     - shorted
     - 0
     - 6.3456
     - 0.601
   * - tt:nom:27:1.8, held
     - floating
     - 11
     - 6.3874
     - 0.432
   * - tt:nom:27:1.8, held
     - shorted
     - 11
     - 6.3872
     - 0.433

5. Run time
===========

The CPU time of each run, on one thread, is given in the following table.

.. list-table:: CPU time of each run
   :header-rows: 1

   * - Run
     - Floating (s)
     - Shorted (s)
   * - swing
     - 72
     - 79
   * - crossing
     - 19
     - 19
   * - held
     - 9
     - 10
