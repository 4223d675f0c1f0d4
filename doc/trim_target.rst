.. Written by benches/trim_target.py (make trim-target) at a65b40c; do not edit.

.. list-table:: Tone ratio of the model filter at a 6.4 MHz centre, from make trim-target
   :header-rows: 1

   * - corner
     - code
     - ratio_at_6.4MHz_db
     - prototype_db
   * - tt
     - 11
     - 13.015
     - 13.807
   * - slow_cold
     - 3
     - 12.688
     - 13.807
   * - fast_hot
     - 21
     - 13.012
     - 13.807
