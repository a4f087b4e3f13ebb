Whole macro at 3 nA: gain, packet isolation, power and packets
* ----------------------------------------------------------------------------
* convert.sp   Macro from power-up, tx on then off, carrier on
* ----------------------------------------------------------------------------

.include circuits/piatik.spice
.param isense=3n
.param frame=0
.param code=8
.param bit3 = {floor(code / 8)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}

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

* address 5, power-on reset released at 60 us
Ra2    src    addr2  1k
Ra1    0      addr1  1k
Ra0    src    addr0  1k

* specification frame (frame = 0) or FM0 (frame = 1), trim code from the source
Vfrm   frms   0      {frame * vdd}
Rfrm   frms   frame  1k
Bt3    t3     0      v = {bit3} * v(src)
Bt2    t2     0      v = {bit2} * v(src)
Bt1    t1     0      v = {bit1} * v(src)
Bt0    t0     0      v = {bit0} * v(src)
Rt3    t3     trim3  1k
Rt2    t2     trim2  1k
Rt1    t1     trim1  1k
Rt0    t0     trim0  1k
Vrst   rsts   0      pwl(0 0 60u 0 60.005u {vdd})
Rrst   rsts   rst_n  1k

* tx_en high for the first four conversions
* The control block below drops it at the fourth fall of event.
Vtx    txs    0      pwl(0 {vdd} 1 {vdd})
Rtx    txs    tx_en  1k

* piezo with its 2 MHz incident current
* The carrier sets the time step wherever it runs, so it is on only from
* about 2.5 us of ramp ahead of the threshold until about 11 us after the
* event falls, and never in the power-on hold. That span holds each packet
* window with a settled envelope ahead of it, and carrier marks it. An FM0
* packet lasts about 11 ring periods against 5, so its window is held for
* about 17 us instead.
Cp     piezo  0      62.75p
Rp     piezo  0      3552
Bwin   0      window i = 1m * (2 - v(window))
+ * (0.25 * (1 + tanh((v(vint) - 0.6 + {11e6 * isense}) / 5m)) * (1 + tanh((v(rst_n) - 0.9) / 50m))
+ + 0.5 * (1 + tanh((v(event) - 0.9) / 50m)))
Cwin   window 0      1p
Rwin   window 0      {16meg + frame * 9meg}
Bon    carrier 0     v = 0.5 + 0.5 * tanh((v(window) - 1) / 20m)
Bcar   0      piezo  i = v(carrier) * 10u * sin(4e6 * pi * time)

* event probe
Cev    event  0      50f

Xdut   vint vref addr2 addr1 addr0 tx_en frame trim3 trim2 trim1 trim0 rst_n piezo event vdd vdd 0  piatik

.ic v(vint)=1.5
* KLU halves the time of the matrix factor and solve, and this deck
* runs no .noise, which KLU breaks.
.option klu
.save v(event) v(piezo) v(tx_en) v(src) i(vsrc) v(vint) v(carrier) v(frame)
.csparam supply = {vdd}
.csparam current = {isense}

.control

* conversions counted by stops
* An XSPICE counter would hold the whole run at a truncation tolerance of
* one (trtol), which doubles the points of every packet, so the events are
* counted by pausing the transient at each edge of event. Counting starts
* at 55 us, ahead of the release, and the record ends 20 ns after the sixth
* rise, one transmit-off period after the packets. A source is altered with
* a vector, because $& prints six digits, which cannot place a 5 ns edge late
* in the record.
stop when time > 55u
tran 10n 900u 0 0.5u uic
let falls = 0
while falls < 5
  delete all
  stop when v(event) > 0.9
  resume
  delete all
  stop when v(event) < 0.9
  resume
  let falls = falls + 1
  if falls = 4
    let tx_pwl    = vector(6)
    let tx_pwl[0] = 0
    let tx_pwl[1] = supply
    let tx_pwl[2] = time[length(time) - 1]
    let tx_pwl[3] = supply
    let tx_pwl[4] = tx_pwl[2] + 5e-9
    let tx_pwl[5] = 0
    alter vtx pwl = tx_pwl
  end
end
delete all
stop when v(event) > 0.9
resume
let end_at = time[length(time) - 1] + 20e-9
delete all
stop when time > $&end_at
resume

set wr_singlescale
set wr_vecnames
let current_na = current * 1e9
echo "current_na = $&current_na"
wrdata convert.txt v(event) v(piezo) v(tx_en) v(src) i(vsrc) v(vint) v(carrier) v(frame)
rusage all
.endc
.end
