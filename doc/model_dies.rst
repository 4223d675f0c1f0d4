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
     - 2 to 21
     - 2 to 2
     - 20 to 20
   * - Trim residual (dB), mean
     - 0.04
     - -0.79
     - -0.60
   * - Trim residual (dB), sigma
     - 0.89
     - 0.14
     - 0.14
   * - Trim residual (dB), worst
     - 1.88
     - -1.21
     - -1.06
   * - Centre frequency (MHz), mean
     - 6.4009
     - 6.4269
     - 6.4346
   * - Centre frequency (MHz), sigma
     - 0.0460
     - 0.0094
     - 0.0095
   * - Centre frequency (MHz), worst
     - 6.3010
     - 6.4569
     - 6.4652
   * - Centre error (%), worst
     - -1.55
     - 0.89
     - 1.02
   * - Dies with the centre outside 6.208 to 6.592 MHz
     - 0
     - 0
     - 0
   * - Passband ripple (dB), mean
     - 0.491
     - 0.656
     - 0.511
   * - Passband ripple (dB), sigma
     - 0.051
     - 0.043
     - 0.031
   * - Passband ripple (dB), worst
     - 0.803
     - 0.807
     - 0.621
   * - Dies with ripple above 1.5 dB
     - 0
     - 0
     - 0
   * - Image rejection (dB), mean
     - 53.9
     - 53.7
     - 53.9
   * - Image rejection (dB), worst
     - 44.0
     - 44.0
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
