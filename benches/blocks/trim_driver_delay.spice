trim_driver delay into the bit 4 switches of twelve banks
* ----------------------------------------------------------------------------
* trim_driver_delay.spice   Delay of trim_driver into its largest load
* ----------------------------------------------------------------------------

.include spice/capbank.spice
.include spice/trim_driver.spice

* ----------------------------------------------------------------------------
* Supplies and input
* ----------------------------------------------------------------------------
* The load banks have their own supply, so vdda carries only the driver.
Vdda   vdda  0 {vdd}
Vload  vload 0 {vdd}
Vcm    vcm   0 {vdd/2}
Vin    drive 0 pulse(0 {vccd} 5n 0.2n 0.2n 30n 80n)
Rlogic drive in 1k                              ; trim logic output resistance

Xdut in t tb vdda 0 trim_driver

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* Bit 4 of all twelve banks, four per size, with the other bits open.
XL1  vcm vcm t 0 0 0 0 tb vload vload vload vload vload 0 capbank cnom=4.94p
XL2  vcm vcm t 0 0 0 0 tb vload vload vload vload vload 0 capbank cnom=4.94p
XL3  vcm vcm t 0 0 0 0 tb vload vload vload vload vload 0 capbank cnom=4.94p
XL4  vcm vcm t 0 0 0 0 tb vload vload vload vload vload 0 capbank cnom=4.94p
XL5  vcm vcm t 0 0 0 0 tb vload vload vload vload vload 0 capbank cnom=3.40p
XL6  vcm vcm t 0 0 0 0 tb vload vload vload vload vload 0 capbank cnom=3.40p
XL7  vcm vcm t 0 0 0 0 tb vload vload vload vload vload 0 capbank cnom=3.40p
XL8  vcm vcm t 0 0 0 0 tb vload vload vload vload vload 0 capbank cnom=3.40p
XL9  vcm vcm t 0 0 0 0 tb vload vload vload vload vload 0 capbank cnom=4.98p
XL10 vcm vcm t 0 0 0 0 tb vload vload vload vload vload 0 capbank cnom=4.98p
XL11 vcm vcm t 0 0 0 0 tb vload vload vload vload vload 0 capbank cnom=4.98p
XL12 vcm vcm t 0 0 0 0 tb vload vload vload vload vload 0 capbank cnom=4.98p

Xbias vcm t vcm 0 sky130_fd_pr__nfet_01v8 w=40.0 l=0.15 nf=8    ; switch in the bias
+ ad=5.80 as=7.25 pd=42.3 ps=52.9
Cwt  t  0 0.3p                                  ; wire estimate, 1.5 mm over the macro
Cwtb tb 0 0.3p                                  ; wire estimate

.control
set num_threads=1

* edges from 10% to 90% of vdda, and delays from in at half of vccd to
* each output at half of vdda
tran 5p 80n
let low   = 0.1 * v(vdda)[0]
let high  = 0.9 * v(vdda)[0]
let rail  = 0.5 * v(vdda)[0]
let logic = 0.5 * vecmax(v(drive))
meas tran t_rise   trig v(t)  val=$&low  rise=1 targ v(t)  val=$&high rise=1
meas tran t_fall   trig v(t)  val=$&high fall=1 targ v(t)  val=$&low  fall=1
meas tran tb_rise  trig v(tb) val=$&low  rise=1 targ v(tb) val=$&high rise=1
meas tran tb_fall  trig v(tb) val=$&high fall=1 targ v(tb) val=$&low  fall=1
meas tran t_on     trig v(in) val=$&logic rise=1 targ v(t)  val=$&rail rise=1
meas tran t_off    trig v(in) val=$&logic fall=1 targ v(t)  val=$&rail fall=1
meas tran tb_off   trig v(in) val=$&logic rise=1 targ v(tb) val=$&rail fall=1
meas tran tb_on    trig v(in) val=$&logic fall=1 targ v(tb) val=$&rail rise=1
foreach edge t_rise t_fall tb_rise tb_fall
  let time = $edge * 1e9
  echo "edge_ns = $&time"
end
foreach edge t_on t_off tb_off tb_on
  let time = $edge * 1e9
  echo "delay_ns = $&time"
end
.endc

.end
