=========================
kirqtrimfilter datasheet
=========================

1. Description
==============

kirqtrimfilter is a third-order Chebyshev-I active-RC complex band-pass filter
for the low-IF GNSS receiver, in SKY130 at 1.8 V. It is centred at 6.4 MHz with
2 MHz of bandwidth, passes a quadrature input whose Q lags its I, and rejects
the image at -6.4 MHz. Each channel is a doubly terminated leapfrog ladder of
three integrators, and cross resistors shift the 1.2 MHz low-pass prototype up
to 6.4 MHz, as in the lecture notes *Complex Filters. Filter parasitics and
Tuning* (complex ladder signal-flow graph).

The passband is held flat by improved passive Q compensation, as described in
*A reconfigurable complex band-pass filter with improved passive compensation*
(Section 3.2). A series resistor Rc with each integrating capacitor places a
zero at the op-amp's unity-gain frequency wt. A 5-bit code N sets every
integrating capacitor to C0 (0.75 + 0.025 N) and the resistor of the constant-gm
bias of the op-amps' first stages to Rs0 (0.75 + 0.025 N), so wt tracks 1/RC
and the zero stays aligned at every code. A second constant-gm bias with a
fixed resistor feeds the second stages, so the second pole does not move with
the code.

2. Ports
========

The ports of the analog top level are listed in the following table. The trim
logic that drives ``code4`` to ``code0`` and ``cal_en`` is not part of this
release.

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - Port
     - Direction
     - Description
   * - vdda, vssa
     - supply
     - 1.8 V analog supply (1.62 to 1.98 V)
   * - in_ip, in_in, in_qp, in_qn
     - input
     - I and Q inputs through 20.0 kOhm, common mode held at vcm by the mixer
   * - out_ip, out_in, out_qp, out_qn
     - output
     - I and Q outputs through 250 Ohm, for 10 pF and 20 kOhm per side
   * - tst_p, tst_n
     - input
     - test tones during trim, into the I channel through 20.0 kOhm
   * - vcm
     - output
     - common-mode reference, vdda/2
   * - code4 to code0
     - input
     - trim code from the logic on vccd, code 10 nominal
   * - cal_en
     - input
     - trim mode from the logic on vccd, closes the test switches

3. Operation
============

3.1 Filter
----------

The passband gain is 0 dB into the specified load, less about 0.6 dB at tt
from Riso and the op-amps' finite gain (trim bench of the sign-off run). The outputs sit at vcm. The supply
current is about 7.4 mA at tt and code 10.

3.2 Trim
--------

The trim runs at start-up. With ``cal_en`` high the test switches close, a
6.4 MHz and an 8.4 MHz tone of equal size are injected at ``tst_p`` and
``tst_n``, and the ratio of their levels on ``out_i`` is compared with the
target of 13.8 dB that the linear model gives with the test resistor in place.
The ratio rises by about 3 dB a code step. The search is a five-step binary
search from code 16 that keeps the ratio of every code it probes, then probes
the code across the crossing and keeps the bracketing code nearer the target.
After every write the code is read back, and a difference fails the trim. The
filter settles within 5 us of a code change.

The code is frozen during reception, so a trim holds only over a limited
change of temperature. ``make retrim`` trims at -40 C with res and cap low and
at 125 C with res and cap high, then holds the code across temperature
(tt, 1.8 V). The centre moves by about 0.05% per degree, and the trim leaves a
residual of up to 1.7% at code 0. The baseband must therefore trim again after
the die temperature has changed by more than 25 C since the last trim.

.. include:: retrim.rst

4. Design values
================

The component values of the filter are given in the following table. The
capacitors are drawn smaller than the prototype by Gp/wt, so that the
integrators with finite wt act as ideal ones with the prototype capacitance.

.. list-table::
   :header-rows: 1

   * - Integrator
     - Prototype C (pF)
     - Drawn C at N = 10 (pF)
     - Rc (Ohm)
     - Cross resistor (kOhm)
     - Summing-node conductance (mS)
   * - I1
     - 5.29
     - 5.09
     - 125
     - 4.70
     - 0.313
   * - I2
     - 3.64
     - 3.51
     - 181
     - 6.84
     - 0.196
   * - I3
     - 5.29
     - 5.13
     - 124
     - 4.70
     - 0.263

The op-amp is a two-stage fully differential Miller amplifier. The first
stage is an LVT NMOS pair of 8 fingers of 4 um at 80 uA a side, the same
current density as the gm device of the tuned bias, loaded by PMOS whose
current is set entirely by the CMFB. The CMFB amplifier runs from the tuned
current, so the load current scales with the tail at every code. The second
stage carries about 450 uA a side from the fixed bias. Cc is 0.57 pF, which
puts the loop crossover near 250 MHz in place at N = 10 and tt. The common-mode
sense resistors sit in the integrator, after the output wire. A start-up path
pulls the first-stage outputs low while the sensed output common mode is below
about 0.5 V, so the filter cannot rest with its outputs at 0 V.

The tuned bias scales as the resistor law asks for gm of its reference device,
but the first-stage gm times c(N) still varies by about -4% at N = 0 and +5% at
N = 31 at tt, because the input pair sits at another source voltage than the
reference device. This stays within the 15% tolerance of Rc C wt.

5. Performance
==============

The rows of the specification, their worst values and corners are in the
README, from the sign-off run named there. The figures below come from other
runs, as named.

5.1 Crossings of the ranges
---------------------------

``make crossings`` runs the trim bench and the loop bench once at each crossing
of the ranges outside the sign-off corners. A process code gives the MOS
corner, the passive corner for res and cap together, the temperature and the
supply.

.. include:: crossings.rst

Every crossing meets the rows on these benches except ff, res and cap high,
125 C and 1.98 V, whose centre is 6.207 MHz against the 6.208 MHz limit. Its RC
product lies beyond the end of the code range, so the trim stops at code 0,
and the ff corner lowers the centre by about 1% more than tt does there. The
case is open in ``signoff/pending``.

5.2 Noise
---------

At 6.4 MHz every summing node reaches the output as the input does, so each
resistor's noise current counts in full. The resistors alone give about
72 nV/rtHz referred to the input, three quarters of it from the cross
resistors, and the op-amps add more. The trim bench of the sign-off run measures 87
to 118 nV/rtHz over the corners from ``.noise``. The stretch row of 30 nV/rtHz is out of reach
with 20 kOhm input resistors and is printed as unmet.

6. Figures
==========

.. figure:: figures/response.png

   Wanted and image response on out_i after trim at the three corners, from
   ``make plots``.

.. figure:: figures/loop.png

   Differential and common-mode loop gain of the I1 and I3 op-amps in place at
   tt and code 0, from the loop bench through ``make plots``.

7. Verification status
======================

Every row is simulated on transistors with the schematic of every block,
estimated wire loads and junction areas. The op-amp and the tuned bias are not
drawn yet, so no row is taken on an extracted netlist. The linear model is
written and tested but is not yet compared with the transistors in sign-off.
The trim logic, its bench and its flow are not written, and the benches drive
the code pins as the logic would, through 1 kOhm from vccd. Items not built
are listed in ``signoff/pending``.
