.. Written by doc/results.py (make results) from the sign-off run; do not edit.

.. list-table:: Gain steps from ``signoff run signoff/kirqtrimfilter.toml`` at commit 2da86d4, 2026-12-22
   :header-rows: 1

   * - Parameter
     - Step
     - Min
     - Typ
     - Max
     - Unit
   * - Gain at 6.4 MHz
     - +0 dB
     - -1.626
     - -1.186
     - -1.163
     - dB
   * - Gain at 6.4 MHz
     - +6 dB
     - 4.425
     - 4.819
     - 4.824
     - dB
   * - Gain at 6.4 MHz
     - +12 dB
     - 10.49
     - 10.82
     - 10.82
     - dB
   * - Gain at 6.4 MHz
     - +18 dB
     - 16.55
     - 16.79
     - 16.79
     - dB
   * - Step from the step below
     - +6 dB
     - 5.987
     - 6.005
     - 6.051
     - dB
   * - Step from the step below
     - +12 dB
     - 5.96
     - 5.996
     - 6.062
     - dB
   * - Step from the step below
     - +18 dB
     - 5.906
     - 5.978
     - 6.065
     - dB
   * - Input resistance per side at 6.4 MHz
     - +0 dB
     - 18.01
     - 19.57
     - 21.68
     - kOhm
   * - Input resistance per side at 6.4 MHz
     - +6 dB
     - 9.138
     - 10.02
     - 11.24
     - kOhm
   * - Input resistance per side at 6.4 MHz
     - +12 dB
     - 4.544
     - 4.98
     - 5.583
     - kOhm
   * - Input resistance per side at 6.4 MHz
     - +18 dB
     - 2.201
     - 2.393
     - 2.657
     - kOhm
   * - Largest wanted input, 0.6 V at every integrator
     - +0 dB
     - 0.6361
     - 0.637
     - 0.661
     - V pk-pk
   * - Largest wanted input, 0.6 V at every integrator
     - +6 dB
     - 0.319
     - 0.3191
     - 0.3294
     - V pk-pk
   * - Largest wanted input, 0.6 V at every integrator
     - +12 dB
     - 0.16
     - 0.16
     - 0.164
     - V pk-pk
   * - Largest wanted input, 0.6 V at every integrator
     - +18 dB
     - 0.08038
     - 0.08038
     - 0.08156
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +0 dB
     - 4.696
     - 4.712
     - 4.849
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +6 dB
     - 2.348
     - 2.353
     - 2.412
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +12 dB
     - 1.173
     - 1.173
     - 1.196
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +18 dB
     - 0.5823
     - 0.5823
     - 0.5896
     - V pk-pk
   * - Input-referred noise at 6.4 MHz
     - +0 dB
     - 103.1
     - 114.1
     - 134.7
     - nV/rtHz
   * - Input-referred noise at 6.4 MHz
     - +6 dB
     - 52.77
     - 58.76
     - 69.41
     - nV/rtHz
   * - Input-referred noise at 6.4 MHz
     - +12 dB
     - 27.73
     - 31.15
     - 36.91
     - nV/rtHz
   * - Input-referred noise at 6.4 MHz
     - +18 dB
     - 15.39
     - 17.51
     - 20.87
     - nV/rtHz
   * - IM3, worst of mid-band and upper band edge
     - +0 dB
     - -66.5
     - -65.17
     - -61.96
     - dBc
   * - IM3, worst of mid-band and upper band edge
     - +6 dB
     - -66.48
     - -65.14
     - -62.07
     - dBc
   * - IM3, worst of mid-band and upper band edge
     - +12 dB
     - -66.31
     - -64.95
     - -62.02
     - dBc
   * - IM3, worst of mid-band and upper band edge
     - +18 dB
     - -65.85
     - -64.56
     - -61.69
     - dBc
