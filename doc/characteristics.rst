.. Written by doc/results.py (make results) from the sign-off run; do not edit.

.. list-table:: Characteristics from ``signoff run signoff/kirqtrimfilter.toml`` at commit 5dbe373, 2026-12-23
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
     - 6.416
     - 6.416
     - 6.444
     - 6.208 to 6.592
     - MHz
     - every leaf block extracted, integrators and top level schematic
   * - Passband ripple, 5.4 to 7.4 MHz, after trim
     - tt, slow_cold, fast_hot
     - 0.4496
     - 0.4496
     - 0.5919
     - at most 1.5
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Image rejection over the passband, after trim
     - tt, slow_cold, fast_hot
     - 59.99
     - 60.79
     - 60.83
     - at least 30
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Image rejection over the passband, mismatch samples
     - tt, 20 mismatch samples
     - 46.45
     - 54.36
     - 60.44
     - at least 30
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Differential supply rejection over the passband, after trim
     - tt, slow_cold, fast_hot
     - 82.35
     - 84.34
     - 84.34
     - at least 35
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Differential supply rejection over the passband, mismatch samples
     - tt, 20 mismatch samples
     - 40.28
     - 44.11
     - 51.27
     - at least 35
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Supply current after trim
     - tt
     - 10.54
     - 10.54
     - 10.54
     - at most 12
     - mA
     - every leaf block extracted, integrators and top level schematic
   * - Input-referred noise density at 6.4 MHz, from .noise
     - tt, slow_cold, fast_hot
     - 106.6
     - 115.9
     - 136.5
     - at most 30 (stretch)
     - nV/rtHz
     - every leaf block extracted, integrators and top level schematic
   * - Wanted against image tone after start-up trim, typical corner
     - tt
     - 65.49
     - 65.49
     - 65.49
     - at least 30
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Wanted against image tone after start-up trim
     - tt, slow_cold, fast_hot
     - 65.24
     - 65.49
     - 65.49
     - at least 30
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Differential loop phase margin of each op-amp in its integrator, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 58.68
     - 62.24
     - 68.66
     - at least 55
     - deg
     - every leaf block extracted, integrators and top level schematic
   * - Common-mode loop phase margin of each op-amp in its integrator, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 63.21
     - 66.18
     - 66.18
     - at least 45
     - deg
     - every leaf block extracted, integrators and top level schematic
   * - Start-up time of each constant-gm bias, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 0.2915
     - 0.3829
     - 0.9188
     - at most 10
     - us
     - every leaf block extracted, integrators and top level schematic
   * - Model against transistor passband gain, 5.4 to 7.4 MHz
     - one run
     - 0.1633
     - 0.1715
     - 0.3524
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
     - 14.82
     - 15.89
     - 15.89
     - at least 10
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Common-mode loop gain margin of each op-amp in its integrator, to 5 GHz, codes 0 and 31
     - tt, slow_cold, fast_hot
     - 15.49
     - 18.95
     - 20.27
     - at least 10
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Recovery from an in-band burst at 0 dB and an image burst at +18 dB
     - tt, slow_cold, fast_hot
     - 1.689
     - 1.695
     - 1.707
     - at most 5
     - us
     - every leaf block extracted, integrators and top level schematic
   * - Worst error of the three gain steps against 6.02 dB, at 6.4 MHz
     - tt, slow_cold, fast_hot
     - 0.0458
     - 0.0458
     - 0.1138
     - at most 0.3
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Worst centre frequency error over the four gain steps
     - tt, slow_cold, fast_hot
     - 0.2557
     - 0.2557
     - 0.8728
     - at most 3
     - %
     - every leaf block extracted, integrators and top level schematic
   * - Worst passband ripple over the four gain steps
     - tt, slow_cold, fast_hot
     - 0.4496
     - 0.4496
     - 0.5919
     - at most 1.5
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Worst image rejection over the four gain steps
     - tt, slow_cold, fast_hot
     - 59.99
     - 60.64
     - 60.64
     - at least 30
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Input-referred noise at 6.4 MHz at the +18 dB step, from .noise
     - tt, slow_cold, fast_hot
     - 15.71
     - 17.71
     - 21.07
     - at most 30
     - nV/rtHz
     - every leaf block extracted, integrators and top level schematic
   * - IM3 against one tone, two tones at 0.6 V peak-to-peak differential output, mid-band and upper band edge, every gain step
     - tt, slow_cold, fast_hot
     - -64.82
     - -63.59
     - -61.59
     - at most -60
     - dBc
     - every leaf block extracted, integrators and top level schematic

.. list-table:: Other figures of ``signoff run signoff/kirqtrimfilter.toml`` at commit 5dbe373, 2026-12-23
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - Source
   * - Trim code kept
     - 10
     - 2
     - 20
     - -
     - every leaf block extracted, integrators and top level schematic
   * - Passband gain at 6.4 MHz, after trim
     - -1.06
     - -1.851
     - -1.007
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Passband tilt, gain at 7.4 MHz less gain at 5.4 MHz
     - 0.1786
     - -0.1278
     - 0.3605
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - Gain of the +6.0 MHz tone after the co-simulated trim
     - -1.351
     - -2.033
     - -1.4
     - dB
     - every leaf block extracted, integrators and top level schematic
   * - out_i during the in-band overload burst, peak-to-peak differential
     - 3.081
     - 2.574
     - 3.183
     - V
     - every leaf block extracted, integrators and top level schematic
   * - I1 during the image burst at +18 dB, peak-to-peak differential
     - 3.39
     - 3.079
     - 3.624
     - V
     - every leaf block extracted, integrators and top level schematic
   * - wt of the I1 op-amp in place, at the kept code
     - 241.2
     - 235.9
     - 248
     - MHz
     - model bench, from block benches
   * - wt of the I2 op-amp in place, at the kept code
     - 233.9
     - 230
     - 239.4
     - MHz
     - model bench, from block benches
   * - wt of the I3 op-amp in place, at the kept code
     - 207.3
     - 203.4
     - 211.4
     - MHz
     - model bench, from block benches
   * - Excess phase of the I1 op-amp at 6.4 MHz
     - 3.075
     - 2.488
     - 3.412
     - deg
     - model bench, from block benches
   * - Excess phase of the I3 op-amp at 6.4 MHz
     - 7.225
     - 6.531
     - 7.337
     - deg
     - model bench, from block benches
   * - Rc of I1 over the Rc that clears its s^2 term
     - 0.9984
     - 1.113
     - 0.9438
     - -
     - model bench, from block benches
   * - Rc of I3 over the Rc that clears its s^2 term
     - 0.9989
     - 1.106
     - 0.9449
     - -
     - model bench, from block benches
   * - Passband ripple of the trimmed model
     - 0.4709
     - 0.6516
     - 0.5093
     - dB
     - model bench, from block benches
   * - Input-referred noise at 6.4 MHz, model
     - 116.9
     - 104.9
     - 137.5
     - nV/rtHz
     - model bench, from block benches
