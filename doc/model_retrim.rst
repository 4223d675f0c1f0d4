.. Written by benches/model_records.py (make model-records); do not edit.

.. list-table:: Code trimmed at 27 C and held across temperature, tt and 1.8 V, against a retrim at each temperature, from the error model (make model-records)
   :header-rows: 1

   * - Temperature (C)
     - Held code
     - Held fc (MHz)
     - Held centre error (%)
     - Held ripple (dB)
     - Retrimmed code
     - Retrimmed fc (MHz)
     - Retrimmed centre error (%)
     - Retrimmed ripple (dB)
   * - -40
     - 11
     - 6.5476
     - +2.31
     - 0.620
     - 12
     - 6.3919
     - -0.13
     - 0.508
   * - 0
     - 11
     - 6.4467
     - +0.73
     - 0.502
     - 11
     - 6.4467
     - +0.73
     - 0.502
   * - 27
     - 11
     - 6.3670
     - -0.52
     - 0.500
     - 11
     - 6.3670
     - -0.52
     - 0.500
   * - 50
     - 11
     - 6.2922
     - -1.68
     - 0.666
     - 10
     - 6.4490
     - +0.77
     - 0.499
   * - 85
     - 11
     - 6.1669
     - -3.64
     - 1.772
     - 10
     - 6.3205
     - -1.24
     - 0.557
   * - 125
     - 11
     - 6.0086
     - -6.12
     - 4.540
     - 8
     - 6.4812
     - +1.27
     - 0.533

With the code held, a line fitted over -40 to 125 C gives a centre drift of -0.0512% per degree, so the centre error of the held code reaches 1% after a change of 20 C.
