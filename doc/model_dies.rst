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
     - 21 to 21
   * - Trim residual (dB), mean
     - -0.00
     - 0.11
     - 0.06
   * - Trim residual (dB), sigma
     - 0.86
     - 0.16
     - 0.16
   * - Trim residual (dB), worst
     - -1.62
     - 0.60
     - 0.54
   * - Centre frequency (MHz), mean
     - 6.4017
     - 6.3946
     - 6.3977
   * - Centre frequency (MHz), sigma
     - 0.0452
     - 0.0095
     - 0.0095
   * - Centre frequency (MHz), worst
     - 6.4917
     - 6.3643
     - 6.3674
   * - Centre error (%), worst
     - 1.43
     - -0.56
     - -0.51
   * - Dies with the centre outside 6.208 to 6.592 MHz
     - 0
     - 0
     - 0
   * - Passband ripple (dB), mean
     - 0.474
     - 0.568
     - 0.490
   * - Passband ripple (dB), sigma
     - 0.044
     - 0.055
     - 0.031
   * - Passband ripple (dB), worst
     - 0.671
     - 0.765
     - 0.601
   * - Dies with ripple above 1.5 dB
     - 0
     - 0
     - 0
   * - Image rejection (dB), mean
     - 53.6
     - 53.6
     - 53.6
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
