* kirqtrimfilter loop gain of each op-amp in place, codes 0 and 31

* ----------------------------------------------------------------------------
* loop.spice   Loop gain of each op-amp in its integrator
* ----------------------------------------------------------------------------

* The loop is opened with Tian's two injections at each op-amp output. The
* series voltage is injected as its Norton current across the 1 Ohm output
* wire, so the filter keeps its own netlist. Each loop gain is written out
* and its margins are taken by benches/loop_margins.py.

* Source stepping finds the operating point about 1.5 times faster than gmin
* stepping at slow_cold and fast_hot. At tt it fails, and ngspice falls back
* to its transient operating point.
.options gminsteps=0

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/kirqtrimfilter.spice

* ----------------------------------------------------------------------------
* Filter, source and load as in the receiver
* ----------------------------------------------------------------------------

Vdda   vdda 0 {vdd}
Vssa   vssa 0 0
Emix   mixcm 0 vcm 0 1
Rip    mixcm in_ip 100
Rin    mixcm in_in 100
Rqp    mixcm in_qp 100
Rqn    mixcm in_qn 100
Rtp    mixcm tst_p 100
Rtn    mixcm tst_n 100

Vvccd  vccd   0 {vccd}
Vcode4 scode4 0 0
Vcode3 scode3 0 0
Vcode2 scode2 0 0
Vcode1 scode1 0 0
Vcode0 scode0 0 0
Vcal   scal   0 0
Rcode4 scode4 code4 1k
Rcode3 scode3 code3 1k
Rcode2 scode2 code2 1k
Rcode1 scode1 code1 1k
Rcode0 scode0 code0 1k
Rcal   scal   cal_en 1k

.include $ROOT/benches/filter_load.spice

* ----------------------------------------------------------------------------
* Injection sources, all off until used
* ----------------------------------------------------------------------------

Ivp1i xf.xi1i.amp_p xf.o1ip dc 0 ac 0
Ivn1i xf.xi1i.amp_n xf.o1in dc 0 ac 0
Iip1i 0 xf.o1ip dc 0 ac 0
Iin1i 0 xf.o1in dc 0 ac 0
Ivp2i xf.xi2i.amp_p xf.o2ip dc 0 ac 0
Ivn2i xf.xi2i.amp_n xf.o2in dc 0 ac 0
Iip2i 0 xf.o2ip dc 0 ac 0
Iin2i 0 xf.o2in dc 0 ac 0
Ivp3i xf.xi3i.amp_p xf.o3ip dc 0 ac 0
Ivn3i xf.xi3i.amp_n xf.o3in dc 0 ac 0
Iip3i 0 xf.o3ip dc 0 ac 0
Iin3i 0 xf.o3in dc 0 ac 0
Ivp1q xf.xi1q.amp_p xf.o1qp dc 0 ac 0
Ivn1q xf.xi1q.amp_n xf.o1qn dc 0 ac 0
Iip1q 0 xf.o1qp dc 0 ac 0
Iin1q 0 xf.o1qn dc 0 ac 0
Ivp2q xf.xi2q.amp_p xf.o2qp dc 0 ac 0
Ivn2q xf.xi2q.amp_n xf.o2qn dc 0 ac 0
Iip2q 0 xf.o2qp dc 0 ac 0
Iin2q 0 xf.o2qn dc 0 ac 0
Ivp3q xf.xi3q.amp_p xf.o3qp dc 0 ac 0
Ivn3q xf.xi3q.amp_n xf.o3qn dc 0 ac 0
Iip3q 0 xf.o3qp dc 0 ac 0
Iin3q 0 xf.o3qn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
save v(xf.o1ip) v(xf.o1in) v(xf.o2ip) v(xf.o2in) v(xf.o3ip) v(xf.o3in) v(xf.o1qp) v(xf.o1qn) v(xf.o2qp) v(xf.o2qn) v(xf.o3qp) v(xf.o3qn) v(vccd) v(vdda)
save v(xf.xi1i.amp_p) v(xf.xi1i.amp_n) v(xf.xi2i.amp_p) v(xf.xi2i.amp_n) v(xf.xi3i.amp_p) v(xf.xi3i.amp_n)
save v(xf.xi1q.amp_p) v(xf.xi1q.amp_n) v(xf.xi2q.amp_p) v(xf.xi2q.amp_n) v(xf.xi3q.amp_p) v(xf.xi3q.amp_n)

foreach code 0 31
  if $code > 0
    op
    let level = v(vccd)
    alter vcode4 dc = $&level
    alter vcode3 dc = $&level
    alter vcode2 dc = $&level
    alter vcode1 dc = $&level
    alter vcode0 dc = $&level
  end

  * operating point, checked against vdda/2 by the margin script
  op
  wrdata levels_{$code}.txt v(vdda) v(xf.o1ip) v(xf.o1in) v(xf.o2ip) v(xf.o2in) v(xf.o3ip) v(xf.o3in) v(xf.o1qp) v(xf.o1qn) v(xf.o2qp) v(xf.o2qn) v(xf.o3qp) v(xf.o3qn)

  foreach k 1i 2i 3i 1q 2q 3q
    * half of the unit injection on each side, opposite for the differential loop
    foreach sign -0.5 0.5
      alter ivp{$k} ac = 0.5
      alter ivn{$k} ac = $sign
      ac dec 30 1e6 5e9
      if $sign < 0
        let vb = (v(xf.o{$k}p) - v(xf.o{$k}n)) / 2
      else
        let vb = (v(xf.o{$k}p) + v(xf.o{$k}n)) / 2
      end
      let tv = -(vb - 0.5) / vb
      set vplot = $curplot
      alter ivp{$k} ac = 0
      alter ivn{$k} ac = 0
      alter iip{$k} ac = 0.5
      alter iin{$k} ac = $sign
      ac dec 30 1e6 5e9
      if $sign < 0
        let ir = (v(xf.xi{$k}.amp_p) - v(xf.o{$k}p) - v(xf.xi{$k}.amp_n) + v(xf.o{$k}n)) / 2
        set mode = dm
      else
        let ir = (v(xf.xi{$k}.amp_p) - v(xf.o{$k}p) + v(xf.xi{$k}.amp_n) - v(xf.o{$k}n)) / 2
        set mode = cm
      end
      alter iip{$k} ac = 0
      alter iin{$k} ac = 0
      * T = (Tv Ti - 1) / (Tv + Ti + 2), with Ti = -ir / ix the ratio of the
      * wire current to the load's. With ir taken the other way round, an
      * op-amp whose inputs are held at AC ground still read 6.8 dB.
      let tvi = {$vplot}.tv
      let ix = 0.5 + ir
      let loop = (-tvi * ir - ix) / (tvi * ix - ir + 2 * ix)
      wrdata loop_{$mode}_{$k}_{$code}.txt loop
    end
  end
end
.endc

.end
