.. Written by doc/results.py (make results) from the sign-off run; do not edit.

.. list-table:: Gain steps from ``signoff run signoff/kirqtrimfilter.toml`` at commit 5dbe373, 2026-12-23
   :header-rows: 1

   * - Parameter
     - Step
     - Min
     - Typ
     - Max
     - Unit
   * - Gain at 6.4 MHz
     - +0 dB
     - -1.851
     - -1.06
     - -1.007
     - dB
   * - Gain at 6.4 MHz
     - +6 dB
     - 4.187
     - 4.916
     - 4.958
     - dB
   * - Gain at 6.4 MHz
     - +12 dB
     - 10.25
     - 10.9
     - 10.91
     - dB
   * - Gain at 6.4 MHz
     - +18 dB
     - 16.34
     - 16.87
     - 16.87
     - dB
   * - Step from the step below
     - +6 dB
     - 5.965
     - 5.976
     - 6.038
     - dB
   * - Step from the step below
     - +12 dB
     - 5.952
     - 5.983
     - 6.064
     - dB
   * - Step from the step below
     - +18 dB
     - 5.907
     - 5.975
     - 6.084
     - dB
   * - Input resistance per side at 6.4 MHz
     - +0 dB
     - 17.05
     - 18.11
     - 19.54
     - kOhm
   * - Input resistance per side at 6.4 MHz
     - +6 dB
     - 9.044
     - 9.882
     - 11.11
     - kOhm
   * - Input resistance per side at 6.4 MHz
     - +12 dB
     - 4.535
     - 4.982
     - 5.629
     - kOhm
   * - Input resistance per side at 6.4 MHz
     - +18 dB
     - 2.192
     - 2.393
     - 2.679
     - kOhm
   * - Largest wanted input, 0.6 V at every integrator
     - +0 dB
     - 0.631
     - 0.6314
     - 0.6427
     - V pk-pk
   * - Largest wanted input, 0.6 V at every integrator
     - +6 dB
     - 0.3173
     - 0.3173
     - 0.3209
     - V pk-pk
   * - Largest wanted input, 0.6 V at every integrator
     - +12 dB
     - 0.1593
     - 0.1593
     - 0.16
     - V pk-pk
   * - Largest wanted input, 0.6 V at every integrator
     - +18 dB
     - 0.07991
     - 0.08007
     - 0.08107
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +0 dB
     - 4.675
     - 4.697
     - 4.888
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +6 dB
     - 2.34
     - 2.349
     - 2.432
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +12 dB
     - 1.17
     - 1.172
     - 1.205
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +18 dB
     - 0.5821
     - 0.5821
     - 0.5933
     - V pk-pk
   * - Input-referred noise at 6.4 MHz
     - +0 dB
     - 106.6
     - 115.9
     - 136.5
     - nV/rtHz
   * - Input-referred noise at 6.4 MHz
     - +6 dB
     - 54.51
     - 59.72
     - 70.44
     - nV/rtHz
   * - Input-referred noise at 6.4 MHz
     - +12 dB
     - 28.52
     - 31.63
     - 37.4
     - nV/rtHz
   * - Input-referred noise at 6.4 MHz
     - +18 dB
     - 15.71
     - 17.71
     - 21.07
     - nV/rtHz
   * - IM3, worst of mid-band and upper band edge
     - +0 dB
     - -65.47
     - -64.05
     - -61.59
     - dBc
   * - IM3, worst of mid-band and upper band edge
     - +6 dB
     - -65.46
     - -64
     - -62.38
     - dBc
   * - IM3, worst of mid-band and upper band edge
     - +12 dB
     - -65.28
     - -63.87
     - -62.66
     - dBc
   * - IM3, worst of mid-band and upper band edge
     - +18 dB
     - -64.82
     - -63.59
     - -62.28
     - dBc
