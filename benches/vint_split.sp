Piatik capacitance at vint against its level, split by element
* ----------------------------------------------------------------------------
* vint_split.sp   Capacitance at vint split by element
* ----------------------------------------------------------------------------

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

Xbias  vbn    vbp    vdd    0      bias

* threshold
Vref   vrs    0      0.6
Rref   vrs    vref   10k

* vint held by a source, each element behind its own ammeter
Vhold  vint   0      0      ac 1
Vcmp   vint   inp    0
Vint   vint   vint_i 0
Vrst   rst    0      0
Xcmp   inp    vref   trig   vbp    vdd    0      comparator
Xint   vint_i rst    vdd    0      integrator

* integrator elements alone at the same level and gates
* Their sizes are copied from circuits/integrator.spice and must follow it.
Vmim   vint   mim    0
Vsw    vint   sw     0
Vdum   vint   dum    0
XC1    mim    0      sky130_fd_pr__cap_mim_m3_1  w=9.2 l=9.2
XMSW   sw     0      0      0      sky130_fd_pr__nfet_01v8  w=0.42 l=0.7   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDUM  dum    vdd    dum    0      sky130_fd_pr__nfet_01v8  w=0.42 l=0.35  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1

* levels over the ramp, below the trip
let levels = vector(24) * 0.025
let count = length(levels)
let c_cmp = levels * 0
let c_drain = levels * 0
let c_int = levels * 0
let c_mim = levels * 0
let c_sw = levels * 0
let c_dum = levels * 0
let index = 0
while index < count
  setplot const
  let level = levels[index]
  alter vhold dc = $&level
  op

  * XM1's gate-drain term, intrinsic only; the path names XM1's model, and
  * the overlap falls in the tail's share
  let cgd = abs(@m.xcmp.xm1.msky130_fd_pr__pfet_01v8[cgd])
  let vsd = v(xcmp.tail) - v(xcmp.a)
  let vsg = v(xcmp.tail) - v(vint)
  set cgd_text = "$&cgd"
  set vsd_text = "$&vsd"
  set vsg_text = "$&vsg"

  ac lin 1 1k 1k
  let w = 2 * pi * 1e3
  let cmp_ff = imag(i(vcmp)) / w * 1e15
  let drain_ff = $cgd_text * (1 - real(v(xcmp.a))) * 1e15
  let int_ff = imag(i(vint)) / w * 1e15
  let mim_ff = imag(i(vmim)) / w * 1e15
  let sw_ff = imag(i(vsw)) / w * 1e15
  let dum_ff = imag(i(vdum)) / w * 1e15
  set cmp_text = "$&cmp_ff"
  set drain_text = "$&drain_ff"
  set int_text = "$&int_ff"
  set mim_text = "$&mim_ff"
  set sw_text = "$&sw_ff"
  set dum_text = "$&dum_ff"

  setplot const
  let c_cmp[index] = $cmp_text
  let c_drain[index] = $drain_text
  let c_int[index] = $int_text
  let c_mim[index] = $mim_text
  let c_sw[index] = $sw_text
  let c_dum[index] = $dum_text
  let tail_ff = $cmp_text - $drain_text
  echo "point level_v=$&level c_cmp_ff=$cmp_text c_drain_ff=$drain_text c_tail_ff=$&tail_ff c_int_ff=$int_text c_mim_ff=$mim_text c_switch_ff=$sw_text c_dummy_ff=$dum_text vsd_v=$vsd_text vsg_v=$vsg_text"
  let index = index + 1
end

* charge over the ramp divided by its swing
let span = levels[count - 1]
let weights = levels * 0
let weights[0] = levels[1] / 2
let weights[count - 1] = (levels[count - 1] - levels[count - 2]) / 2
let index = 1
while index < count - 1
  let weights[index] = (levels[index + 1] - levels[index - 1]) / 2
  let index = index + 1
end
let ramp_cmp = mean(c_cmp * weights) * count / span
let ramp_drain = mean(c_drain * weights) * count / span
let ramp_tail = ramp_cmp - ramp_drain
let ramp_int = mean(c_int * weights) * count / span
let ramp_mim = mean(c_mim * weights) * count / span
let ramp_sw = mean(c_sw * weights) * count / span
let ramp_dum = mean(c_dum * weights) * count / span
echo "c_ramp_cmp_ff = $&ramp_cmp"
echo "c_ramp_drain_ff = $&ramp_drain"
echo "c_ramp_tail_ff = $&ramp_tail"
echo "c_ramp_int_ff = $&ramp_int"
echo "c_ramp_mim_ff = $&ramp_mim"
echo "c_ramp_switch_ff = $&ramp_sw"
echo "c_ramp_dummy_ff = $&ramp_dum"
rusage all
.endc
.end
