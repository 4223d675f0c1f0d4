vcm_gen level against half of vdda
* ----------------------------------------------------------------------------
* vcm_gen_level.spice   Level of vcm_gen against vdda/2
* ----------------------------------------------------------------------------

.include spice/vcm_gen.spice

Vdda vdda 0 {vdd}
Xdut vcm vdda 0 vcm_gen
Cpin vcm 0 1p                                   ; vcm pin and six CMFB gates

.control
set num_threads=1
op
let error = (v(vcm) - v(vdda) / 2) * 1e3
let idd = -i(vdda) * 1e6
echo "vcm_error_mv = $&error"
echo "idd_ua = $&idd"
.endc

.end
