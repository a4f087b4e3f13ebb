Piatik bias: reference current and its supply shift
* ----------------------------------------------------------------------------
* bias.sp   Bias reference current, rails and supply shift
* ----------------------------------------------------------------------------

* supply
Vsrc    src   0     {vdd}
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

* zero state at full rail
* Every run starts with the rail charged, vbp at the rail and vbn and the
* inner nodes at ground, so the loop must leave its zero state by itself.
.ic v(vdd)={vdd} v(vddb)={vdd} v(vbp)={vdd} v(vbn)=0

* Iref copy
* A unit NMOS whose drain is held at vbn copies Iref without the error of
* its 0.14 /V output conductance.
Ecopy   dcopy 0     vbn   0     1
Vcopy   dcopy dref  0
XLC     dref  vbn   0     0     sky130_fd_pr__nfet_01v8  w=1 l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(vbn) v(vbp) i(vcopy) i(vbias)

.control
set num_threads=1

* corner source
tran 0.1u 120u 0 0.5u uic
let iref_run = -1
let vbn_run = -1
let vbp_run = -1
let ibias_run = -1
meas tran iref_run avg i(vcopy) from=100u to=120u
meas tran vbn_run avg v(vbn) from=100u to=120u
meas tran vbp_run avg v(vbp) from=100u to=120u
meas tran ibias_run avg i(vbias) from=100u to=120u
if iref_run < 0 or vbn_run < 0 or vbp_run < 0 or ibias_run < 0
  echo "error: bias not measured at the corner source"
  quit 1
end
let outside = abs(i(vcopy) - iref_run) gt 0.05 * iref_run
let restart_us = vecmax(outside * time) * 1e6
set restart = "$&restart_us"
set iref_nominal = "$&iref_run"
set ibias = "$&ibias_run"
set vbn_v = "$&vbn_run"
set vbp_v = "$&vbp_run"

* low source
alter vsrc dc = 1.62
tran 0.1u 120u 0 0.5u uic
let iref_run = -1
meas tran iref_run avg i(vcopy) from=100u to=120u
if iref_run < 0
  echo "error: Iref not measured at 1.62 V"
  quit 1
end
set iref_low = "$&iref_run"

* high source
alter vsrc dc = 1.98
tran 0.1u 120u 0 0.5u uic
let iref_run = -1
meas tran iref_run avg i(vcopy) from=100u to=120u
if iref_run < 0
  echo "error: Iref not measured at 1.98 V"
  quit 1
end
set iref_high = "$&iref_run"

let iref_na = $iref_nominal * 1e9
let iref_shift_pct = 100 * abs($iref_high - $iref_low) / $iref_nominal
let i_bias_ua = $ibias * 1e6
echo "iref_na = $&iref_na"
echo "iref_shift_pct = $&iref_shift_pct"
echo "i_bias_ua = $&i_bias_ua"
echo "restart_us = $restart"
echo "vbn_v = $vbn_v"
echo "vbp_v = $vbp_v"
rusage
.endc

.end
