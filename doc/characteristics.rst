.. Written by doc/results.py (make results) from the sign-off run; do not edit.

.. list-table:: Characteristics from ``signoff run signoff/kirqtrimfilter.toml`` at commit 278ffd1, 2026-12-23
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
     - 6.351
     - 6.416
     - 6.416
     - 6.208 to 6.592
     - MHz
     - every leaf block extracted, integrators and top level schematic
   * - Passband ripple, 5.4 to 7.4 MHz, after trim
     - tt, slow_cold, fast_hot
     - 0.4469
     - 0.4469
     - 0.6461
     - at most 1.5
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Image rejection over the passband, after trim
     - tt, slow_cold, fast_hot
     - 60.38
     - 60.79
     - 60.82
     - at least 30
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Image rejection over the passband, mismatch samples
     - tt, 20 mismatch samples
     - 46.36
     - 54.33
     - 60.29
     - at least 30
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Differential supply rejection over the passband, after trim
     - tt, slow_cold, fast_hot
     - 81.86
     - 83.85
     - 83.85
     - at least 35
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Differential supply rejection over the passband, mismatch samples
     - tt, 20 mismatch samples
     - 39.99
     - 43.6
     - 52.16
     - at least 35
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Supply current after trim
     - tt
     - 10.49
     - 10.49
     - 10.49
     - at most 12
     - mA
     - every leaf block extracted, integrators and top level schematic
   * - Input-referred noise density at 6.4 MHz, from .noise
     - tt, slow_cold, fast_hot
     - 108.1
     - 117.2
     - 139.1
     - at most 30 (stretch)
     - nV/rtHz
     - every leaf block extracted, integrators and top level schematic
   * - Wanted against image tone after start-up trim, typical corner
     - tt
     - 65.51
     - 65.51
     - 65.51
     - at least 30
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Wanted against image tone after start-up trim
     - tt, slow_cold, fast_hot
     - 65.27
     - 65.51
     - 65.51
     - at least 30
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Differential loop phase margin of each op-amp in its integrator, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 58.66
     - 60.71
     - 68.66
     - at least 55
     - deg
     - every leaf block extracted, integrators and top level schematic
   * - Common-mode loop phase margin of each op-amp in its integrator, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 63.26
     - 66.23
     - 66.23
     - at least 45
     - deg
     - every leaf block extracted, integrators and top level schematic
   * - Start-up time of each constant-gm bias, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 0.292
     - 0.3818
     - 0.9186
     - at most 10
     - us
     - every leaf block extracted, integrators and top level schematic
   * - Model against transistor passband gain, 5.4 to 7.4 MHz
     - one run
     - 0.1562
     - 0.1718
     - 0.3302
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
     - 14.81
     - 14.85
     - 14.96
     - at least 10
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Common-mode loop gain margin of each op-amp in its integrator, to 5 GHz, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 15.5
     - 18.99
     - 20.34
     - at least 10
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Recovery from an in-band burst at 0 dB and an image burst at +18 dB
     - tt, slow_cold, fast_hot
     - 1.675
     - 1.694
     - 1.694
     - at most 5
     - us
     - every leaf block extracted, integrators and top level schematic
   * - Worst error of the three gain steps against 6.02 dB, at 6.4 MHz
     - tt, slow_cold, fast_hot
     - 0.04561
     - 0.04561
     - 0.1284
     - at most 0.3
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Worst centre frequency error over the four gain steps
     - tt, slow_cold, fast_hot
     - 0.1517
     - 0.2434
     - 1.042
     - at most 3
     - %
     - every leaf block extracted, integrators and top level schematic
   * - Worst passband ripple over the four gain steps
     - tt, slow_cold, fast_hot
     - 0.4469
     - 0.4469
     - 0.6461
     - at most 1.5
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Worst image rejection over the four gain steps
     - tt, slow_cold, fast_hot
     - 60.25
     - 60.64
     - 60.64
     - at least 30
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Input-referred noise at 6.4 MHz at the +18 dB step, from .noise
     - tt, slow_cold, fast_hot
     - 15.91
     - 17.88
     - 21.43
     - at most 30
     - nV/rtHz
     - every leaf block extracted, integrators and top level schematic
   * - IM3 against one tone, two tones at 0.6 V peak-to-peak differential output, mid-band and upper band edge, every gain step
     - tt, slow_cold, fast_hot
     - -64.31
     - -63.53
     - -61.36
     - at most -60
     - dBc
     - every leaf block extracted, integrators and top level schematic

.. list-table:: Other figures of ``signoff run signoff/kirqtrimfilter.toml`` at commit 278ffd1, 2026-12-23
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
     - -1.073
     - -1.918
     - -1.035
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Passband tilt, gain at 7.4 MHz less gain at 5.4 MHz
     - 0.1642
     - -0.2939
     - 0.1832
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Gain of the +6.0 MHz tone after the co-simulated trim
     - -1.342
     - -2.023
     - -1.424
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - out_i during the in-band overload burst, peak-to-peak differential
     - 3.083
     - 2.596
     - 3.24
     - V
     - every leaf block extracted, integrators and top level schematic
   * - I1 during the image burst at +18 dB, peak-to-peak differential
     - 3.388
     - 3.075
     - 3.614
     - V
     - every leaf block extracted, integrators and top level schematic
   * - wt of the I1 op-amp in place, at the kept code
     - 237.4
     - 230.8
     - 245.4
     - MHz
     - model bench, from block benches
   * - wt of the I2 op-amp in place, at the kept code
     - 230.3
     - 225
     - 237
     - MHz
     - model bench, from block benches
   * - wt of the I3 op-amp in place, at the kept code
     - 204.5
     - 199.4
     - 209.5
     - MHz
     - model bench, from block benches
   * - Excess phase of the I1 op-amp at 6.4 MHz
     - 2.941
     - 2.39
     - 3.27
     - deg
     - model bench, from block benches
   * - Excess phase of the I3 op-amp at 6.4 MHz
     - 7.17
     - 6.515
     - 7.272
     - deg
     - model bench, from block benches
   * - Rc of I1 over the Rc that clears its s^2 term
     - 1.004
     - 1.131
     - 0.9548
     - -
     - model bench, from block benches
   * - Rc of I3 over the Rc that clears its s^2 term
     - 1.003
     - 1.12
     - 0.9547
     - -
     - model bench, from block benches
   * - Passband ripple of the trimmed model
     - 0.4918
     - 0.7164
     - 0.4829
     - dB
     - model bench, from block benches
   * - Input-referred noise at 6.4 MHz, model
     - 118.1
     - 106.6
     - 139
     - nV/rtHz
     - model bench, from block benches
