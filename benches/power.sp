Macro blocks at 3 nA: mean supply current of each block
* ----------------------------------------------------------------------------
* power.sp   Supply current of each block over two conversions
* ----------------------------------------------------------------------------

.include circuits/core.spice
.include build/packetizer/packetizer.spice

* supply, one meter a block
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n
Vcore  vdd    vcore  0
Vring  vdd    vring  0
Vpkt   vdd    vpkt   0
Vmod   vdd    vmod   0
Vevt   vdd    vevt   0

* sensor and threshold
Isens  0      vint   3n
Rsens  vint   0      100G
Csens  vint   0      10f
Vref   vrs    0      0.6
Rref   vrs    vref   10k

* address 5, tx on, power-on reset released at 5 us
Ra2    src    addr2  1k
Ra1    0      addr1  1k
Ra0    src    addr0  1k
Rtx    src    tx_en  1k
Vrst   rsts   0      pwl(0 0 5u 0 5.005u {vdd})
Rrst   rsts   rst_n  1k

* the macro's blocks as circuits/piatik.spice joins them
Xcore  vint   vref   rst_n  rst    vbn    vbp    vcore  0                   core
Xpkt   clk    rst    tx_en  addr2  addr1  addr0  rst_n  data  ring_en vpkt 0 packetizer
Xring  ring_en rst_n  clk   vbn    vbp    vring  0                          ring
Xmod   data   piezo  vmod   0                                               modulator
Xarm   rst    vevt   rst_n  0      0      vevt   vevt   armed               sky130_fd_sc_hd__dfrtn_1
Xeout  rst    armed  0      0      vevt   vevt   event                      sky130_fd_sc_hd__and2_2
Cw1    rst    0      10f
Cw2    clk    0      8f
Cw3    data   0      8f
Cw4    ring_en 0     6f
Cw5    vbn    0      10f
Cw6    vbp    0      10f
Cw7    piezo  0      20f

* piezo load, no carrier
Cp     piezo  0      62.75p
Rp     piezo  0      3552
Cev    event  0      50f

* Gear integration: trapezoidal ringing on the 0 V meters spoils the current averages
.option method=gear

.save v(event) v(src) i(vsrc) i(vcore) i(vring) i(vpkt) i(vmod) i(vevt)

.control
tran 10n 165u 0 0.5u

let e1 = -1
let e3 = -1
meas tran e1 when v(event)=0.9 rise=1
meas tran e3 when v(event)=0.9 rise=3
if (e1 > 0) & (e3 > e1)
  meas tran i_src  avg i(vsrc)  from=e1 to=e3
  meas tran i_core avg i(vcore) from=e1 to=e3
  meas tran i_ring avg i(vring) from=e1 to=e3
  meas tran i_pkt  avg i(vpkt)  from=e1 to=e3
  meas tran i_mod  avg i(vmod)  from=e1 to=e3
  meas tran i_evt  avg i(vevt)  from=e1 to=e3
  meas tran v_src  avg v(src)   from=e1 to=e3
  let total_ua       = -i_src*1e6
  let power_uw       = -i_src*v_src*1e6
  let core_ua        = i_core*1e6
  let ring_ua        = i_ring*1e6
  let packetizer_ua  = i_pkt*1e6
  let modulator_ua   = i_mod*1e6
  let event_ua       = i_evt*1e6
  let storage_ua     = total_ua - core_ua - ring_ua - packetizer_ua - modulator_ua - event_ua
  let period_us      = (e3 - e1)/2*1e6
  echo "total_ua = $&total_ua"
  echo "power_uw = $&power_uw"
  echo "core_ua = $&core_ua"
  echo "ring_ua = $&ring_ua"
  echo "packetizer_ua = $&packetizer_ua"
  echo "modulator_ua = $&modulator_ua"
  echo "event_ua = $&event_ua"
  echo "unaccounted_ua = $&storage_ua"
  echo "period_us = $&period_us"
else
  echo "error: fewer than three conversions in the record"
end
rusage all
.endc
.end
