Ring oscillator clock into five flip-flop clock pins
* ----------------------------------------------------------------------------
* ring.sp   Ring period, first edge and supply current
* ----------------------------------------------------------------------------

* supply, with the ring and its load measured apart
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n
Vring  vdd    vring  0
Vload  vdd    vload  0

Xbias  vbn    vbp    vdd    0      bias

* enable from 5 us to 20 us
Ven    es     0      pwl(0 0 5u 0 5.005u {vdd} 20u {vdd} 20.005u 0)
Ren    es     en     1k

Xdut   en     clk    vbn    vbp    vring  0      ring

* packetizer load: five clock pins and wiring
Vrst   rs     0      pwl(0 0 1u 0 1.005u {vdd})
Rrst   rs     rst_n  1k
Xff1   clk    0      rst_n  0      0      vload  vload  q1     sky130_fd_sc_hd__dfrtp_1
Xff2   clk    0      rst_n  0      0      vload  vload  q2     sky130_fd_sc_hd__dfrtp_1
Xff3   clk    0      rst_n  0      0      vload  vload  q3     sky130_fd_sc_hd__dfrtp_1
Xff4   clk    0      rst_n  0      0      vload  vload  q4     sky130_fd_sc_hd__dfrtp_1
Xff5   clk    0      rst_n  0      0      vload  vload  q5     sky130_fd_sc_hd__dfrtp_1
Cwire  clk    0      8f

* Gear integration: trapezoidal ringing on the 0 V meters spoils the current averages
.option method=gear

.save v(clk) v(en) i(vring) i(vload)

.control
tran 1n 25u 0 5n

let t_en    = -1
let t_first = -1
let t_second = -1
let t_last  = -1
let i_ring  = -1
let i_load  = -1
let i_stop  = -1
meas tran t_en     when v(en)=0.9 rise=1
meas tran t_first  when v(clk)=0.9 rise=1
meas tran t_second when v(clk)=0.9 rise=2
meas tran t_last   when v(clk)=0.9 rise=10
meas tran i_ring   avg i(vring) from=t_second to=t_last
meas tran i_load   avg i(vload) from=t_second to=t_last
meas tran i_stop   avg i(vring) from=22u to=25u

if (t_en > 0) & (t_first > t_en) & (t_last > t_second) & (i_ring > 0) & (i_stop > -1e-9)
  let period_us     = (t_last - t_second)/8*1e6
  let freq_mhz      = 1/period_us
  let first_edge_us = (t_first - t_en)*1e6
  let i_run_ua      = (i_ring + i_load)*1e6
  let i_stop_na     = i_stop*1e9
  echo "freq_mhz = $&freq_mhz"
  echo "period_us = $&period_us"
  echo "first_edge_us = $&first_edge_us"
  echo "i_run_ua = $&i_run_ua"
  echo "i_stop_na = $&i_stop_na"
else
  echo "error: ring did not run or was not measured"
end
rusage
.endc
.end
