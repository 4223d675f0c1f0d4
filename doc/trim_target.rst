.. Written by benches/trim_target.py (make trim-target) at e0925bd; do not edit.

.. list-table:: Tone ratio of the model filter at a 6.4 MHz centre, from make trim-target
   :header-rows: 1

   * - corner
     - code
     - ratio_at_6.4MHz_db
     - prototype_db
   * - tt
     - 11
     - 12.991
     - 13.807
   * - slow_cold
     - 3
     - 12.882
     - 13.807
   * - fast_hot
     - 21
     - 13.028
     - 13.807
