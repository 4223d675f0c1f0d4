===============
Design failures
===============

Each failure met while designing the filter is kept here with its cause and
its fix, in the order it was met.

1. Op-amp
=========

1.1 Latch at 0.58 V output common mode
--------------------------------------

The first op-amp took 80% of its first-stage load current from a mirror of the
tuned bias and only the rest from the CMFB. In the open-loop bench, whose
inputs follow the outputs through 1 GOhm, it settled with both outputs at
0.58 V. The tail was in triode at that input level, so the pair sank less than
the fixed loads sourced, and the first-stage outputs held the second stage
off. The loads now take all their current from the CMFB, whose amplifier runs
from the tuned current so that it scales with the tail at every code. A dead
CMFB then leaves the loads off, and the kick path pulls the first-stage
outputs low.

1.2 Second-stage PMOS too slow to turn on
-----------------------------------------

With sky130_fd_pr__pfet_01v8 at L = 0.3 um the second stage needed a
source-gate voltage of 1.07 V at 450 uA, which left the first-stage outputs at
0.73 V and the input pair with 0.25 V of drain-source voltage at 1.8 V. The
threshold of that device is about 0.96 V at this length. The second stage and
every PMOS of the op-amp are now sky130_fd_pr__pfet_01v8_lvt.

1.3 DC gain of 48 dB
--------------------

At L = 0.15 um the second-stage PMOS had 590 uS of output conductance against
the 0.5 mS of the filter load, so the stage gave a gain of four. The second
stage is now at L = 0.35 um and the open-loop gain is about 49 dB with a 2 kOhm
load. The input pair (L = 0.5 um, set by the bias core) limits the first
stage, and a cascode does not fit at 1.62 V.

1.4 Common-mode loop not opened by the loop bench
-------------------------------------------------

The common-mode sense resistors were inside the op-amp, so the injection at
the op-amp output left the CMFB loop closed and the bench read the weak loop
through the filter network instead (-56 dB at 1 MHz). The sense resistors and
capacitors moved to the integrator, after the output wire, and the op-amp took
a port for the sensed node.

1.5 Common-mode phase margin of 3 to 26 deg
-------------------------------------------

The CMFB diode drove the gates of both first-stage loads (75 um by 2 um each),
which put a pole near 7 MHz under the common-mode crossover of about 30 MHz.
The loads are now 40 um by 1 um, the CMFB diode carries half of the load
current, and the sense capacitors are 100 fF. The common-mode margin is about
51 deg at N = 31 and 60 deg at N = 0 at tt.

1.6 Ripple of 1.24 dB at tt
---------------------------

With Cc of 0.71 pF the loop crossover in place was lower than the 250 MHz that
Rc was drawn for, because the resistive load of the filter lowers the second
stage's gain near crossover. Rc then cancelled too little of the integrator's
excess phase and the upper band edge peaked. Raising Rc by 20% gave 0.61 dB,
and reducing Cc to 0.59 pF instead gave 0.60 dB with Rc as drawn, which was
kept.

1.7 Input pair in another model bin than the bias core
------------------------------------------------------

The input pair was 6 fingers of 5 um, while the bias core's gm device is a
4 um finger. The kit bins its models by finger width, so gm1 would not track
the core over corners. The pair is now 8 fingers of 4 um at the same current
density, the tail mirror 16 times the reference and Cc 0.62 pF.

1.8 First-stage loads in triode at ff and 125 C
-----------------------------------------------

The trim and loop benches run at the crossings of the ranges showed ff, res
and cap high, 125 C and code 0 with 5.6 dB of ripple and the centre 6% low. The
source-gate voltage of the LVT second stage was only 0.22 V there, because its
threshold is lowest at ff and 125 C, and that voltage is all the drain-source
room of the first-stage loads. The loads (40 um by 1 um at 116 uA) needed
0.42 V, so they sat in triode and the first stage gave a gain of seven. The
loads are now 100 um by 0.5 um with the CMFB diode scaled alike, and the
second stage is 64 um wide, which raises its source-gate voltage. The same
crossing then gives 1.0 dB of ripple.

1.9 Tail headroom at ss, -40 C and 1.62 V
-----------------------------------------

The same crossings gave 42 mV of tail margin at ss, res and cap low, -40 C and
1.62 V. The tail mirror moved from L = 1 um to L = 0.5 um at the same width,
which gives 64 mV.

1.10 Loop bench reading output impedance as loop gain
-----------------------------------------------------

Swept to 5 GHz, every loop gain seemed to come back up to about -5 dB near
-180 deg above its crossover. Neither a gate resistor of 9 kOhm nor ideal
buffers at the op-amp inputs moved that plateau, and with both inputs and
the CMFB sense held at AC ground the bench still read 6.8 dB at 1 MHz. The
current-injection term of the bench's return-ratio formula had the wrong
sign, so the ratio of the op-amp's output impedance to its load was read as
loop gain. With the sign mended the same circuit reads -80 dB or less, an
ideal single-pole op-amp reads as before, and the phase margins fell from
115 to 64 deg (differential) and from 78 to 45 deg (common mode) at tt.

1.11 Narrow CMFB pair
---------------------

The common-mode loop then had 44.5 deg and 7.4 dB at fast_hot and code 31.
Narrowing the CMFB pair to 0.6 um by 1 um lowered its gm, but at 40 uA the
pair needed more gate drive than vcm leaves, and every output settled near
1.53 V at tt with the CMFB tail in triode. The loop bench now fails on any
output more than 150 mV from vdda/2. The pair keeps its size and is
degenerated by 18.7 kOhm between two tail halves instead, which gives at
least 65 deg and 12.9 dB at every corner on the schematic.

1.12 Ripple with the drawn op-amp
---------------------------------

With the extracted op-amp the ripple rose from 0.73 to 1.06 dB at tt and to
1.37 dB at fast_hot, because the wiring of the drawn op-amp lowers its wt and
Rc then cancels too little of the integrator's excess phase. Rc is now 20%
above 1/(C wt) of the schematic op-amp (150, 217 and 149 Ohm).

1.13 Output common mode 134 mV low with the drawn op-amp
--------------------------------------------------------

With 18.7 kOhm of CMFB degeneration and the drawn op-amp, the outputs settled
at 0.86 V against vdda/2 = 0.99 V at fast_hot and code 31, and the start-up
bench never saw them within 90 mV. The degeneration divides the common-mode
loop gain that corrects the systematic current error of the load mirrors. It
is now 9.4 kOhm, which leaves at least 57.5 deg and 11.6 dB of common-mode
margin on the drawn op-amp.

1.14 Common-mode gain margin at ff, 1.62 V and 125 C
---------------------------------------------------

``make crossings`` on the drawn op-amp gives 8.4 dB of common-mode gain margin
at ff, res and cap low, 125 C and 1.62 V, at code 0 and near 113 MHz, against
the 10 dB of the cm_gain_margin row, which holds at the three sign-off
corners. The crossover there is 47 MHz and the CMFB diode's pole follows
close above it. Three attempts were made and kept as records.

.. list-table:: Attempts at the common-mode gain margin of ff, 1.62 V and 125 C
   :header-rows: 1

   * - Attempt
     - Crossing margin
     - Result elsewhere
   * - CMFB degeneration 18.7 kOhm
     - not taken
     - outputs 134 mV under vdda/2 at fast_hot and code 31, start-up fails
   * - CMFB degeneration 14.0 kOhm, drawn
     - 8.7 dB
     - start-up fails at fast_hot and code 31 on the output band
   * - CMFB diode 75 um instead of 50 um
     - not taken
     - the load mirror ratio moves and the outputs settle 0.47 V off
       (schematic)

Every degeneration that lowers the crossover enough also divides the loop
gain that corrects the load mirrors' systematic error, so the output common
mode then misses the start-up band. The loop was reshaped instead (1.16).

1.15 Passband tilted by the summing node and the second pole
-----------------------------------------------------------

The passband rose by about 0.7 dB from 5.4 to 7.4 MHz at every corner, which
was most of the 0.7 to 0.9 dB of ripple. The model, fed by the block benches
at tt, named the cause. Removing the summing nodes' own capacitance (0.64 to
0.83 pF, mostly the op-amp's Miller input) or the op-amp's second pole each
took the tilt down to 0.12 to 0.17 dB, while the op-amp's DC gain, Riso, the
switches and the source changed it by under 0.05 dB. Both add an s^2 term to
the integrator, a conductance of -w^2 (Cs/wt + G/(wt p2)) that grows with
frequency, and Rc = 1/(C wt) cancels only the bank's own C/wt. Rc is now
sized to clear the whole s^2 term (``matched_zero_resistance`` in the model,
printed as ``zero_match`` by the model bench), which raises it to 178, 239
and 235 Ohm. I3 needs 58% more than 1/(C wt), because Riso and the pin load
lower its second pole. The tilt is under 0.15 dB and the ripple 0.46 dB at the
three corners (``signoff sim`` of the trim bench at commit 3516e8f). The
passband gain falls from -0.35 to -1.35 dB at tt, because the op-amps' finite
gain (41 to 43 dB in place) now damps the ladder without the peaking that hid
it.

1.16 Common-mode loop reshaped at its mirror pole
-------------------------------------------------

The common-mode crossover (about 45 MHz) had the pole of the CMFB mirror close
above it, set by the diode's gm against the gates of both 100 um loads and its
own. The diode now carries as much current as each load, 1:1 instead of 1:2,
which lifts that pole about 1.7 times. The CMFB tails doubled to 80 uA a side
and the degeneration halved to 4.7 kOhm, so the loop gain that holds the output
common mode is unchanged. On the schematic this alone took ff, res and cap low,
125 C and 1.62 V from 10.0 to 13.6 dB of common-mode gain margin. On the drawn
op-amp the phase margin there was still 49.8 deg against the 50 deg aim of the
crossings, and the common-mode sense capacitors grew from 100 to 210 fF, which
gives 53.1 deg and 10.8 dB while the differential margin falls by 1.3 deg. The
supply current rises by about 0.5 mA. A lower loop gain was not taken, because
the output common mode already sits 86 mV under vdda/2 at fast_hot and code
31, near the 90 mV band of the start-up bench.

1.17 Tail headroom after the CMFB change
----------------------------------------

The tail headroom at ss, res and cap low, -40 C and 1.62 V was 49.4 mV, and
46.6 mV with the reshaped CMFB. The tail mirror (XMbt, XM0, XMcta and XMctb)
moved from 4 um to 5 um fingers at the same ratio, which lowers the tail's
saturation voltage and gives 55.7 mV there.

1.18 Supply rejection under mismatch at slow_cold
-------------------------------------------------

With 60 mismatch samples at slow_cold, and the supply rejection taken on
out_q as well as out_i, two dies gave 30.8 and 34.9 dB against the 35 dB
row, both worst at 7.4 MHz (``signoff sim signoff/kirqtrimfilter.toml trim
--corner slow_cold --samples 60`` at 1a5bf5c). The 20 samples at tt gave
40.0 dB and those at fast_hot 41.4 dB. Above the dominant pole the second
stage holds xn and xp on vdda, and once the CMFB holds the outputs, the
Miller current of a supply ripple flows through the first-stage loads. On the
worst die, removing the mismatch of every op-amp device gave 51.6 dB, of the
loads alone 50.4 dB, and of the input pair alone no change.

Three changes were tried, on the schematic op-amp with the other blocks
extracted, 40 samples at slow_cold and code 3:

- A 0.6 pF capacitor from cmfb to vssa cancelled the common-mode part. The
  output common mode from vdda fell from -12.5 to -26.6 dB at 7.4 MHz, and
  the worst die stayed at 30.9 dB. It was not kept.
- 2.8 kOhm in the source of each load and CMFB diode took a 2 mV load offset
  from 40.1 to 57.6 dB. The worst of the 40 samples was 33.4 dB against
  34.6 dB without it, because the outputs rose from 33 to 64 mV above vcm and
  a 2 mV input offset then gave 43.3 dB instead of 52.2 dB. The same resistor
  also put the loads in triode at ff, 125 C and code 0.
- 0.86 kOhm in each load's source, 11% more in each CMFB diode's, a 24 um
  CMFB pair and 7.2 kOhm of pair degeneration hold the outputs 22 to 72 mV
  under vdda/2 at every corner and code. A 2 mV load offset gives 63.5 dB
  and a 2 mV input offset 74.4 dB, and the 40 samples give 43.4 dB at worst.

The third was committed at 2bd460b. With the drawn op-amp the trim bench gave
41.4 dB over the 60 samples at slow_cold, 44.4 dB over 20 at tt and 45.9 dB
over 20 at fast_hot (``make test`` on a clean clone at 2bd460b). ``make
crossings`` at 2bd460b then showed what the sign-off corners did not. At ff,
res and cap low, 125 C and 1.62 V the common-mode loop kept 42.4 deg and
7.9 dB at code 0, under the 45 deg and 10 dB rows, and at ss, res and cap
low, -40 C and 1.62 V the tail margin fell from 55 to 36 mV. The outputs sat
13 to 34 mV under vcm at code 0. That drew the summing nodes, and with them
the tail, down, and the CMFB sense tail's drain followed ncm to within 15 mV
of saturation. On the schematic, moving only the CMFB reference 30 mV up
took the common-mode phase margin at that crossing from 49.0 to 52.8 deg.
The same run showed that the 24 um CMFB pair kept ngspice's source stepping
from the filter's operating point at fast_hot, so every analysis of the loop
bench fell back to a transient operating point and the bench ran past its
10 minutes in the clean-clone run.

The CMFB diodes now have the loads' own 0.86 kOhm, the CMFB pair is 16 um,
and the tail mirror and the CMFB tails have 8 um fingers instead of 5 um. On
the schematic the outputs sit 28 mV above vcm at code 0 at ff, res and cap
low, 125 C and 1.62 V, and the tail has 67 mV of margin at ss, res and cap
low, -40 C and 1.62 V (the op-amp's tail testbench). The common-mode loop of
I1 to I3 at code 0 keeps 60.3 deg at the first crossing and 59.4 deg at the
second (the loop bench cut to those op-amps and that code). Drawn and
extracted, the op-amp covers 20234 um2, and the trim bench gives 38.5 dB over
the 60 samples at slow_cold (``signoff sim signoff/kirqtrimfilter.toml trim
--corner slow_cold --samples 60`` before the commit that made these
changes), and the clean-clone run at a559dcb gives 38.5 dB over those 60
samples, 41.8 dB over the 20 at tt and 46.8 dB over the 20 at fast_hot. In
``make crossings`` at 0cbdc7d every crossing keeps at least
52.7 deg and 11.9 dB in common mode and 67 mV of tail margin. The degenerated
loads and CMFB diodes each have a source net of their own, so they are drawn
as mirrored arrays side by side instead of interleaved.

In the clean-clone run at 0cbdc7d source stepping converged at slow_cold and
fast_hot but still failed at tt, where all fifty operating points of the loop
bench fell back to ngspice's transient operating point and the bench ran past
its 10 minutes beside the other benches. Its time-out is now 30 minutes.

2. Bias
=======

2.1 Start-up detector on the wrong node
---------------------------------------

The first start-up circuit of the constant-gm bias watched vbn. At slow_cold
vbn charged up while the cascodes were still off, the detector released the
kick and the core stayed dead. The detector now watches the cascode bias vbnc.

2.2 Mismatch of the tuned bias
------------------------------

With K = 4 the threshold mismatch of the core devices gave 9.8% sigma of gm
times Rs over 20 samples at tt. K = 16 brings it to 3.5%.

3. Switches
===========

3.1 Test switch leakage against on-resistance
---------------------------------------------

A single transmission gate sized for 200 Ohm at slow_cold leaked about 10 nA
into the summing node at fast_hot. The test switch is now two gates in series
with a small pull-up on the middle node, which leaves 0.5 nA of junction
leakage.

3.2 Open capbank branches pumped by the swing
---------------------------------------------

Open capacitor-bank branches floated at their inner node. At fast_hot
junction leakage pulled that node to about 0.27 V, a full swing took it to
0.08 V at the negative peaks, turned the code NMOS on and pumped the node by
up to 50 mV in 20 us (``make swing``). A minimum lvt NMOS on the complement
line now shorts each open branch from its inner node to the plate. It is not
tied to vcm, because the open capacitor would then hang from the plate to AC
ground and multiply Rc by up to 2.

4. Benches
==========

4.1 Trim sweep with a single point
----------------------------------

ngspice returns a single frequency for ``ac lin 2``, so the first trim bench
read one tone as both. The trim sweep now asks for three points and uses the
outer two.

4.2 Altered PWL corners stepped over
------------------------------------

In the co-simulated tone bench the PWL corners set by ``alter`` while the run
is paused are not breakpoints, so ngspice stepped over a 1 ns edge with its
2 ns maximum step. The bench now sets a breakpoint for every corner still to
come.

4.3 Reset held from the first timepoint
---------------------------------------

With rst_n low from t = 0, Icarus never saw a falling edge, and trim_code
stayed at 0 instead of 10 with no warning. The bench starts rst_n high,
pulls it low at 10 ns and releases it at 60 ns, then checks that the code
reads 10.

4.4 Pause read as a failure
---------------------------

At a stop point ngspice can repeat an old message, such as a convergence
note left over from source stepping at the operating point. Lines after the
stop are accepted only when they are pause lines, and anything before the
stop still fails the run.

4.5 Reference operating point in the dead state
-----------------------------------------------

With the drawn op-amp the start-up bench failed at slow_cold and code 31,
although the ramp itself started. Its reference operating point, the
forced-on value of each bias core, had converged to the tuned core's state
with no current. The bias cores are now held to their own value at the end
of the 15 us ramp, which must be above 30 mV, and the outputs to vdda/2.

4.6 Co-simulated logic lost in a folder with capitals
-----------------------------------------------------

In a clone whose path held capitals, Icarus could not open trim_ctrl's
compiled file, because ngspice lowers the case of a model's strings. The
trim then failed at two corners and hung at the third. The bench now passes
the path from the project folder, and it fails with a message if that path
holds capitals.

5. Trim
=======

5.1 Reversed code bus passing every row
---------------------------------------

trim_code is read back ahead of the boundary between trim_ctrl and the
filter, so a code bus reversed at that boundary read back correctly, trimmed
the filter to code 23 instead of 29 and still passed the function rows at
62.6 dB. The search now fails a trim whose kept code lies more than 2.5 dB
from the target ratio (``doc/reversed_bus.rst``).

5.2 Code range short at its low end
-----------------------------------

ff, res and cap high, 125 C and 1.98 V trimmed to code 0 at 6.207 MHz, and
with the residual check the trim failed there (3.8 dB from the target at
1.62 V). gm1 times c(N) is 4.5% low at code 0 and 5.6% high at code 31, and
the input pair tracks the core exactly, so the shortfall lies in the
constant-gm core's own law. The drawn capacitors and Rs0 are now 3% under
their design values. Every crossing then trims within 1.4% of 6.4 MHz, and
tt trims to code 11.

5.3 Top code kept far beyond the bottom of the range
----------------------------------------------------

The tone ratio at every code is recorded by ``make trim-laws`` at tt,
slow_cold, fast_hot and at ss, res and cap high, 125 C and 1.62 V. The search
tests shift each law so that its rising crossing sits anywhere from 28 codes
below code 0 to 4 codes above code 31, and beyond either end a law is
continued by the ideal ladder. Every trim ends on the rising crossing or fails
the residual check, except where the die's falling crossing lies near code 16.
The first probe then reads under the target, the search climbs to code 31 and
keeps it 1.6 to 2.5 dB under the 13.0 dB target. This happens on the tt law
with the rising crossing 19.25 to 25.25 codes below code 0 and on the fast_hot
law 25 to 28 codes below, where the continued law falls by only 0.1 to 0.2 dB
a code. Such a die has more than twice the RC that code 0 trims, far beyond
any corner. At fast_hot a die whose crossing sits exactly on code 32 also
keeps code 31, one step low at 2.49 dB. The cases stay in the search tests as
listed misses, and the search is unchanged. With the prototype's 13.8 dB
target the first kind covered only 16 to 18.25 codes below code 0 on the tt
law.

5.4 Trim aimed 0.6% low
-----------------------

With the Q compensation of 1.15 every corner trimmed 0.4 to 0.6% under
6.4 MHz, and ss, res and cap high, 125 C and 1.62 V ended at code 1 and
6.258 MHz, 2.2% low against the 2% aim of the crossings. The search aimed at
13.8 dB, the ideal prototype's tone ratio at 6.4 MHz, while the built filter
reads 12.88 to 13.03 dB when it is centred there, because the op-amps' finite
gain takes about 0.5 dB off the passband tone. The target is now 13.0 dB, from
``make trim-target``.

6. Layout
=========

6.1 High-resistance poly written as generic poly
------------------------------------------------

The first GDS of bias_tuned was written after ``drc style drc(full)``, which
switches Magic's GDS output style and drops the layer that marks
high-resistance poly. LVS then saw res_generic_po. The layout scripts now
write the GDS with ``cif ostyle gdsii``, and DRC runs on the GDS read back.

6.2 Merged fingers changed the bias current
-------------------------------------------

Folding the extracted fingers into nf devices raised bias_tuned's current by
4.5% against the same fingers apart, because the kit's models treat an nf
device's diffusions otherwise. The merge writes m multiples instead, which
reproduce the unmerged netlist exactly.

6.3 Mismatch of merged fingers
------------------------------

The copies of an m multiple share one mismatch draw, and the kit sizes that
draw by the instance's own width and mult. The merged input pair therefore
had the mismatch of a single 4 um finger, and the supply rejection over the
mismatch samples fell to 28 dB at tt. The merge now also sets the kit's mult
to the finger count, which gives the draw of the whole gate area, and the
mismatch samples of the sign-off run give at least 39.7 dB.

6.4 xp shorted to vdda
----------------------

In the op-amp the source wire of a one-finger dummy with a short gate ran
into the gap where XM6 brings its gate down, and the two overlapped. DRC does
not flag touching metal, so only LVS found it. Such devices now get 0.5 um
more room in ``layout/draw.tcl``.

6.5 Supply rejection of the drawn op-amp
----------------------------------------

The supply rejection at tt fell from 221 dB on the schematic to 47 dB with
the first drawn op-amp, because the wiring of the two halves was not mirrored
and each side of the differential output saw vdda through different
capacitance. The op-amp is now drawn mirrored about one axis, wiring
included, and gives 85 to 94 dB at the three corners. Over the 20 mismatch
samples at tt the worst is 44.1 dB, short of the 45 dB aimed at, because
random mismatch of the devices now sets it (``signoff sim`` of the trim bench
with 20 samples at commit 3516e8f).

The op-amp has since been redrawn mirrored about one axis, with cref and cmfb
on a mirrored pair of trunks. The trim bench then gives 89.8 dB at tt,
96.2 dB at fast_hot and 86.3 dB at slow_cold (``signoff sim
signoff/kirqtrimfilter.toml trim --corner CORNER --samples 0`` at commit
59f0799). The common-mode gain margin at fast_hot fell from 11.5 to 10.6 dB
in the same redraw (``loop --corner fast_hot``), still over its 10 dB limit.

7. Model
========

7.1 Block testbench loads on the vcm pin
----------------------------------------

The first block testbench of the model returned its load resistors to the
vcm pin. The 20 uA divider of vcm_gen collapsed to 0.13 V, the op-amps sat
with their outputs near 0.1 V, and the in-place gain read 3.7. The loads
and sources now return to a buffered copy of vcm, as the mixer does in the
filter benches.

7.2 Op-amp fit short by its cross term
--------------------------------------

The op-amp was first described by its DC gain and a wt and second pole
fitted to first order, which dropped the s/(a0 p2) term of 1/A. wt came out
2 to 4% low, and the model sat up to 0.85 dB under the transistors at tt.
A plain least-squares fit with unscaled columns then returned a zero DC
conductance, because lstsq drops a column that is 1e15 times smaller than the
other. The fit now scales its columns to the band and solves the three terms
of 1/A exactly, and it matches the in-place gain within 0.1% and 0.06 deg
over 5 to 8 MHz. From commit 827a5da each point is weighted by |A| and the
result is refined on the error of log A with scipy.optimize. At tt this
moved wt of I1 from 223.6 to 223.58 MHz and I3 from 182.7 to 182.85 MHz, and
the model row reads 0.126 dB
(``signoff sim signoff/kirqtrimfilter.toml model --corner tt --samples 0``
at commit 827a5da, against the sign-off run at 8df82ae).

7.3 Summing-node admittance left out
------------------------------------

With the op-amp fitted exactly the model still lay 0.3 to 1.0 dB under the
transistors near the upper band edge (0.98 dB at tt). The op-amp's input
admittance, multiplied by the Miller effect, with the banks' and the wire's
share, is about 0.8 pF at each summing node. Divided by A, it acts as a
negative conductance of about w^2 C/wt, which raises the Q of the high poles.
The model now takes it from the open-loop op-amp and the banks, and the gain
error is 0.13, 0.27 and 0.10 dB at tt, slow_cold and fast_hot.

7.4 Switch resistance below zero at code 0
------------------------------------------

With every branch open the bank's transfer admittance is that of a T with
small grounded parasitics, and its series part read -0.03 Ohm. The model
rejected the stage. It now accepts any switch resistance that leaves Rc plus
switches positive.

8. Trim logic and flow
======================

8.1 Random resets dropped in Icarus
-----------------------------------

The logic testbench first drew its random stimulus with ``$random`` on an
automatic seed. Icarus 13 then corrupted the other arguments of the same task
call, and the random reset pulses were lost with no message. The seed is now
a static variable of the module.

8.2 cal_req left unconstrained
------------------------------

A full false path from cal_req left the first synchroniser stage with an
unconstrained input (``check_setup``). cal_req now has a one-period bound
with no hold check, and the timing sessions of the flow bench report no
unconstrained endpoint.

8.3 Flow results not rebuilt
----------------------------

The stock flow's targets do not depend on its configuration or its SDC, so an
edited constraint reused the results of the last run. ``flow/run.sh``
removes this design's results before each run. The stock Makefile also reads
the SDC period as picoseconds for ABC, so the configuration gives
``ABC_CLOCK_PERIOD_IN_PS`` itself.

9. Gain steps
=============

9.1 Steps short by the op-amps' finite gain
-------------------------------------------

With eight equal segments and the mixer's 100 Ohm source, the three steps
read 5.95, 5.89 and 5.76 dB at tt and 5.93, 5.85 and 5.69 dB at fast_hot,
so the +18 dB step missed its 0.3 dB (the gain bench on the netlist of
8c4816c with its segments drawn equal). About half is the 100 Ohm
source. The rest is the op-amp's finite gain a0 (about 120 at tt): the I1
integrator sees a loss conductance of G/a0, where G is the total conductance
at its summing node, and that grows with the input conductance. The slices
take out Gp/wt, which acts as a capacitance, but not this real part. The
added segments are now drawn 1.3, 3.4 and 8.1% stronger by group, so that
each step reads 6.02 dB midway between ss, -40 C and ff, 125 C. The worst
step error at the three corners is then 0.11 dB.

9.2 IM3 at the upper band edge
------------------------------

Two tones at 7.0 and 7.4 MHz, sized for 0.6 V peak-to-peak at the output,
gave -58.1 dBc of IM3 at tt, with I2 at 0.99 V peak-to-peak. Scaling I2 down
by 1.66 brought I2 to 0.60 V but the output only to -59.7 dBc, because I1
and I3 at the same swing gave about -64 dBc each. At ss, -40 C and 1.62 V the
output read -53.9 dBc. There the input switches (w = 8 um, 1.7 kOhm) carried
the whole input current with a resistance that moves with the drain voltage,
and widening them four times gave -59.1 dBc on the schematic op-amp. Twice
the second-stage current gave 7 dB at tt and nothing at ss, -40 C until the
switches were widened. The second stages now run 700 uA instead of 450 uA,
with the input switches at w = 32 um, and the extracted filter reads -62.0,
-65.2 and -66.5 dBc at slow_cold, tt and fast_hot at 0 dB. The supply
current at tt rose from 7.46 to 10.47 mA.

9.3 Noise after the I2 scaling
------------------------------

R21, R23 and Rx2 are 1.66 times lower after the I2 scaling, and their
current noise into I1, I2 and I3 rose with it. The input noise at 0 dB and
tt went from 102 to 115 nV/rtHz, and at +12 dB from 28.9 to 31.9 nV/rtHz, so
the specification's 30 nV/rtHz is met at the +18 dB step (18.2 nV/rtHz) and
no longer at +12 dB.

10. Leaf layouts
================

10.1 Gates shorted by a flipped short-gate array
------------------------------------------------

Below L = 0.26 um the kit's generator alternates the gate contacts of a
multi-finger device. In ``draw::fingers`` with ``flip 1`` the line that joins
the lower contacts then ran through the lower contact of the right dummy, and
the first test_switch shorted en, enb and midn, which LVS caught. test_switch
now draws its n half unflipped with a symmetric finger list, and trim_driver
puts each finger in a ring of its own.

10.2 trim_driver slow from a falling input
------------------------------------------

When its input falls, trim_driver's latch releases through its 0.42/1 um
pull-ups, and the worst delay from the input to an output is 2.1 ns on the
schematic and 4.8 ns extracted at tt (7.7 ns at ss and -40 C). The driver's
own row takes the 10 to 90% edge at its outputs instead (0.55 to 0.78 ns),
which is what its output stages are sized for. The delay is left, because a
code or gain write is followed by 5 us of settling in the trim.

10.3 Block decks at 27 C at every corner
----------------------------------------

A block deck that includes build/models/tt.spice keeps tt's 27 C and supply
after the corner's own header when sign-off runs it, so every corner ran at
27 C. The decks of the new blocks' own rows leave that include out, as the
op-amp's wt deck does, and benches/blocks/test_switch_tb.spice, which has it,
is run only by ``make blocks`` at tt.

10.4 Junction leakage read as a ratio error
-------------------------------------------

The input bank's ratio deck first drove ``in`` on one side of sum, and the
junction leakage of the nodes between segments and switches read as a 0.21%
ratio error at fast_hot. The deck now drives 10 mV either side of sum and takes
the conductance from the difference.

10.5 Plate capacitance of the drawn banks left out of the model
---------------------------------------------------------------

With the three drawn capacitor banks and the gain slice extracted in every
filter bench, the model bench gave 0.84 dB between the model and the
transistors at tt, against the 0.5 dB of its row, and read every Rc 10% under
its matched value. The drawn banks put much more capacitance from the plate
to ground, between Rc and the bank, than the schematic: 0.91 pF against
0.15 pF in capbank_i1 at code 10 and tt. About 0.2 pF is the metal3 bottom
plates over the substrate. The rest came from the open branches, whose inner
nodes are shorted to the plate and whose channel buses ran 0.3 um from their
vssa shields, 0.15 pF each. A plate capacitance Cp makes Rc count (C + Cp)/C
times, which the model did not hold, so the filter was slightly over
compensated while the model saw it under compensated.

The model's stages now carry the plate capacitance, taken by the bank bench
with the plate driven and vg held, and ``tests/test_model.py`` checks the
branch against a nodal solve of the T. The channel buses now stand 1.0 um
from their shields, which takes each inner node to about 0.10 pF. Rc was
matched again on the drawn banks (lrc 1.54, 1.09 and 2.05 um instead of 1.68,
1.25 and 2.28), and the model bench then gives 0.19 dB at tt with every
zero_match within 0.4% of one.

10.6 Margins at slow_cold after the leaf layouts
------------------------------------------------

The clean-clone run at 8309766, with bias_fixed, vcm_gen, trim_driver,
input_bank and test_switch extracted and the capbank schematic on the drawn
units and shorts, met every row, but with less margin at slow_cold than the
run at 2da86d4. One start-up case settles in 9.1 us against the 10 us of its
row (0.2 us before), the centre after trim is 6.314 MHz (6.399 MHz before),
the ripple is 0.70 dB (0.54 dB) and IM3 -60.9 dBc (-61.7 dBc). Over the 20
mismatch samples the supply rejection fell from 41.5 to 37.7 dB. Which change
moves each figure was not separated by a run.

With the drawn banks in the filter and the repairs of 10.5, 10.7 and 10.8,
the whole run at 5dbe373 gave 0.29 us for the slowest start-up case at
slow_cold, a centre of 6.440 MHz there (code 2), 0.59 dB of ripple and
-61.6 dBc of IM3, and 40.3 dB of supply rejection over the 20 samples at tt.
With the banks one code smaller (10.9), the clean-clone run at 278ffd1 gives
0.29 us, 6.390 MHz (code 3), 0.65 dB, -61.4 dBc and 40.0 dB. The 9.1 us case
did not come back. Which of those changes removed it was not separated
either.

10.7 Phase margin lost to the bank wiring
-----------------------------------------

With the drawn banks the least differential phase margin fell from 66.5 to
56.2 deg at tt and to 54.9 deg at fast_hot, against the 55 deg row, at code 0
in I1 and Q1. Runs of the schematic bank with each part of the extracted
wiring added alone put 4.2 deg on the five inner nodes' capacitance to
ground, which all sits on the plate at code 0, 3.4 deg on the bottom plates
and 1.7 deg on the vg wiring. The plate capacitance with Rc lowers the pole
of the feedback path near the loop's crossover. Wider shield spacing took
the inner nodes from 0.15 to 0.10 pF, and removing the shields would leave
about 30 fF between neighbouring inner nodes, which breaks the code law.
Raising the op-amp's Rz from 740 to 970 Ohm gave 58.9 deg at fast_hot, and
the wider open-branch shorts of 10.8 then took 3.2 deg of it back with their
channel charge. Rz is now 1.19 kOhm (l 4.00 um), and the least margin is
58.7 deg at fast_hot and 62.2 deg at tt. Rc was matched again after each
step.

10.8 Open-branch short turned off at the plate's peaks
------------------------------------------------------

With the drawn banks IM3 at the upper band edge fell from -64.7 to
-60.3 dBc at tt. Each open branch's inner node was held to the plate by one
small NMOS, whose gate drive falls as the plate rises, so the node followed
the plate through a resistance that moved with the signal. The drawn code
switches couple the inner node to vg by about 4 fF a unit, and that coupling
carried the error into the summing node. The schematic bank with only that
coupling and the inner nodes' capacitance added read -62.4 dBc, and with a
PMOS on the code line beside each short -64.6 dBc. With 1 um transmission
gates the drawn banks read -64.7 dBc at tt but -53.5 dBc at slow_cold (code
2), where both halves are weak at mid-rail. Halves of 4, 8 and 16 um (L
0.5 um) gave -58.2 and -61.7 dBc there for 4 and 8 um, while 16 um cost
6 deg of phase margin at fast_hot in channel charge on the plate. An NMOS of
L 0.15 um with a PMOS of L 0.35 um, both 8 um, read -56.2 dBc. The halves are
8 um at L 0.5 um, and the whole run at 5dbe373 gave -61.6 dBc at slow_cold,
-63.6 at tt and -64.8 at fast_hot (-61.4, -63.5 and -64.3 in the clean-clone
run at 278ffd1, with the banks of 10.9).

10.9 Trim out of range at RC-high and 125 C
-------------------------------------------

``make crossings`` on the drawn banks found that the trim failed at ff with
res and cap high at 125 C, at both supplies. Code 0 ended 3.3 dB from the
target against the 2.5 dB that the search accepts, and tt with res and cap
high at 125 C trimmed to code 0 at 6.274 MHz. The drawn banks read about 2%
above their cnom at code 10 with their wiring, and the typical corner had
moved from code 11 to code 10, so the 3% of range that the design keeps
below its values was gone. Each bank's cnom is now one code (2.5%) smaller
(4.59, 5.53 and 4.85 pF), the typical corner trims to code 11 again, and Rc
was matched again at code 11. In ``make crossings`` at 278ffd1 the two
failing crossings trim to code 0 at 6.339 and 6.340 MHz, and tt with res and
cap high at 125 C to code 0 at 6.413 MHz.
