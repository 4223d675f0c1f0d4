.. Written by benches/model_records.py (make model-records); do not edit.

Each die draws the mismatch of ``doc/model_mismatch.rst``, and at tt also the global spread of the passives. It is trimmed by the start-up search, and its response is taken over 4 to 9 MHz in 201 points.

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
     - 0.02
     - -0.39
     - 0.17
   * - Trim residual (dB), sigma
     - 0.90
     - 0.15
     - 0.15
   * - Trim residual (dB), worst
     - -1.76
     - -0.80
     - 0.61
   * - Centre frequency (MHz), mean
     - 6.4046
     - 6.4203
     - 6.4006
   * - Centre frequency (MHz), sigma
     - 0.0462
     - 0.0075
     - 0.0073
   * - Centre frequency (MHz), worst
     - 6.5000
     - 6.4432
     - 6.3771
   * - Centre error (%), worst
     - 1.56
     - 0.68
     - -0.36
   * - Dies with the centre outside 6.208 to 6.592 MHz
     - 0
     - 0
     - 0
   * - Passband ripple (dB), mean
     - 0.751
     - 0.666
     - 0.800
   * - Passband ripple (dB), sigma
     - 0.093
     - 0.062
     - 0.090
   * - Passband ripple (dB), worst
     - 1.092
     - 0.933
     - 1.095
   * - Dies with ripple above 1.5 dB
     - 0
     - 0
     - 0
   * - Image rejection (dB), mean
     - 53.8
     - 53.7
     - 53.7
   * - Image rejection (dB), worst
     - 44.2
     - 44.2
     - 44.2
   * - Dies with image rejection below 30 dB
     - 0
     - 0
     - 0

Every model die passed its trim, and every response gave its figures.
