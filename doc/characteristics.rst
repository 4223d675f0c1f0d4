.. Written by doc/results.py (make results) from the sign-off run; do not edit.

.. list-table:: Characteristics from ``signoff run signoff/kirqtrimfilter.toml`` at commit a559dcb, 2026-12-23
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Centre frequency after trim
     - tt, slow_cold, fast_hot
     - 6.375
     - 6.441
     - 6.441
     - 6.208 to 6.592
     - MHz
     - every leaf block extracted, integrators and top level schematic
   * - Passband ripple, 5.4 to 7.4 MHz, after trim
     - tt, slow_cold, fast_hot
     - 0.4716
     - 0.4716
     - 0.6428
     - at most 1.5
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Image rejection over the passband, after trim
     - tt, slow_cold, fast_hot
     - 60.68
     - 61.05
     - 61.07
     - at least 30
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Image rejection over the passband, mismatch samples
     - tt, 20 mismatch samples
     - 41.86
     - 52.46
     - 60.77
     - at least 30
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Differential supply rejection over the passband, after trim
     - tt, slow_cold, fast_hot
     - 67.32
     - 68.37
     - 68.39
     - at least 35
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Differential supply rejection over the passband, mismatch samples
     - tt, 20 mismatch samples
     - 40.61
     - 50.05
     - 60.64
     - at least 35
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Supply current after trim
     - tt
     - 10.52
     - 10.52
     - 10.52
     - at most 12
     - mA
     - every leaf block extracted, integrators and top level schematic
   * - Input-referred noise density at 6.4 MHz, from .noise
     - tt, slow_cold, fast_hot
     - 104.3
     - 113.6
     - 134.3
     - at most 30 (stretch)
     - nV/rtHz
     - every leaf block extracted, integrators and top level schematic
   * - Wanted against image tone after start-up trim, typical corner
     - tt
     - 65.83
     - 65.83
     - 65.83
     - at least 30
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Wanted against image tone after start-up trim
     - tt, slow_cold, fast_hot
     - 65.41
     - 65.83
     - 65.83
     - at least 30
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Differential loop phase margin of each op-amp in its integrator, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 58.16
     - 61.65
     - 67.02
     - at least 55
     - deg
     - every leaf block extracted, integrators and top level schematic
   * - Common-mode loop phase margin of each op-amp in its integrator, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 60.91
     - 61.51
     - 61.69
     - at least 45
     - deg
     - every leaf block extracted, integrators and top level schematic
   * - Start-up time of each constant-gm bias, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 0.3884
     - 0.3884
     - 4.066
     - at most 10
     - us
     - every leaf block extracted, integrators and top level schematic
   * - Model against transistor passband gain, 5.4 to 7.4 MHz
     - one run
     - 0.1258
     - 0.1258
     - 0.2885
     - at most 0.5
     - dB
     - model against the transistors
   * - Self-checking bench of the trim logic against its model
     - one run
     - 0
     - 0
     - 0
     - at most 0
     - -
     - RTL in Icarus
   * - Unknown outputs after reset, in Icarus
     - one run
     - 0
     - 0
     - 0
     - at most 0
     - -
     - RTL in Icarus
   * - Worst setup slack of the trim logic, slow and fast
     - one run
     - 7.539
     - 7.539
     - 7.539
     - at least 0
     - ns
     - routed trim_ctrl, OpenROAD
   * - Worst hold slack of the trim logic, slow and fast
     - one run
     - 0.1327
     - 0.1327
     - 0.1327
     - at least 0
     - ns
     - routed trim_ctrl, OpenROAD
   * - Routing, DRC and antenna violations and unrouted nets of the trim logic
     - one run
     - 0
     - 0
     - 0
     - at most 0
     - -
     - routed trim_ctrl, OpenROAD
   * - Differential loop gain margin of each op-amp in its integrator, to 5 GHz, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 14.52
     - 14.52
     - 14.65
     - at least 10
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Common-mode loop gain margin of each op-amp in its integrator, to 5 GHz, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 13.81
     - 15.55
     - 16.62
     - at least 10
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Recovery from an in-band burst at 0 dB and an image burst at +18 dB
     - tt, slow_cold, fast_hot
     - 1.689
     - 1.715
     - 1.715
     - at most 5
     - us
     - every leaf block extracted, integrators and top level schematic
   * - Differential supply rejection over the passband, 60 mismatch samples at slow_cold
     - tt, 60 mismatch samples
     - 38.5
     - 47.99
     - 60.64
     - at least 35
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Worst error of the three gain steps against 6.02 dB, at 6.4 MHz
     - tt, slow_cold, fast_hot
     - 0.03401
     - 0.03401
     - 0.1286
     - at most 0.3
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Worst centre frequency error over the four gain steps
     - tt, slow_cold, fast_hot
     - 0.4878
     - 0.6408
     - 0.6408
     - at most 3
     - %
     - every leaf block extracted, integrators and top level schematic
   * - Worst passband ripple over the four gain steps
     - tt, slow_cold, fast_hot
     - 0.4728
     - 0.4728
     - 0.6428
     - at most 1.5
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Worst image rejection over the four gain steps
     - tt, slow_cold, fast_hot
     - 60.58
     - 60.96
     - 60.98
     - at least 30
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Input-referred noise at 6.4 MHz at the +18 dB step, from .noise
     - tt, slow_cold, fast_hot
     - 15.31
     - 17.2
     - 20.54
     - at most 30
     - nV/rtHz
     - every leaf block extracted, integrators and top level schematic
   * - IM3 against one tone, two tones at 0.6 V peak-to-peak differential output, mid-band and upper band edge, every gain step
     - tt, slow_cold, fast_hot
     - -65.54
     - -64.93
     - -64.69
     - at most -60
     - dBc
     - every leaf block extracted, integrators and top level schematic

.. list-table:: Other figures of ``signoff run signoff/kirqtrimfilter.toml`` at commit a559dcb, 2026-12-23
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Source
   * - Trim code kept
     - 11
     - 3
     - 22
     - -
     - every leaf block extracted, integrators and top level schematic
   * - Passband gain at 6.4 MHz, after trim
     - -0.9593
     - -1.693
     - -0.9313
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Passband tilt, gain at 7.4 MHz less gain at 5.4 MHz
     - 0.03176
     - -0.3393
     - 0.1013
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Gain of the +6.0 MHz tone after the co-simulated trim
     - -1.249
     - -1.829
     - -1.241
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - out_i during the in-band overload burst, peak-to-peak differential
     - 3.21
     - 2.732
     - 3.351
     - V
     - every leaf block extracted, integrators and top level schematic
   * - I1 during the image burst at +18 dB, peak-to-peak differential
     - 3.408
     - 3.087
     - 3.641
     - V
     - every leaf block extracted, integrators and top level schematic
   * - wt of the I1 op-amp in place, at the kept code
     - 245.5
     - 237.2
     - 250.3
     - MHz
     - model bench, from block benches
   * - wt of the I2 op-amp in place, at the kept code
     - 239.2
     - 232.1
     - 242.9
     - MHz
     - model bench, from block benches
   * - wt of the I3 op-amp in place, at the kept code
     - 220.1
     - 213.8
     - 222
     - MHz
     - model bench, from block benches
   * - Excess phase of the I1 op-amp at 6.4 MHz
     - 2.982
     - 2.448
     - 3.363
     - deg
     - model bench, from block benches
   * - Excess phase of the I3 op-amp at 6.4 MHz
     - 7.829
     - 7.253
     - 7.901
     - deg
     - model bench, from block benches
   * - Rc of I1 over the Rc that clears its s^2 term
     - 1.039
     - 1.164
     - 0.9932
     - -
     - model bench, from block benches
   * - Rc of I3 over the Rc that clears its s^2 term
     - 1.074
     - 1.193
     - 1.026
     - -
     - model bench, from block benches
   * - Passband ripple of the trimmed model
     - 0.517
     - 0.7025
     - 0.4545
     - dB
     - model bench, from block benches
   * - Input-referred noise at 6.4 MHz, model
     - 114.4
     - 103.2
     - 135.3
     - nV/rtHz
     - model bench, from block benches
