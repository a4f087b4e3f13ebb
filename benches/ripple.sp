Whole macro at 3 nA: frequency under 1 MHz source ripple
* ----------------------------------------------------------------------------
* ripple.sp   Conversion periods with and without 50 mV ripple
* ----------------------------------------------------------------------------

.include circuits/piatik.spice

* supply
Vsrc   srcdc  0      {vdd}
Vrip   src    srcdc  sin(0 50m 1meg)
Rfeed  src    vdd    10k
Cstore vdd    0      1n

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

* specification frame, trim at its reset code 1000
Rfrm   0      frame  1k
Rt3    src    trim3  1k
Rt2    0      trim2  1k
Rt1    0      trim1  1k
Rt0    0      trim0  1k
Rtx    src    tx_en  1k
Vrst   rsts   0      pwl(0 0 5u 0 5.005u {vdd})
Rrst   rsts   rst_n  1k

* piezo load, no carrier
Cp     piezo  0      62.75p
Rp     piezo  0      3552

* event probe
Cev    event  0      50f

Xdut   vint vref addr2 addr1 addr0 tx_en frame trim3 trim2 trim1 trim0 rst_n piezo event vdd vdd 0  piatik

* KLU halves the time of the matrix factor and solve, and this deck
* runs no .noise, which KLU breaks.
.option klu
.save v(event)

.control
set wr_singlescale
set wr_vecnames

* run to the second conversion's rise
* An XSPICE counter would hold every run at a truncation tolerance of one
* (trtol), which doubles the points of every packet, so each run pauses at
* the edges of event after 4 us and ends 20 ns after the second rise.
compose amplitudes values 0 50e-3
let index = 0
foreach name off on
  let amplitude = amplitudes[index]
  alter @vrip[sin] = [ 0 $&amplitude 1meg ]
  delete all
  stop when time > 4u
  tran 10n 0.3m 0 0.2u
  delete all
  stop when v(event) > 0.9
  resume
  delete all
  stop when v(event) < 0.9
  resume
  delete all
  stop when v(event) > 0.9
  resume
  let end_at = time[length(time) - 1] + 20e-9
  delete all
  stop when time > $&end_at
  resume
  wrdata ripple_{$name}.txt v(event)
  let index = index + 1
end

rusage all
.endc
.end
