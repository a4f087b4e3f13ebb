Gated ring clocking two packets into nine flip-flop clock pins
* ----------------------------------------------------------------------------
* ring.sp   Ring period, start, stop and held bias over two packets
* ----------------------------------------------------------------------------

* supply, with the ring and its load measured apart
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n
Vring  vdd    vring  0
Vload  vdd    vload  0

Xbias  vbn    vbp    vdd    0      bias
Xdut   en     rst_n  clk    vbn    vbp    vring  0      ring

* packetizer load: nine clock pins and wiring
Vrst   rs     0      pwl(0 0 1u 0 1.005u {vdd})
Rrst   rs     rst_n  1k
Xff1   clk    0      rst_n  0      0      vload  vload  q1     sky130_fd_sc_hd__dfrtp_1
Xff2   clk    0      rst_n  0      0      vload  vload  q2     sky130_fd_sc_hd__dfrtp_1
Xff3   clk    0      rst_n  0      0      vload  vload  q3     sky130_fd_sc_hd__dfrtp_1
Xff4   clk    0      rst_n  0      0      vload  vload  q4     sky130_fd_sc_hd__dfrtp_1
Xff5   clk    0      rst_n  0      0      vload  vload  q5     sky130_fd_sc_hd__dfrtp_1
Xff6   clk    0      rst_n  0      0      vload  vload  q6     sky130_fd_sc_hd__dfrtp_1
Xff7   clk    0      rst_n  0      0      vload  vload  q7     sky130_fd_sc_hd__dfrtp_1
Xff8   clk    0      rst_n  0      0      vload  vload  q8     sky130_fd_sc_hd__dfrtp_1
Xff9   clk    0      rst_n  0      0      vload  vload  q9     sky130_fd_sc_hd__dfrtp_1
Cwire  clk    0      8f

* ----------------------------------------------------------------------------
* Enable as the packetizer drives it
* ----------------------------------------------------------------------------

* en rises at 5 us and again at 162 us, and the control block drops it
* 1 ns after clk rise 5 of each packet, so the stop between the packets
* lasts at least 150 us for any first packet shorter than 7 us. An XSPICE
* model of the packetizer's enable would hold the whole run at a truncation
* tolerance of one (trtol), which doubles the points of every packet.
* en is the rises of Vrise less the falls of Vfall. The rises are written
* here, so that ngspice steps onto them after the long stop. Only Vfall is
* altered, at clk rise 5 for an edge 1 ns later, and with a vector, because
* $& prints six digits, which cannot place a 0.2 ns edge late in the record.
Vrise  rises  0      pwl(0 0 5u 0 5.0002u {vdd} 162u {vdd} 162.0002u {2 * vdd})
Vfall  rises  ens    pwl(0 0 1 0)
Ren    ens    en     1k

* Gear integration: trapezoidal ringing on the 0 V meters spoils the current averages
.option method=gear

.csparam supply = {vdd}

* stopped ring at the start
* The ring also has an operating point with its three stages at their trip
* level and run high, which a transient leaves only slowly or not at all.
* A nodeset on clk, and then on every node of the stopped ring, still let
* the solver settle there in some runs, so the transient starts from the
* stopped ring, held only while the operating point is found.
.ic v(clk)=0 v(xdut.run)=0 v(xdut.stage1)={vdd} v(xdut.stage2)=0 v(xdut.stage3)={vdd}
.save v(clk) v(en) v(vbn) v(vbp) v(vdd) v(xdut.run) v(xdut.stage1) i(vring) i(vload)

* ----------------------------------------------------------------------------
* Figures from the second packet
* ----------------------------------------------------------------------------

.control

* en as the packetizer drives it
* Rises are counted from each enable, because the operating point can leave
* the ring in its unstable equilibrium with clk high until it settles.
stop when time > 4.9u
tran 1n 172u 0 2u
let rises = 0
while rises < 5
  delete all
  stop when v(clk) < 0.9
  resume
  delete all
  stop when v(clk) > 0.9
  resume
  let rises = rises + 1
end
compose fall_pwl values 0 0 1 0 1 1 2 1 3 1
let fall_pwl[2] = time[length(time) - 1] + 1e-9
let fall_pwl[4] = fall_pwl[2] + 0.2e-9
let fall_pwl[5] = supply
let fall_pwl[7] = supply
let fall_pwl[9] = supply
alter vfall pwl = fall_pwl
delete all
stop when time > 161.9u
resume
let rises = 0
while rises < 5
  delete all
  stop when v(clk) < 0.9
  resume
  delete all
  stop when v(clk) > 0.9
  resume
  let rises = rises + 1
end
let fall_pwl[6] = time[length(time) - 1] + 1e-9
let fall_pwl[8] = fall_pwl[6] + 0.2e-9
let fall_pwl[9] = 2 * supply
alter vfall pwl = fall_pwl
delete all
resume

let t_en1    = -1
let t_fifth1 = -1
let t_stop1  = -1
let t_en2    = -1
let t_first  = -1
let t_second = -1
let t_fifth  = -1
let t_stop2  = -1
let i_ring   = -1
let i_load   = -1
let i_stop   = -1
let t_fourth = -1
let t_fall4  = -1
let t_s1_run = -1
let t_run    = -1
let t_low1   = -1
let t_low2   = -1

* edges counted from each enable, because the operating point can leave the
* ring in its unstable equilibrium with clk high until it settles
meas tran t_en1    when v(en)=0.9 rise=1
meas tran t_en2    when v(en)=0.9 rise=2
meas tran t_fifth1 when v(clk)=0.9 rise=5 td=t_en1
meas tran t_stop1  when v(clk)=0.9 fall=1 td=t_fifth1
meas tran t_first  when v(clk)=0.9 rise=1 td=t_en2
meas tran t_second when v(clk)=0.9 rise=2 td=t_en2
meas tran t_fifth  when v(clk)=0.9 rise=5 td=t_en2
meas tran t_stop2  when v(clk)=0.9 fall=1 td=t_fifth

* stop against stage 1, on levels as fractions of the rail
let clk_rail    = v(clk)/v(vdd)
let run_rail    = v(xdut.run)/v(vdd)
let stage1_rail = v(xdut.stage1)/v(vdd)
meas tran t_fourth when v(clk)=0.9 rise=4 td=t_en2
meas tran t_fall4  when v(clk)=0.9 fall=1 td=t_fourth
meas tran t_s1_run when stage1_rail=0.5 fall=1 td=t_fourth
meas tran t_run    when run_rail=0.5 fall=1 td=t_fifth
meas tran t_low1   when clk_rail=0.1 fall=1 td=t_stop1
meas tran t_low2   when clk_rail=0.1 fall=1 td=t_stop2

if (t_en1 > 0) & (t_fifth1 > t_en1) & (t_stop1 > t_fifth1) & (t_en2 > t_stop1 + 20u) & (t_first > t_en2) & (t_second > t_first) & (t_fifth > t_second) & (t_stop2 > t_fifth) & (t_fall4 > t_fourth) & (t_s1_run > t_fourth) & (t_run > t_fifth) & (t_low1 > t_stop1) & (t_en2 > t_low1) & (t_low2 > t_stop2)
  let stop_from = t_stop1 + 10u
  let stop_to   = t_en2 - 2u
  meas tran i_ring avg i(vring) from=t_second to=t_fifth
  meas tran i_load avg i(vload) from=t_second to=t_fifth
  meas tran i_stop avg i(vring) from=stop_from to=stop_to

  * bias excursions within 2 us of the second enable and stop
  let before_en   = t_en2 - 10n
  let after_en    = t_en2 + 2u
  let before_stop = t_stop2 - 10n
  let after_stop  = t_stop2 + 2u
  meas tran vbn_en0   find v(vbn) at=before_en
  meas tran vbn_en_hi max  v(vbn) from=t_en2 to=after_en
  meas tran vbn_en_lo min  v(vbn) from=t_en2 to=after_en
  meas tran vbp_en0   find v(vbp) at=before_en
  meas tran vbp_en_hi max  v(vbp) from=t_en2 to=after_en
  meas tran vbp_en_lo min  v(vbp) from=t_en2 to=after_en
  meas tran vbn_st0   find v(vbn) at=before_stop
  meas tran vbn_st_hi max  v(vbn) from=t_stop2 to=after_stop
  meas tran vbn_st_lo min  v(vbn) from=t_stop2 to=after_stop
  meas tran vbp_st0   find v(vbp) at=before_stop
  meas tran vbp_st_hi max  v(vbp) from=t_stop2 to=after_stop
  meas tran vbp_st_lo min  v(vbp) from=t_stop2 to=after_stop

  * Stage 1 has begun its next discharge when clk falls. In a running
  * period it passes half the rail t_s1_run - t_fall4 after that fall (before
  * it, if negative). A positive margin means that run fell first at the stop.
  * Stage 2 flips only once stage 1 nears an NMOS threshold, so a dip under
  * half the rail is harmless while clk stays low; stage1_stop_frac gives it.
  * clk's level after each stop, from 10 ns after it has fallen to a tenth of the rail
  let stop_to_end = t_stop2 + 2u
  let low1_from   = t_low1 + 10n
  let low2_from   = t_low2 + 10n
  meas tran stage1_stop_min min stage1_rail from=t_stop2 to=stop_to_end
  meas tran clk_pause_max   max clk_rail from=low1_from to=t_en2
  meas tran clk_end_max     max clk_rail from=low2_from to=stop_to_end
  let stop_margin_ns      = ((t_s1_run - t_fall4) - (t_run - t_stop2))*1e9
  let stage1_stop_frac    = stage1_stop_min
  let clk_after_stop_frac = clk_pause_max
  if clk_end_max > clk_pause_max
    let clk_after_stop_frac = clk_end_max
  end
  let rail_v              = v(vdd)[length(v(vdd)) - 1]

  let period_us          = (t_fifth - t_second)/3*1e6
  let freq_mhz           = 1/period_us
  let first_period_ratio = (t_second - t_first)*1e6/period_us
  let first_edge_us      = (t_first - t_en2)*1e6
  let stop_us            = (t_stop2 - t_en2)*1e6
  let pause_us           = (t_en2 - t_stop1)*1e6
  let i_run_ua           = (i_ring + i_load)*1e6
  let i_stop_na          = i_stop*1e9
  let vbn_enable_mv      = max(abs(vbn_en_hi - vbn_en0), abs(vbn_en_lo - vbn_en0))*1e3
  let vbp_enable_mv      = max(abs(vbp_en_hi - vbp_en0), abs(vbp_en_lo - vbp_en0))*1e3
  let vbn_stop_mv        = max(abs(vbn_st_hi - vbn_st0), abs(vbn_st_lo - vbn_st0))*1e3
  let vbp_stop_mv        = max(abs(vbp_st_hi - vbp_st0), abs(vbp_st_lo - vbp_st0))*1e3
  echo "freq_mhz = $&freq_mhz"
  echo "period_us = $&period_us"
  echo "first_period_ratio = $&first_period_ratio"
  echo "first_edge_us = $&first_edge_us"
  echo "stop_us = $&stop_us"
  echo "pause_us = $&pause_us"
  echo "i_run_ua = $&i_run_ua"
  echo "i_stop_na = $&i_stop_na"
  echo "vbn_enable_mv = $&vbn_enable_mv"
  echo "vbp_enable_mv = $&vbp_enable_mv"
  echo "vbn_stop_mv = $&vbn_stop_mv"
  echo "vbp_stop_mv = $&vbp_stop_mv"
  echo "stop_margin_ns = $&stop_margin_ns"
  echo "stage1_stop_frac = $&stage1_stop_frac"
  echo "clk_after_stop_frac = $&clk_after_stop_frac"
  echo "rail_v = $&rail_v"
else
  echo "error: ring did not run two packets of five rises or was not measured"
end
rusage all
.endc
.end
