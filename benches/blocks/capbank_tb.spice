capbank_tb  capacitance, switch resistance and open-branch shorts of one bank
* ----------------------------------------------------------------------------
* capbank_tb.spice   Capacitance, switch resistance and shorts of capbank
* ----------------------------------------------------------------------------

.include build/models/tt.spice
.include spice/capbank.spice

.param vdda = {vdd}
.param cnom = 4.94p
.param bit4 = 0  bit3 = 0  bit2 = 0  bit1 = 0  bit0 = 0

* ----------------------------------------------------------------------------
* Supplies and code
* ----------------------------------------------------------------------------
VDDA  vdda 0 {vdda}
VSSA  vssa 0 0
VT4   t4  0 {bit4*vdda}
VT3   t3  0 {bit3*vdda}
VT2   t2  0 {bit2*vdda}
VT1   t1  0 {bit1*vdda}
VT0   t0  0 {bit0*vdda}
VTB4  tb4 0 {(1-bit4)*vdda}
VTB3  tb3 0 {(1-bit3)*vdda}
VTB2  tb2 0 {(1-bit2)*vdda}
VTB1  tb1 0 {(1-bit1)*vdda}
VTB0  tb0 0 {(1-bit0)*vdda}

* ----------------------------------------------------------------------------
* Bank under test
* ----------------------------------------------------------------------------
* The plate is held at AC ground, so the current in VPLATE is the transfer
* admittance from vg to plate. Grounded parasitics at either node drop out.
VVG    vg    0 dc {vdda/2} ac 1
VPLATE plate 0 dc {vdda/2}
XDUT plate vg t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdda vssa capbank cnom={cnom}

.control
set num_threads=1
set noaskquit
let cnom  = 4.94e-12
let vrest = @vdda[dc]/2
let vpeak = vrest + 0.15

foreach code 0 10 31
  let n = $code
  let b4 = floor(n/16)
  let b3 = floor(n/8) - 2*floor(n/16)
  let b2 = floor(n/4) - 2*floor(n/8)
  let b1 = floor(n/2) - 2*floor(n/4)
  let b0 = n - 2*floor(n/2)
  alterparam bit4 = $&b4
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset

  * inner nodes with the plate at its positive peak
  alter vplate dc = $&vpeak
  op
  let follow = vector(5)
  let follow[0] = v(xdut.mid0) - (b0*v(vg) + (1 - b0)*v(plate))
  let follow[1] = v(xdut.mid1) - (b1*v(vg) + (1 - b1)*v(plate))
  let follow[2] = v(xdut.mid2) - (b2*v(vg) + (1 - b2)*v(plate))
  let follow[3] = v(xdut.mid3) - (b3*v(vg) + (1 - b3)*v(plate))
  let follow[4] = v(xdut.mid4) - (b4*v(vg) + (1 - b4)*v(plate))
  let offset = vecmax(abs(follow))
  echo "mid_offset_n$code = $&offset"
  let ivg = -i(vvg)
  echo "ileak_vg_n$code = $&ivg"
  alter vplate dc = $&vrest

  ac dec 50 100k 1g
  let ctrans = imag(i(vplate))/(2*pi*frequency)
  let cvg    = imag(-i(vvg))/(2*pi*frequency) - ctrans
  let rs     = real(1/i(vplate))
  meas ac cap  find ctrans at=1e6
  meas ac cpar find cvg    at=1e6
  meas ac r100 find rs     at=100e6
  meas ac r250 find rs     at=250e6
  meas ac r400 find rs     at=400e6
  meas ac rmax max  rs     from=100e6 to=400e6

  * error against the code and against the bank's own MIM values
  let mims   = @c.xdut.xc0.c1[capacitance]*(30 + 16*b4 + 8*b3 + 4*b2 + 2*b1 + b0)
  let target = cnom*(0.75 + 0.025*n)
  let error  = 100*(cap/target - 1)
  let excess = cap - mims
  echo "cap_n$code = $&cap"
  echo "cap_error_pct_n$code = $&error"
  echo "cap_from_switches_n$code = $&excess"
  echo "cap_vg_to_ground_n$code = $&cpar"
  echo "rs_100meg_n$code = $&r100"
  echo "rs_250meg_n$code = $&r250"
  echo "rs_400meg_n$code = $&r400"
  echo "rs_max_n$code = $&rmax"
  set capval = $&cap

  * plate to ground, which adds to Rc as 1 + cplate/C(N)
  alter vvg    ac = 0
  alter vplate ac = 1
  ac dec 50 100k 1g
  let cplate = imag(-i(vplate) - i(vvg))/(2*pi*frequency)
  meas ac cpl find cplate at=1e6
  let factor = 1 + cpl/$capval
  echo "cap_plate_to_ground_n$code = $&cpl"
  echo "rc_factor_n$code = $&factor"
  alter vvg    ac = 1
  alter vplate ac = 0
end
.endc

.end
