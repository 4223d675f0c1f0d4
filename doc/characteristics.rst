.. Written by doc/results.py (make results) from the sign-off run; do not edit.

.. list-table:: Characteristics from ``signoff run signoff/kirqtrimfilter.toml`` at commit 82ab003, 2026-12-22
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
     - 6.375
     - 6.4
     - 6.208 to 6.592
     - MHz
     - extracted opamp and bias_tuned, other blocks schematic
   * - Passband ripple, 5.4 to 7.4 MHz, after trim
     - tt, slow_cold, fast_hot
     - 0.4582
     - 0.4582
     - 0.4645
     - at most 1.5
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Image rejection over the passband, after trim
     - tt, slow_cold, fast_hot
     - 60.53
     - 60.7
     - 60.7
     - at least 30
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Image rejection over the passband, mismatch samples
     - tt, 20 mismatch samples
     - 46.04
     - 53.3
     - 60.44
     - at least 30
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Differential supply rejection over the passband, after trim
     - tt, slow_cold, fast_hot
     - 85.23
     - 88.63
     - 94.08
     - at least 35
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Differential supply rejection over the passband, mismatch samples
     - tt, 20 mismatch samples
     - 44.04
     - 48.26
     - 54.26
     - at least 35
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Supply current after trim
     - tt
     - 7.464
     - 7.464
     - 7.464
     - at most 12
     - mA
     - extracted opamp and bias_tuned, other blocks schematic
   * - Input-referred noise density at 6.4 MHz, from .noise
     - tt, slow_cold, fast_hot
     - 90.15
     - 102.5
     - 120.5
     - at most 30 (stretch)
     - nV/rtHz
     - extracted opamp and bias_tuned, other blocks schematic
   * - Wanted against image tone after start-up trim, typical corner
     - tt
     - 64.94
     - 64.94
     - 64.94
     - at least 30
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Wanted against image tone after start-up trim
     - tt, slow_cold, fast_hot
     - 64.75
     - 64.94
     - 64.97
     - at least 30
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Differential loop phase margin of each op-amp in its integrator, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 60.36
     - 63.08
     - 66.24
     - at least 55
     - deg
     - extracted opamp and bias_tuned, other blocks schematic
   * - Common-mode loop phase margin of each op-amp in its integrator, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 61.3
     - 63.54
     - 63.54
     - at least 45
     - deg
     - extracted opamp and bias_tuned, other blocks schematic
   * - Start-up time of each constant-gm bias, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 0.2031
     - 0.2739
     - 0.6259
     - at most 10
     - us
     - extracted opamp and bias_tuned, other blocks schematic
   * - Model against transistor passband gain, 5.4 to 7.4 MHz
     - one run
     - 0.08004
     - 0.1516
     - 0.294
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
     - 7.528
     - 7.528
     - 7.528
     - at least 0
     - ns
     - routed trim_ctrl, OpenROAD
   * - Worst hold slack of the trim logic, slow and fast
     - one run
     - 0.1945
     - 0.1945
     - 0.1945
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
     - 12.42
     - 13.99
     - 14.96
     - at least 10
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Common-mode loop gain margin of each op-amp in its integrator, to 5 GHz, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 13.26
     - 16.23
     - 17.6
     - at least 10
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Recovery from an in-band overload burst, 0 dB
     - tt, slow_cold, fast_hot
     - 1.644
     - 1.657
     - 1.668
     - at most 5
     - us
     - extracted opamp and bias_tuned, other blocks schematic

.. list-table:: Other figures of ``signoff run signoff/kirqtrimfilter.toml`` at commit 82ab003, 2026-12-22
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
     - 21
     - -
     - extracted opamp and bias_tuned, other blocks schematic
   * - Passband gain at 6.4 MHz, after trim
     - -1.348
     - -1.493
     - -1.367
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Passband tilt, gain at 7.4 MHz less gain at 5.4 MHz
     - 0.05492
     - -0.01036
     - 0.1299
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - Gain of the +6.0 MHz tone after the co-simulated trim
     - -1.525
     - -1.699
     - -1.537
     - dB
     - extracted opamp and bias_tuned, other blocks schematic
   * - out_i during the overload burst, peak-to-peak differential
     - 2.307
     - 2.153
     - 2.454
     - V
     - extracted opamp and bias_tuned, other blocks schematic
   * - wt of the I1 op-amp in place, at the kept code
     - 225.3
     - 220.5
     - 231.1
     - MHz
     - model bench, from block benches
   * - wt of the I2 op-amp in place, at the kept code
     - 238.2
     - 231.7
     - 246.3
     - MHz
     - model bench, from block benches
   * - wt of the I3 op-amp in place, at the kept code
     - 183.8
     - 180.9
     - 185.5
     - MHz
     - model bench, from block benches
   * - Excess phase of the I1 op-amp at 6.4 MHz
     - 4.61
     - 4.1
     - 4.823
     - deg
     - model bench, from block benches
   * - Excess phase of the I3 op-amp at 6.4 MHz
     - 9.36
     - 8.847
     - 9.147
     - deg
     - model bench, from block benches
   * - Rc of I1 over the Rc that clears its s^2 term
     - 0.9952
     - 1.039
     - 0.9589
     - -
     - model bench, from block benches
   * - Rc of I3 over the Rc that clears its s^2 term
     - 0.9962
     - 1.038
     - 0.9561
     - -
     - model bench, from block benches
   * - Passband ripple of the trimmed model
     - 0.5004
     - 0.5033
     - 0.5032
     - dB
     - model bench, from block benches
   * - Input-referred noise at 6.4 MHz, model
     - 102.7
     - 90.04
     - 121
     - nV/rtHz
     - model bench, from block benches
