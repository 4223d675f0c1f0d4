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
res and cap low, 125 C, 1.98 V). A quadrature tone of 11 MHz and 0.37 V
differential amplitude drives in_i and in_q, a frequency at which the six
integrator outputs are nearly equal at code 0. Each output must reach 0.6 V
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
     - 0.681
     - 0.681
     - 0.678
     - 0.046
     - 0.002
     - 0.786
     - 1.125
   * - o2i
     - 0.701
     - 0.700
     - 0.703
     - -0.027
     - 0.003
     - 0.778
     - 1.130
   * - o3i
     - 0.654
     - 0.653
     - 0.653
     - 0.012
     - 0.017
     - 0.792
     - 1.118
   * - o1q
     - 0.681
     - 0.681
     - 0.678
     - 0.046
     - 0.002
     - 0.786
     - 1.125
   * - o2q
     - 0.701
     - 0.700
     - 0.703
     - -0.027
     - 0.003
     - 0.778
     - 1.130
   * - o3q
     - 0.654
     - 0.653
     - 0.653
     - 0.012
     - 0.017
     - 0.791
     - 1.118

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
     - xbankp.mid4
     - 28.68
     - 0.114 to 0.463
     - xbankp.mid0
     - 0.00
     - 0.786 to 1.125
   * - i2i
     - xbankn.mid4
     - 31.09
     - 0.108 to 0.468
     - xbankn.mid4
     - 0.00
     - 0.779 to 1.126
   * - i3i
     - xbankn.mid4
     - 23.62
     - 0.124 to 0.454
     - xbankp.mid0
     - 0.00
     - 0.791 to 1.118
   * - i1q
     - xbankp.mid4
     - 44.38
     - 0.089 to 0.453
     - xbankp.mid4
     - 0.00
     - 0.788 to 1.120
   * - i2q
     - xbankp.mid4
     - 28.48
     - 0.113 to 0.470
     - xbankp.mid0
     - 0.00
     - 0.778 to 1.130
   * - i3q
     - xbankn.mid4
     - 23.85
     - 0.124 to 0.454
     - xbankn.mid2
     - 0.00
     - 0.792 to 1.118
   * - all
     - xbankp.mid4
     - 44.38
     - 0.089 to 0.453
     - xbankn.mid4
     - 0.00
     - 0.779 to 1.126

55 of the 60 inner nodes of the floating bank drift by 20 mV or more, against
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
     - 6.3509
     - 0.605
   * - ff:high:125:1.98, trimmed
     - shorted
     - 0
     - 6.3391
     - 0.598
   * - tt:nom:27:1.8, held
     - floating
     - 11
     - 6.3754
     - 0.458
   * - tt:nom:27:1.8, held
     - shorted
     - 11
     - 6.3752
     - 0.458

5. Run time
===========

The CPU time of each run, on one thread, is given in the following table.

.. list-table:: CPU time of each run
   :header-rows: 1

   * - Run
     - Floating (s)
     - Shorted (s)
   * - swing
     - 164
     - 191
   * - crossing
     - 44
     - 42
   * - held
     - 18
     - 20
