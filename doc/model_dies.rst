.. Written by benches/model_records.py (make model-records); do not edit.

Each die draws the mismatch of ``doc/model_mismatch.rst``, and at tt also the global spread of the passives. It is trimmed by the start-up search, and its response is taken over 4 to 9 MHz in 201 points. The bound on the failure rate is the one-sided Clopper-Pearson bound on the dies that fail.

.. list-table:: Trim and response of 1000 model dies at each corner, from the error model (make model-records)
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Dies
     - 1000
     - 1000
     - 1000
   * - Failed trims
     - 0
     - 0
     - 0
   * - Failed responses after trim
     - 0
     - 0
     - 0
   * - Kept code
     - 3 to 21
     - 3 to 3
     - 21 to 21
   * - Trim residual (dB), mean
     - 0.03
     - 0.04
     - 0.53
   * - Trim residual (dB), sigma
     - 0.86
     - 0.14
     - 0.14
   * - Trim residual (dB), worst
     - -1.68
     - 0.45
     - 0.93
   * - Centre frequency (MHz), mean
     - 6.3963
     - 6.3915
     - 6.3722
   * - Centre frequency (MHz), sigma
     - 0.0458
     - 0.0075
     - 0.0074
   * - Centre frequency (MHz), worst
     - 6.3127
     - 6.3672
     - 6.3484
   * - Centre error (%), worst
     - -1.36
     - -0.51
     - -0.81
   * - Dies with the centre outside 6.208 to 6.592 MHz
     - 0
     - 0
     - 0
   * - Passband ripple (dB), mean
     - 0.505
     - 0.504
     - 0.503
   * - Passband ripple (dB), sigma
     - 0.054
     - 0.050
     - 0.049
   * - Passband ripple (dB), worst
     - 0.739
     - 0.680
     - 0.676
   * - Dies with ripple above 1.5 dB
     - 0
     - 0
     - 0
   * - Image rejection (dB), mean
     - 53.6
     - 53.5
     - 53.5
   * - Image rejection (dB), worst
     - 44.2
     - 44.2
     - 44.2
   * - Dies with image rejection below 30 dB
     - 0
     - 0
     - 0
   * - Dies failing the trim or any limit
     - 0
     - 0
     - 0
   * - Failure rate, upper bound at 95% confidence (%)
     - 0.30
     - 0.30
     - 0.30

Every model die passed its trim, and every response gave its figures.
