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
     - 10
     - 6.5842
     - +2.88
     - 0.706
     - 11
     - 6.4348
     - +0.54
     - 0.444
   * - 0
     - 10
     - 6.4837
     - +1.31
     - 0.472
     - 11
     - 6.3366
     - -0.99
     - 0.448
   * - 27
     - 10
     - 6.4044
     - +0.07
     - 0.471
     - 10
     - 6.4044
     - +0.07
     - 0.471
   * - 50
     - 10
     - 6.3300
     - -1.09
     - 0.483
     - 10
     - 6.3300
     - -1.09
     - 0.483
   * - 85
     - 10
     - 6.2054
     - -3.04
     - 1.285
     - 9
     - 6.3654
     - -0.54
     - 0.474
   * - 125
     - 10
     - 6.0481
     - -5.50
     - 3.725
     - 8
     - 6.3706
     - -0.46
     - 0.542

With the code held, a line fitted over -40 to 125 C gives a centre drift of -0.0510% per degree, so the centre error of the held code reaches 1% after a change of 20 C.
