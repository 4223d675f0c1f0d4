=============
Design review
=============

The plan was reviewed before design work by reading and hand arithmetic, and a
second reading of the plan and the specification added four cases (D1 to D4).
Each finding below is kept with its failing case, its severity, the fix taken
and the bench, row or test that covers it. Where the covering part is not built
yet, the item stands in ``signoff/pending``.

1. Findings
===========

The findings of both readings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the 10 pF and 20 kOhm ADC load on the I3 outputs, the second pole
       falls under the loop crossover and the phase margin is 22 to 38 deg.
     - blocker
     - 250 Ohm Riso between each I3 output and its pin, outside the loop.
     - loop bench with the load on the pins (``phase_margin``,
       ``cm_phase_margin``)
   * - R2
     - 60 deg at N = 0 in the plan leaves about 49 deg at N = 0 and fast_hot,
       because wt rises as 1/c(N) while the second pole stays.
     - major
     - Op-amp sized at N = 0 and fast_hot. The Rc zero adds lead, so the
       margin is over 100 deg at every corner on the schematic.
     - loop bench at N = 0 and N = 31 at every corner (``phase_margin``)
   * - R3
     - Finite wt lowers every pole frequency by about 3.4%, so tt trims
       away from code 10 and res and cap high at 125 C runs out of range.
     - major
     - Capacitors drawn smaller by Gp/wt (5.09, 3.51 and 5.13 pF).
     - trim bench (``centre_frequency``, code 10 at tt)
   * - R4
     - A search that keeps the nearer of its last two probes can end a full
       step off and never reach code 0.
     - major
     - Every probe is kept, the code across the crossing is probed, and the
       bracketing code nearer the target wins.
     - ``tests/test_trim.py`` at RC factors 1.35, 1.2126, 0.802 and 0.66 and at
       both end codes
   * - R5
     - A first write within two clocks of cal_req is lost, and the search
       believes a code that was never applied.
     - major
     - The search reads the code back after every write and fails the trim on
       a difference.
     - ``tests/test_trim.py`` with a write that is not applied; the logic
       bench waits for trim_ctrl (pending)
   * - R6
     - Tail headroom is worst at 1.62 V, 125 C and N = 0, where a constant-gm
       bias raises every overdrive.
     - major
     - Pair overdrive plus tail saturation kept near 0.18 V at tt.
     - ``tail_margin_mv`` printed by the loop bench at N = 0 and N = 31
   * - R7
     - The whole run misses the CPU aim on two cores.
     - major
     - Idle transient in its own bench, mismatch samples on AC only, the
       circuit fault aimed at a row with no samples.
     - CPU time of every bench in the README, from a measured run
   * - R8
     - The noise budget left out the cross resistors.
     - minor
     - noise_nv defined as out_i noise over the wanted gain. The 30 nV/rtHz
       stretch row is out of reach with 20 kOhm input resistors and stays
       printed as unmet.
     - trim bench (``input_noise``, stretch)
   * - R9
     - Rx2 rounded to 6.8 kOhm lifts the ripple from 0.50 to 0.77 dB.
     - minor
     - Values kept to three digits.
     - trim bench (``passband_ripple``)
   * - D1
     - At power-up the op-amps can rest with every output at 0 V. The NMOS
       pairs then see about 0.13 V and stay off, the CMFB has no current, and
       both biases settle normally, so a start-up figure on bias current alone
       passes a dead filter.
     - major
     - Each op-amp has a kick path: a detector on the sensed output common
       mode pulls both first-stage outputs low until the outputs rise. The
       first-stage loads take all their current from the CMFB, so a dead CMFB
       cannot hold the outputs low.
     - startup bench: ``settle_us`` ends only when the bias core current and
       all twelve op-amp outputs are settled
   * - D2
     - A trim made at -40 C is lost after warming to 125 C. With res and cap
       low, RC rises by about 10% and the centre falls near 5.8 MHz, but
       every corner trims at its own temperature, so no row sees it.
     - major
     - The datasheet states the temperature change after which the baseband
       must trim again, from a run that trims cold and heats.
     - ``make retrim`` (run outside CI, result in the datasheet)
   * - D3
     - No bench connects trim_ctrl to the circuit it controls, so a reversed
       code bus or an inverted test-switch enable passes every bench.
     - major
     - The tone bench is to co-simulate trim_ctrl, with the search acting only
       through its ports.
     - pending (``tone_cosim``) until trim_ctrl exists
   * - D4
     - trim_we and trim_wdata have no stated timing against clk while cal_req
       is synchronised, so a write near a clock edge can be captured half old
       and half new.
     - major
     - trim_we and trim_wdata are synchronous to clk, and the baseband holds
       trim_wdata until trim_code matches; the flow constrains both inputs.
     - pending (``trim_ctrl``) until trim_ctrl exists

2. Found sound
==============

The same reading found the prototype values and pole Q, the 64 dB prototype
image rejection, the 13.7 dB tone ratio and its sign over the code range,
settling within 5 us, test injection into the I channel alone, Rc C wt
tracking over code and corner, and the MIM area of about 0.045 mm2 sound.
