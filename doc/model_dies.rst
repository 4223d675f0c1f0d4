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
     - 3 to 22
     - 3 to 3
     - 21 to 22
   * - Trim residual (dB), mean
     - 0.07
     - 0.07
     - -0.19
   * - Trim residual (dB), sigma
     - 0.84
     - 0.14
     - 0.99
   * - Trim residual (dB), worst
     - 1.68
     - 0.50
     - 1.14
   * - Centre frequency (MHz), mean
     - 6.3892
     - 6.3783
     - 6.4119
   * - Centre frequency (MHz), sigma
     - 0.0445
     - 0.0094
     - 0.0511
   * - Centre frequency (MHz), worst
     - 6.2982
     - 6.3492
     - 6.4711
   * - Centre error (%), worst
     - -1.59
     - -0.79
     - 1.11
   * - Dies with the centre outside 6.208 to 6.592 MHz
     - 0
     - 0
     - 0
   * - Passband ripple (dB), mean
     - 0.552
     - 0.719
     - 0.489
   * - Passband ripple (dB), sigma
     - 0.097
     - 0.046
     - 0.028
   * - Passband ripple (dB), worst
     - 0.959
     - 0.868
     - 0.592
   * - Dies with ripple above 1.5 dB
     - 0
     - 0
     - 0
   * - Image rejection (dB), mean
     - 53.8
     - 53.7
     - 53.8
   * - Image rejection (dB), worst
     - 44.0
     - 44.1
     - 44.0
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
