.. Written by doc/results.py (make results) from the sign-off run; do not edit.

.. list-table:: Gain steps from ``signoff run signoff/kirqtrimfilter.toml`` at commit 8309766, 2026-12-22
   :header-rows: 1

   * - Parameter
     - Step
     - Min
     - Typ
     - Max
     - Unit
   * - Gain at 6.4 MHz
     - +0 dB
     - -1.742
     - -1.147
     - -1.075
     - dB
   * - Gain at 6.4 MHz
     - +6 dB
     - 4.297
     - 4.845
     - 4.901
     - dB
   * - Gain at 6.4 MHz
     - +12 dB
     - 10.36
     - 10.84
     - 10.86
     - dB
   * - Gain at 6.4 MHz
     - +18 dB
     - 16.44
     - 16.82
     - 16.82
     - dB
   * - Step from the step below
     - +6 dB
     - 5.977
     - 5.991
     - 6.039
     - dB
   * - Step from the step below
     - +12 dB
     - 5.958
     - 5.993
     - 6.067
     - dB
   * - Step from the step below
     - +18 dB
     - 5.905
     - 5.979
     - 6.079
     - dB
   * - Input resistance per side at 6.4 MHz
     - +0 dB
     - 17.05
     - 18.11
     - 19.52
     - kOhm
   * - Input resistance per side at 6.4 MHz
     - +6 dB
     - 9.053
     - 9.876
     - 11.12
     - kOhm
   * - Input resistance per side at 6.4 MHz
     - +12 dB
     - 4.545
     - 4.977
     - 5.659
     - kOhm
   * - Input resistance per side at 6.4 MHz
     - +18 dB
     - 2.204
     - 2.392
     - 2.717
     - kOhm
   * - Largest wanted input, 0.6 V at every integrator
     - +0 dB
     - 0.6
     - 0.6342
     - 0.6342
     - V pk-pk
   * - Largest wanted input, 0.6 V at every integrator
     - +6 dB
     - 0.3015
     - 0.3181
     - 0.3181
     - V pk-pk
   * - Largest wanted input, 0.6 V at every integrator
     - +12 dB
     - 0.1517
     - 0.1594
     - 0.1594
     - V pk-pk
   * - Largest wanted input, 0.6 V at every integrator
     - +18 dB
     - 0.07612
     - 0.07982
     - 0.07982
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +0 dB
     - 4.686
     - 4.694
     - 4.908
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +6 dB
     - 2.345
     - 2.347
     - 2.445
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +12 dB
     - 1.171
     - 1.171
     - 1.212
     - V pk-pk
   * - Largest image input, 0.6 V at every integrator
     - +18 dB
     - 0.5822
     - 0.5822
     - 0.5976
     - V pk-pk
   * - Input-referred noise at 6.4 MHz
     - +0 dB
     - 104.1
     - 113.8
     - 134.8
     - nV/rtHz
   * - Input-referred noise at 6.4 MHz
     - +6 dB
     - 53.35
     - 58.67
     - 69.56
     - nV/rtHz
   * - Input-referred noise at 6.4 MHz
     - +12 dB
     - 28.01
     - 31.12
     - 37
     - nV/rtHz
   * - Input-referred noise at 6.4 MHz
     - +18 dB
     - 15.51
     - 17.5
     - 20.93
     - nV/rtHz
   * - IM3, worst of mid-band and upper band edge
     - +0 dB
     - -66.22
     - -65.42
     - -61.05
     - dBc
   * - IM3, worst of mid-band and upper band edge
     - +6 dB
     - -66.16
     - -65.33
     - -61.26
     - dBc
   * - IM3, worst of mid-band and upper band edge
     - +12 dB
     - -65.89
     - -65.12
     - -61.18
     - dBc
   * - IM3, worst of mid-band and upper band edge
     - +18 dB
     - -65.43
     - -64.69
     - -60.85
     - dBc
