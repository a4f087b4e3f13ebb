Piatik bias start-up from a supply step
* ----------------------------------------------------------------------------
* startup.sp   Bias start-up after a source step from zero
* ----------------------------------------------------------------------------

* supply step from zero
Vsrc    src   0     pwl(0 0 10n {vdd})
Rfeed   src   vdd   10k
Cstore  vdd   0     1n
Vbias   vdd   vddb  0

Xbias   vbn   vbp   vddb  0     bias

* consumer mirrors
* Comparator tail (two units) and second stage (1.5 units) from vbp, the
* one-shot sink from vbn, and the ring's devices, whose drains sit on their
* own rails: its four-unit sink, which the reset joins to vbn, as one device
* of the same area, and ten units on vbp as margin for a PMOS mirror.
XLT1    dcmp  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1   l=2  ad=0.29  as=0.29  pd=2.58  ps=2.58
XLT2    dcmp  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1   l=2  ad=0.29  as=0.29  pd=2.58  ps=2.58
XLS2    dcmp  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1.5 l=2  ad=0.435 as=0.435 pd=3.58  ps=3.58
Vcmp    dcmp  0     0
XLO     dshot vbn   0     0     sky130_fd_pr__nfet_01v8  w=1   l=2  ad=0.29  as=0.29  pd=2.58  ps=2.58
Vshot   vdd   dshot 0
XLRN    drn   vbn   0     0     sky130_fd_pr__nfet_01v8  w=6.4 l=3.15 ad=1.856 as=1.856 pd=13.38 ps=13.38
Vrn     drn   0     0
XLRP    drp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8  w=10  l=2  ad=2.9   as=2.9   pd=20.58 ps=20.58
Vrp     vdd   drp   0

* Iref copy
* A unit NMOS whose drain is held at vbn copies Iref, so the settling seen
* is that of the reference and not of a mirror's drain voltage.
Ecopy   dcopy 0     vbn   0     1
Vcopy   dcopy dref  0
XLC     dref  vbn   0     0     sky130_fd_pr__nfet_01v8  w=1   l=2  ad=0.29  as=0.29  pd=2.58  ps=2.58

.save v(vdd) i(vcopy) i(vbias)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 100u 0 0.2u uic
wrdata startup.txt v(vdd) i(vcopy) i(vbias)

* final values
let rail_end = -1
let iref_end = -1
let ibias_end = -1
meas tran rail_end avg v(vdd) from=95u to=100u
meas tran iref_end avg i(vcopy) from=95u to=100u
meas tran ibias_end avg i(vbias) from=95u to=100u
if rail_end < 0 or ibias_end < 0 or iref_end < -0.5
  echo "error: final rail, Iref or supply current not measured"
  quit 1
end

* rail at 90 percent
let rail_below = v(vdd) lt 0.9 * rail_end
let rail_time = vecmax(rail_below * time)

* Iref settled within 5 percent
* A bias that never leaves its zero state gets the record's length.
let time_us = 100
if iref_end > 20e-9
  let outside = abs(i(vcopy) - iref_end) gt 0.05 * iref_end
  let settle_time = vecmax(outside * time)
  let time_us = 0
  if settle_time > rail_time
    let time_us = (settle_time - rail_time) * 1e6
  end
end

let iref_na = iref_end * 1e9
let i_bias_ua = ibias_end * 1e6
let rail_us = rail_time * 1e6
echo "time_us = $&time_us"
echo "iref_na = $&iref_na"
echo "i_bias_ua = $&i_bias_ua"
echo "rail_90_us = $&rail_us"
rusage
.endc

.end
