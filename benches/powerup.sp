Converter core from a source step with vint above the threshold
* ----------------------------------------------------------------------------
* powerup.sp   Core power-up, first event and the period after it
* ----------------------------------------------------------------------------

.include circuits/core.spice
.param   isense=3n  release=60u
.csparam isense={isense} release={release}

* supply step from zero
Vsrc   src    0      pwl(0 0 100n {vdd})
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* sensor and threshold
Isens  0      vint   {isense}
Rsens  vint   0      100G
Csens  vint   0      10f
Vref   vrs    0      0.6
Rref   vrs    vref   10k

* power-on reset
* Released at 2 us the input is well above the 0.3 V rail and the bias is
* still off, which is the case that an edge-triggered one-shot would stall in.
Vrst   rsts   0      pwl(0 0 {release} 0 {release + 5n} {vdd})
Rrst   rsts   rst_n  1k

* loads: ring mirrors, packetizer start, event qualifier and gate
Xstart rst    vdd    rst_n  0  0  vdd  vdd  q  sky130_fd_sc_hd__dfrtp_1
Xarm   rst    vdd    rst_n  0  0  vdd  vdd  armed  sky130_fd_sc_hd__dfrtn_1
Xgate  rst    armed  0  0  vdd  vdd  ev  sky130_fd_sc_hd__and2_2
Cload  vbn    0      10f
Cload2 vbp    0      10f

* trim at its reset code 1000
Rt3    src    trim3  1k
Rt2    0      trim2  1k
Rt1    0      trim1  1k
Rt0    0      trim0  1k

Xdut   vint vref rst_n rst vbn vbp trim3 trim2 trim1 trim0 vdd 0  core

.ic v(vint)=1.5
.save v(vint) v(rst) v(vdd)

.control
* release, first event and two periods at 7 kHz/nA, with margin
* The comparator holds rst high until the rail has nearly settled, which
* is 44 us at ss, so the record runs 60 us longer than four periods.
let tstop = release + 60e-6 + 4.2 / (7e12 * isense)
tran 10n $&tstop 0 0.2u uic
write powerup.raw v(vint) v(rst) v(vdd)

* integrator cleared, then its first ramp
let t_clear = -1
let t_ramp  = -1
let e1 = -1
let e2 = -1
let e3 = -1
meas tran t_clear when v(vint)=0.1 fall=1
if t_clear > 0
  meas tran t_ramp when v(vint)=0.3 rise=1 td=$&t_clear
end

* events: reset rising after the first ramp
if t_ramp > 0
  meas tran e1 when v(rst)=0.9 rise=1 td=$&t_ramp
  meas tran e2 when v(rst)=0.9 rise=2 td=$&t_ramp
  meas tran e3 when v(rst)=0.9 rise=3 td=$&t_ramp
end

* A loop that never starts gets the record's length, 100 periods and a ratio of 0.
let first_event_us = (tstop - release) * 1e6
let first_event_periods = 100
let first_period_ratio = 0
let period_us = 0
if e1 > release
  let first_event_us = (e1 - release) * 1e6
end
if (e2 > e1) & (e3 > e2) & (e1 > release)
  let first_event_periods = (e1 - release) / (e3 - e2)
  let first_period_ratio = (e2 - e1) / (e3 - e2)
  let period_us = (e3 - e2) * 1e6
end

echo "first_event_us = $&first_event_us"
echo "first_event_periods = $&first_event_periods"
echo "first_period_ratio = $&first_period_ratio"
echo "period_us = $&period_us"
rusage
.endc
.end
