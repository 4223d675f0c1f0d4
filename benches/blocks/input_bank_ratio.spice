* input_bank conductance of each gain step against step 0
* ----------------------------------------------------------------------------
* input_bank_ratio.spice   Gain-step conductance ratios of input_bank
* ----------------------------------------------------------------------------

* The first line is the title for sign-off and a comment where
* input_bank_tb.spice includes this deck.

.include spice/input_bank.spice

.param step = 0
.param drive = 10m
.param side = 1

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------
* The summing node is held at the virtual ground level and the input steps
* a little either side of it. The conductance of the connected branches,
* switches included, is the change of i(vsum) over the change of v(in), which
* leaves out the junction leakage of the inner nodes at 125 C.
VDDA  vdda 0 {vdd}
VSUM  sum  0 {vdd/2}
VIN   in   0 {vdd/2 + side*drive}
VEN0  en0  0 {(step >= 1) * vdd}
VEN1  en1  0 {(step >= 2) * vdd}
VEN2  en2  0 {(step >= 3) * vdd}

Xdut in sum en0 en1 en2 vdda 0 input_bank

.control
set num_threads=1
set noaskquit

* ----------------------------------------------------------------------------
* Step 0, then steps 1 to 3 against their design ratios
* ----------------------------------------------------------------------------
* The design ratios are those of the drawn segment lengths, which set each
* step to 6.02 dB in the filter.
set design = ( 2.0128 4.0815 8.406 )
foreach n 0 1 2 3
  alterparam step = $n
  alterparam side = 1
  reset
  op
  let high = i(vsum)
  let vhigh = v(in)
  set high = $&high
  set vhigh = $&vhigh
  alterparam side = -1
  reset
  op
  let g = ($high - i(vsum)) / ($vhigh - v(in))
  if $n = 0
    let g0_us = g * 1e6
    echo "g0_us = $&g0_us"
    set g0 = $&g
  else
    let ratio = g / $g0
    let error = 100 * (ratio / $design[$n] - 1)
    echo "ratio_step{$n} = $&ratio"
    echo "ratio_error_pct = $&error"
  end
end
.endc

.end
