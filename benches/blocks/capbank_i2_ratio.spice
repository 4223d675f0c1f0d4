capbank_i2 worst error of the code law over the 32 codes
* ----------------------------------------------------------------------------
* capbank_i2_ratio.spice   Code law of the drawn I2 bank
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, code and bank
* ---------------------------------------------------------------------------

Vdda vdda 0 {vdd}
Vt4  t4   0 0
Vt3  t3   0 0
Vt2  t2   0 0
Vt1  t1   0 0
Vt0  t0   0 0
Vtb4 tb4  0 {vdd}
Vtb3 tb3  0 {vdd}
Vtb2 tb2  0 {vdd}
Vtb1 tb1  0 {vdd}
Vtb0 tb0  0 {vdd}

* The plate is held at AC ground, so the current in Vplate is the transfer
* admittance from vg to plate, and grounded parasitics drop out.
Vvg    vg    0 dc {vdd/2} ac 1
Vplate plate 0 dc {vdd/2}
Xdut plate vg t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda 0 capbank_i2

.control
set num_threads=1
op
let supply = v(vdda)
set supply = $&supply

* C0 is the bank's own capacitance at code 10
set worst = 0
foreach code 10 0 1 2 3 4 5 6 7 8 9 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let n = $code
  foreach bit 0 1 2 3 4
    let on = floor(n / 2^$bit) - 2*floor(n / 2^($bit + 1))
    let high = on * $supply
    let low = (1 - on) * $supply
    alter vt{$bit} dc = $&high
    alter vtb{$bit} dc = $&low
  end
  ac lin 1 1e6 1e6
  let cap = abs(imag(i(vplate)) / (2*pi*1e6))
  if $code = 10
    set c0 = $&cap
    echo "cap_n10_pf = $&cap"
  end
  let error = 100 * (cap / ($c0 * (0.75 + 0.025 * $code)) - 1)
  let size = abs(error)
  echo "ratio_error_pct_n$code = $&error"
  if size > $worst
    set worst = $&size
  end
end
echo "ratio_error_pct = $worst"
.endc

.end
