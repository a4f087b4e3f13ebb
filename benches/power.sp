Macro at 3 nA: mean supply current of each supply pin
* ----------------------------------------------------------------------------
* power.sp   Supply current of each pin over two conversions
* ----------------------------------------------------------------------------

.include circuits/piatik.spice

* supply, one meter a macro supply pin
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n
Vana   vdd    vdda   0
Vdig   vdd    vddd   0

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

* specification frame, trim at its reset code 1000
Rfrm   0      frame  1k
Rt3    src    trim3  1k
Rt2    0      trim2  1k
Rt1    0      trim1  1k
Rt0    0      trim0  1k

Xdut   vint   vref   addr2  addr1  addr0  tx_en  frame  trim3  trim2  trim1  trim0  rst_n  piezo  event  vdda  vddd  0  piatik

* piezo load, no carrier
Cp     piezo  0      62.75p
Rp     piezo  0      3552
Cev    event  0      50f

* Gear integration: trapezoidal ringing on the 0 V meters spoils the current averages
.option method=gear

* KLU halves the time of the matrix factor and solve, and this deck
* runs no .noise, which KLU breaks.
.option klu
.save v(event) v(src) i(vsrc) i(vana) i(vdig)

.control
tran 10n 165u 0 0.5u

let e1 = -1
let e3 = -1
meas tran e1 when v(event)=0.9 rise=1
meas tran e3 when v(event)=0.9 rise=3
if (e1 > 0) & (e3 > e1)
  meas tran i_src  avg i(vsrc)  from=e1 to=e3
  meas tran i_ana  avg i(vana)  from=e1 to=e3
  meas tran i_dig  avg i(vdig)  from=e1 to=e3
  meas tran v_src  avg v(src)   from=e1 to=e3
  let total_ua       = -i_src*1e6
  let power_uw       = -i_src*v_src*1e6
  let analog_ua      = i_ana*1e6
  let digital_ua     = i_dig*1e6
  let storage_ua     = total_ua - analog_ua - digital_ua
  let period_us      = (e3 - e1)/2*1e6
  echo "total_ua = $&total_ua"
  echo "power_uw = $&power_uw"
  echo "analog_ua = $&analog_ua"
  echo "digital_ua = $&digital_ua"
  echo "unaccounted_ua = $&storage_ua"
  echo "period_us = $&period_us"
else
  echo "error: fewer than three conversions in the record"
end
rusage all
.endc
.end
