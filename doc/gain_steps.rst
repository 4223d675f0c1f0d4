.. Written by doc/results.py (make results) from the sign-off run; do not edit.

.. list-table:: Gain steps from ``signoff run signoff/kirqtrimfilter.toml`` at commit 278ffd1, 2026-12-23
   :header-rows: 1

   * - Parameter
     - Step
     - Min
     - Typ
     - Max
     - Unit
   * - Gain at 6.4 MHz
     - +0 dB
     - -1.918
     - -1.073
     - -1.035
     - dB
   * - Gain at 6.4 MHz
     - +6 dB
     - 4.11
     - 4.902
     - 4.925
     - dB
   * - Gain at 6.4 MHz
     - +12 dB
     - 10.17
     - 10.88
     - 10.88
     - dB
   * - Gain at 6.4 MHz
     - +18 dB
     - 16.26
     - 16.86
     - 16.86
     - dB
   * - Step from the step below
     - +6 dB
     - 5.96
     - 5.975
     - 6.028
     - dB
   * - Step from the step below
     - +12 dB
     - 5.943
     - 5.982
     - 6.064
     - dB
   * - Step from the step below
     - +18 dB
     - 5.892
     - 5.975
     - 6.089
     - dB
   * - Input resistance per side at 6.4 MHz
     - +0 dB
     - 17.07
     - 18.12
     - 19.52
     - kOhm
   * - Input resistance per side at 6.4 MHz
     - +6 dB
     - 9.077
     - 9.888
     - 11.11
     - kOhm
   * - Input resistance per side at 6.4 MHz
     - +12 dB
     - 4.57
     - 4.988
     - 5.647
     - kOhm
   * - Input resistance per side at 6.4 MHz
     - +18 dB
     - 2.226
     - 2.398
     - 2.699
     - kOhm
   * - Largest wanted input, 0.6 V at every integrator
     - +0 dB
     - 0.5761
     - 0.6318
     - 0.6665
     - V pk-pk
   * - Largest wanted input, 0.6 V at every integrator
     - +6 dB
     - 0.2902
     - 0.3175
     - 0.3331
     - V pk-pk
   * - Largest wanted input, 0.6 V at every integrator
     - +12 dB
     - 0.1463
     - 0.1595
     - 0.1662
     - V pk-pk
   * - Largest wanted input, 0.6 V at every integrator
     - +18 dB
     - 0.07411
     - 0.08014
     - 0.08291
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +0 dB
     - 4.697
     - 4.697
     - 4.89
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +6 dB
     - 2.349
     - 2.349
     - 2.436
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +12 dB
     - 1.172
     - 1.172
     - 1.208
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +18 dB
     - 0.5823
     - 0.5823
     - 0.5951
     - V pk-pk
   * - Input-referred noise at 6.4 MHz
     - +0 dB
     - 108.1
     - 117.2
     - 139.1
     - nV/rtHz
   * - Input-referred noise at 6.4 MHz
     - +6 dB
     - 55.3
     - 60.38
     - 71.73
     - nV/rtHz
   * - Input-referred noise at 6.4 MHz
     - +12 dB
     - 28.93
     - 31.95
     - 38.06
     - nV/rtHz
   * - Input-referred noise at 6.4 MHz
     - +18 dB
     - 15.91
     - 17.88
     - 21.43
     - nV/rtHz
   * - IM3, worst of mid-band and upper band edge
     - +0 dB
     - -64.96
     - -64.04
     - -61.36
     - dBc
   * - IM3, worst of mid-band and upper band edge
     - +6 dB
     - -64.87
     - -63.99
     - -62.09
     - dBc
   * - IM3, worst of mid-band and upper band edge
     - +12 dB
     - -64.65
     - -63.84
     - -62.3
     - dBc
   * - IM3, worst of mid-band and upper band edge
     - +18 dB
     - -64.31
     - -63.53
     - -61.83
     - dBc
