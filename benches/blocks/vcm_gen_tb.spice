vcm_gen_tb  level, current and corner of the common-mode reference
* ----------------------------------------------------------------------------
* vcm_gen_tb.spice   Level, current and corner of vcm_gen
* ----------------------------------------------------------------------------

.include build/models/tt.spice
.include spice/vcm_gen.spice

.param vdda = {vdd}

VDDA vdda 0 dc {vdda} ac 1
VSSA vssa 0 0
XDUT vcm vdda vssa vcm_gen
CPIN vcm vssa 1p                                ; vcm pin and six CMFB gates

.control
set num_threads=1
set noaskquit

op
let idd   = -i(vdda)
let error = v(vcm) - v(vdda)/2
echo "vcm = $&v(vcm)"
echo "vcm_error = $&error"
echo "idd = $&idd"

* vdda to vcm is 0.5 up to the corner
ac dec 100 1k 100meg
let gain = mag(v(vcm))
meas ac corner when gain=0.353553 fall=1
meas ac gain_6meg4 find gain at=6.4e6
echo "corner = $&corner"
echo "gain_6meg4 = $&gain_6meg4"
.endc

.end
