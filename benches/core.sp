Converter core alone at 3 nA: period, dead time, start level and trim table
* ----------------------------------------------------------------------------
* core.sp   Converter core periods, reset start level and trim table
* ----------------------------------------------------------------------------

.include circuits/core.spice
.param isense=3n table=0
.csparam table={table} supply={vdd}

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* sensor and threshold
Isens  0      vint   {isense}
Rsens  vint   0      100G
Csens  vint   0      10f
Vref   vrs    0      0.6
Rref   vrs    vref   10k
Vrst   rsts   0      pwl(0 0 5u 0 5.005u {vdd})
Rrst   rsts   rst_n  1k

* loads: ring mirrors, packetizer start, event qualifier and gate
Xstart rst    vdd    rst_n  0  0  vdd  vdd  q  sky130_fd_sc_hd__dfrtp_1
Xarm   rst    vdd    rst_n  0  0  vdd  vdd  armed  sky130_fd_sc_hd__dfrtn_1
Xgate  rst    armed  0  0  vdd  vdd  ev  sky130_fd_sc_hd__and2_2
Cload  vbn    0      10f
Cload2 vbp    0      10f

* trim at its reset code 1000, or from code 0 for the table
Vt3    ts3    0      pwl(0 {vdd * (1 - table)})
Vt2    ts2    0      pwl(0 0)
Vt1    ts1    0      pwl(0 0)
Vt0    ts0    0      pwl(0 0)
Rt3    ts3    trim3  1k
Rt2    ts2    trim2  1k
Rt1    ts1    trim1  1k
Rt0    ts0    trim0  1k

Xdut   vint vref rst_n rst vbn vbp trim3 trim2 trim1 trim0 vdd 0  core

.save v(vint) v(rst) i(vsrc)

.control
if table = 0

* reset code
* The run pauses at the edges of rst after the power-on hold and ends
* 20 ns after the fourth conversion's rise.
stop when time > 6u
tran 10n 400u 0 0.2u
let rises = 0
while rises < 3
  delete all
  stop when v(rst) > 0.9
  resume
  delete all
  stop when v(rst) < 0.9
  resume
  let rises = rises + 1
end
delete all
stop when v(rst) > 0.9
resume
let end_at = time[length(time) - 1] + 20e-9
delete all
stop when time > $&end_at
resume
meas tran e1 when v(rst)=0.9 rise=1
meas tran e2 when v(rst)=0.9 rise=2
meas tran e4 when v(rst)=0.9 rise=4
meas tran f2 when v(rst)=0.9 fall=1 from=e2
meas tran vmax max v(vint) from=e1 to=e2
let t_start = f2 + 100n
meas tran vstart find v(vint) at=t_start
let isense_value = 3e-9
let period_us = (e4 - e2)/2*1e6
let gain_khz_per_na = 1/((e4-e2)/2)/isense_value*1e-12
let dead_ns = (f2 - e2)*1e9
let vstart_mv = vstart*1e3
meas tran iavg avg i(vsrc) from=e2 to=e4
let i_ua = -iavg*1e6
print period_us gain_khz_per_na dead_ns vstart_mv i_ua

else

* trim table, one period a code
* The first ramp after the release runs at code 0 and the next period is
* its own. Each later code is set inside the reset that ends a period,
* while the reset switch holds vint at vss, so every bottom plate starts
* the next ramp as it does in steady state at that code. The pins move over
* 200 ns, because a switch cut off in 5 ns leaves half its channel charge on
* its plate, which then drifts back through the next ramp and lengthened
* that period by up to 2%.
stop when time > 6u
tran 10n 1.2m 0 0.2u
let now = vector(6)
let level = vector(6)
let code = 0
let rise = 0
while rise < 17
  delete all
  stop when v(rst) > 0.9
  resume
  let rise = rise + 1
  if rise > 1 & rise < 17
    let code = rise - 1
    let now[2] = time[length(time) - 1] + 20e-9
    let now[4] = now[2] + 200e-9
    let bit = 8
    let pin = 3
    while pin >= 0
      let old = floor((code - 1) / bit) - 2 * floor((code - 1) / (2 * bit))
      let new = floor(code / bit) - 2 * floor(code / (2 * bit))
      let level[0] = 0
      let level[1] = old * supply
      let level[2] = now[2]
      let level[3] = old * supply
      let level[4] = now[4]
      let level[5] = new * supply
      if pin = 3
        alter vt3 pwl = level
      end
      if pin = 2
        alter vt2 pwl = level
      end
      if pin = 1
        alter vt1 pwl = level
      end
      if pin = 0
        alter vt0 pwl = level
      end
      let bit = bit / 2
      let pin = pin - 1
    end
  end
  delete all
  stop when v(rst) < 0.9
  resume
end
delete all
let end_at = time[length(time) - 1] + 20e-9
stop when time > $&end_at
resume

* gain at each code, and each step as a fall in percent
let gain = vector(16)
let step = vector(15)
let index = 0
while index < 16
  let first = index + 1
  let second = index + 2
  meas tran ra when v(rst)=0.9 rise=$&first
  meas tran rb when v(rst)=0.9 rise=$&second
  let gain[index] = 1 / (rb - ra) / 3e-9 * 1e-12
  let value = gain[index]
  echo "gain_code$&index = $&value"
  let index = index + 1
end
let index = 0
let steps_rising = 0
while index < 15
  let step[index] = (gain[index] - gain[index + 1]) / gain[index] * 100
  if step[index] <= 0
    let steps_rising = steps_rising + 1
  end
  let index = index + 1
end
let step_max_pct = maximum(step)
let step_min_pct = minimum(step)
let range_up_pct = (gain[0] / gain[8] - 1) * 100
let range_down_pct = (1 - gain[15] / gain[8]) * 100
print steps_rising step_max_pct step_min_pct range_up_pct range_down_pct

end
rusage all
.endc
.end
