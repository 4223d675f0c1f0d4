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
     - 6.5770
     - +2.76
     - 0.737
     - 12
     - 6.4204
     - +0.32
     - 0.690
   * - 0
     - 11
     - 6.4755
     - +1.18
     - 0.644
     - 11
     - 6.4755
     - +1.18
     - 0.644
   * - 27
     - 11
     - 6.3954
     - -0.07
     - 0.771
     - 11
     - 6.3954
     - -0.07
     - 0.771
   * - 50
     - 11
     - 6.3200
     - -1.25
     - 0.781
     - 10
     - 6.4776
     - +1.21
     - 0.657
   * - 85
     - 11
     - 6.1941
     - -3.22
     - 1.036
     - 10
     - 6.3485
     - -0.80
     - 0.787
   * - 125
     - 11
     - 6.0351
     - -5.70
     - 4.154
     - 9
     - 6.3434
     - -0.88
     - 0.781

With the code held, a line fitted over -40 to 125 C gives a centre drift of -0.0515% per degree, so the centre error of the held code reaches 1% after a change of 19 C.
