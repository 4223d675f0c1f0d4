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
     - 6.5835
     - +2.87
     - 0.704
     - 12
     - 6.4269
     - +0.42
     - 0.524
   * - 0
     - 11
     - 6.4831
     - +1.30
     - 0.493
     - 12
     - 6.3289
     - -1.11
     - 0.644
   * - 27
     - 11
     - 6.4038
     - +0.06
     - 0.492
     - 11
     - 6.4038
     - +0.06
     - 0.492
   * - 50
     - 11
     - 6.3295
     - -1.10
     - 0.491
     - 11
     - 6.3295
     - -1.10
     - 0.491
   * - 85
     - 11
     - 6.2048
     - -3.05
     - 1.291
     - 10
     - 6.3477
     - -0.82
     - 0.608
   * - 125
     - 11
     - 6.0475
     - -5.51
     - 3.736
     - 9
     - 6.3461
     - -0.84
     - 0.618

With the code held, a line fitted over -40 to 125 C gives a centre drift of -0.0510% per degree, so the centre error of the held code reaches 1% after a change of 20 C.
