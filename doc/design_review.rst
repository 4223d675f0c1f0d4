=============
Design review
=============

The plan was reviewed before design work by reading and hand arithmetic, and a
second reading of the plan and the specification added four cases (D1 to D4).
A review of the first transistor filter added L1 to L6, a review of the
revised plan V1 to V4, and L7 was found while building the co-simulated trim.
M1 to M7 were found while building the model, the logic bench and the flow.
A review of the signed-off design added S1 to S12, and a review of the plan
for the repairs and the gain steps G1 to G7. G5 belongs to the 16 MHz mode,
which is not built. B1 to B4 were found when the drawn capacitor banks went
into the filter benches. P1 was found by a mismatch run at slow_cold.
Each finding below is kept with its failing case, its severity, the fix taken
and the bench, row or test that covers it.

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
       bench, whose directed writes in the two cycles after cal_req must be
       ignored (``logic_bench``)
   * - R6
     - Tail headroom is worst at 1.62 V, 125 C and N = 0, where a constant-gm
       bias raises every overdrive.
     - major
     - Pair overdrive plus tail saturation kept near 0.18 V at tt.
     - ``tail_margin_mv`` from the schematic op-amp's own testbench at N = 0
       and N = 31, run at every crossing by ``make crossings``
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
     - tone bench with trim_ctrl co-simulated (see L6 and L7)
   * - D4
     - trim_we and trim_wdata have no stated timing against clk while cal_req
       is synchronised, so a write near a clock edge can be captured half old
       and half new.
     - major
     - trim_we and trim_wdata are synchronous to clk, and the baseband holds
       trim_wdata until trim_code matches; the flow constrains both inputs.
     - the tone bench, which holds trim_wdata until trim_code matches; the
       logic bench (``logic_bench``), and the flow bench's input and output
       delays (``flow_setup_slack``, ``flow_hold_slack``)

   * - L1
     - Above the crossover the loop gains seemed to come back up to -4 to
       -10 dB near -180 deg, with 4.7 dB of common-mode and 7.1 dB of
       differential gain margin. Most of that plateau was the loop bench's
       own error: its current-injection term had the wrong sign, so the
       op-amp's output impedance against its load read as loop gain (a loop
       with its inputs held at AC ground still read 6.8 dB). With the
       return ratio mended the common-mode loop still had 44.5 deg and 7.4 dB
       at fast_hot and code 31, against 45 deg and 10 dB.
     - major
     - The loop bench sweeps to 5 GHz and its margins are taken by the
       measurement module. The CMFB pair is degenerated by 9.4 kOhm, which
       lowers the common-mode crossover, and the nulling resistor is 740 Ohm.
     - loop bench (``gain_margin``, ``cm_gain_margin`` project rows, and
       ``phase_margin``, ``cm_phase_margin``); ``tests/test_measure.py``
       with a loop of known margin, one whose phase stays clear of -180 deg,
       one coming back up, and missing or garbled vectors
   * - L2
     - The start-up bench compared the outputs with its own operating point,
       which can itself be the dead state.
     - major
     - Every output must lie within 90 mV of vdda/2.
     - startup bench (``bias_startup``), and the planted fault
       ``kick_detector_on_vssa``, caught at every corner
   * - L3
     - Open capbank branches float, and a large swing pumps their inner node
       at fast_hot.
     - minor
     - A complement-line switch shorts each open branch to its plate.
     - ``make swing`` (``doc/swing.rst``: every open inner node moves by
       under 0.01 mV, against up to 50 mV floating), and the trim bench's
       ripple at code 0 (ff, res and cap high, 125 C, 1.98 V in
       ``make crossings``) and at code 11 (tt in sign-off)
   * - L4
     - ff, res and cap high, 125 C and 1.98 V trimmed to code 0 and missed
       the centre by 1 kHz. gm1 times c(N) is 4.5% low at code 0 and 5.6%
       high at code 31 at tt. The input pair tracks the bias core exactly
       (their gm ratio is 8.24 at codes 0, 10 and 31), so the error lies in
       the core's own gm Rs product, not at the pair.
     - minor
     - The drawn nominal RC (capacitors and Rs0) is lowered by 3%. tt trims
       to code 11. The core's law is not mended, because its binary Rs
       segments cannot take the curved correction that it needs.
     - ``make crossings``: every crossing within 2% of 6.4 MHz
   * - L5
     - vccd and vdda never split.
     - minor
     - Crossings at vccd 1.62 V with vdda 1.98 V and the reverse.
     - ``make crossings`` (trim bench and trim_driver testbench), and the
       trim_driver testbench's three supply pairs
   * - L6
     - No logic acts in the runs.
     - major
     - trim_ctrl is co-simulated in the tone bench through d_cosim, and the
       search acts only through cal_req, trim_we, trim_wdata and trim_code.
     - tone bench (``function_typical``, ``function``)
   * - L7
     - A reversed code bus at the boundary of trim_ctrl and the filter still
       reads back correctly and passes the function rows at 62.6 dB, because
       the image is rejected at any code.
     - major
     - The search fails a trim whose kept code lies more than 2.5 dB from
       the target ratio.
     - ``tests/test_trim.py``; one-off run in ``doc/reversed_bus.rst``
   * - V1
     - An open branch held at vcm multiplies the effective Rc by up to 2.
     - blocker
     - Open branches are shorted to their plate, never to a fixed level.
     - trim bench ripple, loop bench at code 0
   * - V2
     - A free-running clock in the co-simulated tone bench costs about four
       times its budget.
     - major
     - One continuous transient, the clock in bursts of eight cycles with
       1 ns edges around each cal_req change and write.
     - CPU minutes of the tone bench in the README
   * - V3
     - Extraction renames the nets and devices that two benches probe.
     - major
     - The bias core node rs and each op-amp's tail are labelled. The tail
       margin comes from the schematic op-amp's own testbench
       (``benches/blocks/opamp_tail_tb.spice``), and the loop bench fails on a
       missing vector.
     - startup and loop benches on the extracted netlists
   * - V4
     - A 3% lowering of RC alone leaves no code to spare at the RC-high end.
     - minor
     - Lowered by 3%, with the criterion a centre within 2% at every
       crossing and tt within one code of 10.
     - ``make crossings``
   * - M1
     - The model's op-amp, taken as its DC gain with a first-order wt and
       second pole, missed the s/(a0 p2) term of 1/A. wt came out 2 to 4%
       low, and the model lay up to 0.85 dB under the transistors at tt.
     - major
     - The op-amp is fitted in place to the three terms of 1/A over 5 to
       8 MHz, with its columns scaled to the band.
     - model bench (``model_agreement``); ``tests/test_model.py`` with an
       op-amp of known a0, wt and p2, and garbled gains
   * - M2
     - With the op-amp exact, the model still lay 0.98 dB under the
       transistors near 7.4 MHz at tt. The op-amp's Miller-multiplied input
       admittance, about 0.8 pF at each summing node, acts through 1/A as a
       negative conductance and lifts the high poles.
     - major
     - The summing node's own admittance comes from the open-loop op-amp and
       the banks, with the integrator's wire estimate.
     - model bench (``model_agreement``: 0.13, 0.27 and 0.10 dB)
   * - M3
     - A slip in a block that the model takes from its own bench, such as
       Cc at half its value, moves the model and the transistors together,
       so the model row cannot catch it.
     - minor
     - The planted fault of that kind is aimed at the row that the slip
       breaks. With Cc at 0.28 pF the model bench's wt of I1 rises from 224
       to 371 MHz, and the phase margin falls to 43 deg at tt.
     - planted fault ``miller_cap_half`` (``phase_margin``)
   * - M4
     - The trim ratio peaks about seven codes above its crossing and then
       falls. A first probe far enough above the crossing would read under
       the target and send the search the wrong way.
     - minor
     - None needed. At tt the ratio is still 3.8 dB above the target 20
       codes above the crossing, and the first probe at code 16 is never more
       than 16 codes above it.
     - ``make plots`` (trim ratio against code, datasheet figure 12); the
       model dies of ``make model-records``, each trimmed by the search
   * - M5
     - A full false path from cal_req leaves the synchroniser's first stage
       with an unconstrained input, so any routing delay would pass.
     - minor
     - A one-period bound from cal_req, with no hold check.
     - flow bench, whose timing sessions report no unconstrained endpoint
   * - M6
     - The start-up sequence never writes while cal_en is low, so a slip that
       takes writes outside trim mode passes it.
     - major
     - The logic bench adds directed writes outside trim mode, in the two
       cycles after cal_req and while cal_req falls, and 4000 random cycles.
       Such a slip then gives 1951 mismatches.
     - logic bench (``logic_bench``), and the planted fault
       ``trim_ctrl_single_stage``
   * - M7
     - The kit's Liberty for sky130_fd_sc_hd stops at 1.60 and 1.95 V and at
       -40 and 100 C, short of the 1.62 to 1.98 V and 125 C ranges.
     - minor
     - None in the kit. The flow times ss at -40 C and 1.60 V and ff at -40 C
       and 1.95 V, and the hold slack of 0.19 ns is left as margin.
     - flow bench; listed as not verified in the datasheet
   * - S1
     - The op-amp's wiring is not mirrored. One 4 fF coupling from inn to
       cref sets the extracted supply rejection at 42.6 dB on its own, and the
       worst mismatch sample gives 39.7 dB.
     - major
     - The op-amp is drawn mirrored about one axis, wiring included, with
       cref, cmfb, kick and ncm on the axis or as mirrored pairs.
     - ``supply_rejection`` and ``supply_rejection_mismatch`` on the
       extracted op-amp; the README's table of what extraction moves
   * - S2
     - Each dummy stands in a guard ring of its own, 2 um from the end gate,
       so the edge fingers see another neighbourhood than the inner ones.
     - major
     - Dummies abut the end fingers at the device's gate pitch inside its
       ring, in the op-amp and in bias_tuned.
     - the layout scripts and their figures; the mismatch rows
   * - S3
     - The loads, drivers and sinks sit 12 to 36.8 um apart, so a gradient
       turns supply ripple into a differential signal that no mismatch sample
       shows.
     - major
     - Every matched pair is interdigitated, the reference diodes on the axis,
       except the op-amp's degenerated loads and CMFB diodes, which stand
       mirrored side by side.
     - ``make layout-records`` (threshold gradient across the extracted
       op-amp, ``doc/layout_gradient.rst``)
   * - S4
     - The outputs run 110 to 151 um on 0.3 um metal2 (46 and 63 Ohm) in
       series with Rc, and no simulation sees it.
     - major
     - Output, supply, tail and Rs paths are drawn on wide stacked metal at
       under 2 Ohm, with their squares beside the arrays in the scripts.
     - ``make layout-records`` (extraction with resistance,
       ``doc/layout_rc.rst``); the ripple and phase-margin rows
   * - S5
     - The tone ratio peaks about seven codes above the right code and reads
       the target a second time about 25 codes higher.
     - minor
     - None in the search. The property is pinned by tests on the ratio laws
       recorded at four corners. A die whose right code lies 16 to 28 codes
       below code 0 can keep code 31 on the falling side (design failure
       5.3), which stays listed.
     - ``tests/test_trim.py`` (``make trim-laws``), with the listed misses
   * - S6
     - A loop in place comes within 0.7 deg of -180 deg at 4.3 MHz with
       28.8 dB of loop gain (I2, slow_cold, code 0).
     - major
     - A 10 us rail-to-rail burst at 5.4 MHz, and the time until a small
       6.4 MHz tone returns within 1 dB. The filter returns in 1.6 to 1.7 us
       at the three corners.
     - overload bench (project row ``overload_recovery``, 5 us)
   * - S7
     - The passband is tilted by about 0.85 dB at tt, most of the ripple.
     - minor
     - Rc is sized to clear the whole s^2 term of each integrator, which
       includes the summing node's capacitance and the second pole, not only
       C/wt (design failure 1.15). The tilt is under 0.15 dB and the ripple
       0.46 dB at the three corners.
     - trim bench (``tilt_db``, ``passband_ripple``); model bench
       (``zero_match``)
   * - S8
     - The noise was blamed on the 20 kOhm input resistors.
     - minor
     - The README and datasheet name the op-amps and the cross resistors.
       The op-amps' share was not lowered, because their loads have no
       headroom left at ff and 125 C (design failure 1.8).
     - trim bench (``input_noise``, stretch); ``make model-records`` noise
       budget
   * - S9
     - The 16 MHz mode oscillates on today's op-amp.
     - blocker for that mode
     - Not built.
     - none yet
   * - S10
     - At ff, res and cap low, 125 C and 1.62 V the common-mode loop has
       47.1 deg and 8.4 dB.
     - major
     - The CMFB diode carries as much current as each load, which lifts the
       pole of the load mirror 1.7 times, the degeneration is halved to keep
       the loop gain, and the sense lead is 210 fF (design failure 1.16).
     - ``make crossings``, every crossing at 50 deg and 10 dB or more
   * - S11
     - The model does not use scipy.
     - minor
     - scipy gives the Chebyshev prototype, refines the op-amp fit and bounds
       the die records' failure rate.
     - ``tests/test_ladder.py``, ``tests/test_model.py``,
       ``tests/test_model_records.py``
   * - S12
     - The tail is 0.6 mV short of its 50 mV headroom at ss, res and cap low,
       -40 C and 1.62 V.
     - minor
     - The tail mirror has 8 um fingers at the same ratio (design failures
       1.17 and 1.18).
     - ``make crossings`` (``tail_margin_mv``)
   * - G1
     - At +18 dB the input adds 0.35 mS at the I1 and Q1 summing nodes, which
       acts as 0.22 pF on C1 through Gp/wt and lowers the centre by 0.81%.
       On the trim residual and 25 C of drift that reaches 6.159 MHz.
     - major
     - Three slices of each I1 and Q1 bank (0.63, 1.26 and 2.52% of C1, behind
       Rc) open with the enables. The centre moves by at most 0.35% over the
       steps at the three corners.
     - gain bench (``gain_centre_frequency``), ``make retrim`` at +18 dB
   * - G2
     - I2 swings 1.66 times I3 at 5.4 and 7.4 MHz, 1.0 V peak-to-peak for a
       0.6 V output, and IM3 at the band edge reaches about -58 dBc.
     - major
     - I2 is scaled down by 1.66 (C2 up, Rx2, Rc2, R21 and R23 down). This
       alone gave -59.7 dBc at tt, so the second stages also run 700 uA and
       the input switches are four times wider (design failure 9.2).
     - linearity bench at 7.0 and 7.4 MHz (``intermodulation``)
   * - G3
     - Gain switches of 100 Ohm add about 2.2 pF at each first summing node
       at +18 dB, 0.28 dB of ripple and 0.27 dB of step error.
     - major
     - Every segment has its own switch of one size, the always-connected one
       included. The switches are 100 Ohm at tt, 0.5% of a segment, because
       their nonlinearity set the IM3 at ss and -40 C. The added segments are
       drawn stronger by group against the op-amps' finite gain and the
       mixer's 100 Ohm (design failure 9.1).
     - gain bench (``gain_step``, ``gain_ripple``) with the switches in the
       netlist and the 100 Ohm source
   * - G4
     - An image burst at 0 dB passes only 0.12 of itself to I1 and overloads
       nothing.
     - major
     - The overload bench bursts in band at 0 dB and at the image at +18 dB,
       where I1 is driven from rail to rail.
     - overload bench (``overload_recovery``)
   * - G5
     - Keeping C and Rc in the 16 MHz mode puts Rc C wt at 2.5.
     - major
     - Not built. The planned mode scales every C and Cc by 0.4 and keeps the
       resistors.
     - none yet, reviewed again with the mode
   * - G6
     - A rising-pair rule would fail a good die at the top clamp.
     - minor
     - No rising-pair rule.
     - ``tests/test_trim.py`` (top clamp at right code 31.4, both end codes)
   * - G7
     - rst_n released 0.1 ns before an edge with gain_we high and gain_wdata
       at 3 can leave the gain at 1 or 2.
     - minor
     - rst_n is asserted asynchronously and released through two flops, and
       every register of trim_ctrl is cleared by the synchronised reset.
     - logic bench (a write in the cycle of reset release), the flow's
       recovery and removal checks
   * - B1
     - The drawn banks hold 0.9 pF from the plate to ground at code 10, between
       Rc and the bank, which makes Rc count (C + Cp)/C times. The model left
       it out and read 0.84 dB off the transistors.
     - major
     - The model takes each stage's plate capacitance from its bank bench,
       the channel buses stand 1 um from their shields, and Rc is matched
       on the drawn banks (design failure 10.5).
     - model bench (``model_agreement``, ``zero_match``);
       ``tests/test_model.py`` (the branch with Cp against a nodal solve)
   * - B2
     - The bank wiring on the plate and on vg lowers the pole of the feedback
       path, and the differential phase margin at code 0 falls to 54.9 deg at
       fast_hot.
     - major
     - Rz raised from 740 Ohm to 1.19 kOhm (design failure 10.7).
     - loop bench at codes 0 and 31 with the banks extracted
       (``phase_margin``, ``gain_margin``)
   * - B3
     - A lone NMOS short lets an open inner node lag the plate at its
       positive peaks, and the code switches' coupling to vg carries the
       error into the summing node (IM3 -60.3 dBc at tt, and -53.5 dBc at
       slow_cold with 1 um halves).
     - major
     - Each open-branch short is a transmission gate of two 8 um halves
       (design failure 10.8).
     - linearity bench with the banks extracted (``intermodulation``)
   * - B4
     - The drawn banks read about 2% above their cnom, so the trim fails at
       ff with res and cap high at 125 C (code 0 ends 3.3 dB from target).
     - major
     - Each bank's cnom is one code smaller (design failure 10.9).
     - ``make crossings`` (every crossing trims); trim bench at tt (code 11)
   * - P1
     - At slow_cold 2 of 60 mismatch dies give 30.8 and 34.9 dB of supply
       rejection, because load mismatch turns the Miller current differential.
     - major
     - Loads and CMFB diodes degenerated alike, tails on 8 um fingers
       (design failure 1.18).
     - ``supply_rejection_slow_cold``

2. Found sound
==============

The same reading found the prototype values and pole Q, the 64 dB prototype
image rejection, the 13.8 dB tone ratio and its sign over the code range,
settling within 5 us, test injection into the I channel alone, Rc C wt
tracking over code and corner, and the MIM area of about 0.045 mm2 sound.
