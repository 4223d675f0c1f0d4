gain_slice capacitance of each slice against its share of C1
* ----------------------------------------------------------------------------
* gain_slice_share.spice   Slices of C1 against their design shares
* ----------------------------------------------------------------------------

* C1 is 40 units of 7.70 um at code 10, 4.93 pF, drawn here from the kit's
* model at the corner, so the shares hold the corner's MIM spread on both
* sides of the ratio.

* ---------------------------------------------------------------------------
* Supply, enables and slices
* ---------------------------------------------------------------------------

Vdda vdda 0 {vdd}
Vg0  g0   0 {vdd}
Vg1  g1   0 {vdd}
Vg2  g2   0 {vdd}
Vgb0 gb0  0 0
Vgb1 gb1  0 0
Vgb2 gb2  0 0

* The plate is held at AC ground, so the current in Vplate is the transfer
* admittance from vg to plate, and grounded parasitics drop out.
Vvg    vg    0 dc {vdd/2} ac 1
Vplate plate 0 dc {vdd/2}
Xdut plate vg g0 g1 g2 gb0 gb1 gb2 vdda 0 gain_slice

Vref ref 0 dc {vdd/2} ac 1
Xref ref 0 sky130_fd_pr__cap_mim_m3_1 w=7.70 l=7.70 m=40 mult=40

.control
set num_threads=1
op
let supply = v(vdda)
set supply = $&supply

* all open, then each slice alone
ac lin 1 1e6 1e6
let open = abs(imag(i(vplate)) / (2*pi*1e6))
let c1 = abs(imag(i(vref)) / (2*pi*1e6))
set open = $&open
set c1 = $&c1
echo "c1_pf = $c1"
foreach slice 0 1 2
  alter vg{$slice} dc = 0
  alter vgb{$slice} dc = $supply
  ac lin 1 1e6 1e6
  let cap = abs(imag(i(vplate)) / (2*pi*1e6)) - $open
  let error = 100 * (cap / ($c1 * 0.0063 * 2^$slice) - 1)
  echo "slice{$slice}_ff = $&cap"
  echo "share_error_pct = $&error"
  alter vg{$slice} dc = $supply
  alter vgb{$slice} dc = 0
end
.endc

.end
