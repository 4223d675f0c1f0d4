.. Written by doc/results.py (make results) from the sign-off run; do not edit.

.. list-table:: Gain steps from ``signoff run signoff/kirqtrimfilter.toml`` at commit a559dcb, 2026-12-23
   :header-rows: 1

   * - Parameter
     - Step
     - Min
     - Typ
     - Max
     - Unit
   * - Gain at 6.4 MHz
     - +0 dB
     - -1.693
     - -0.9593
     - -0.9313
     - dB
   * - Gain at 6.4 MHz
     - +6 dB
     - 4.344
     - 5.037
     - 5.05
     - dB
   * - Gain at 6.4 MHz
     - +12 dB
     - 10.43
     - 11.06
     - 11.06
     - dB
   * - Gain at 6.4 MHz
     - +18 dB
     - 16.58
     - 17.12
     - 17.12
     - dB
   * - Step from the step below
     - +6 dB
     - 5.981
     - 5.997
     - 6.037
     - dB
   * - Step from the step below
     - +12 dB
     - 5.985
     - 6.024
     - 6.088
     - dB
   * - Step from the step below
     - +18 dB
     - 5.974
     - 6.055
     - 6.149
     - dB
   * - Input resistance per side at 6.4 MHz
     - +0 dB
     - 17.03
     - 18.07
     - 19.42
     - kOhm
   * - Input resistance per side at 6.4 MHz
     - +6 dB
     - 9.027
     - 9.832
     - 11.02
     - kOhm
   * - Input resistance per side at 6.4 MHz
     - +12 dB
     - 4.519
     - 4.93
     - 5.569
     - kOhm
   * - Input resistance per side at 6.4 MHz
     - +18 dB
     - 2.176
     - 2.344
     - 2.636
     - kOhm
   * - Largest wanted input, 0.6 V at every integrator
     - +0 dB
     - 0.6013
     - 0.626
     - 0.6394
     - V pk-pk
   * - Largest wanted input, 0.6 V at every integrator
     - +6 dB
     - 0.302
     - 0.3138
     - 0.3192
     - V pk-pk
   * - Largest wanted input, 0.6 V at every integrator
     - +12 dB
     - 0.1514
     - 0.157
     - 0.1588
     - V pk-pk
   * - Largest wanted input, 0.6 V at every integrator
     - +18 dB
     - 0.07586
     - 0.07841
     - 0.07868
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +0 dB
     - 4.688
     - 4.688
     - 4.858
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +6 dB
     - 2.344
     - 2.344
     - 2.422
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +12 dB
     - 1.169
     - 1.169
     - 1.202
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +18 dB
     - 0.5805
     - 0.5805
     - 0.5924
     - V pk-pk
   * - Input-referred noise at 6.4 MHz
     - +0 dB
     - 104.3
     - 113.6
     - 134.3
     - nV/rtHz
   * - Input-referred noise at 6.4 MHz
     - +6 dB
     - 53.35
     - 58.46
     - 69.19
     - nV/rtHz
   * - Input-referred noise at 6.4 MHz
     - +12 dB
     - 27.89
     - 30.87
     - 36.63
     - nV/rtHz
   * - Input-referred noise at 6.4 MHz
     - +18 dB
     - 15.31
     - 17.2
     - 20.54
     - nV/rtHz
   * - IM3, worst of mid-band and upper band edge
     - +0 dB
     - -65.54
     - -65.54
     - -65.34
     - dBc
   * - IM3, worst of mid-band and upper band edge
     - +6 dB
     - -66.48
     - -65.46
     - -65.38
     - dBc
   * - IM3, worst of mid-band and upper band edge
     - +12 dB
     - -66.73
     - -65.29
     - -65.14
     - dBc
   * - IM3, worst of mid-band and upper band edge
     - +18 dB
     - -66.06
     - -64.93
     - -64.69
     - dBc
