Whole macro: packets from addresses 1 to 5 at the piezo node
* ----------------------------------------------------------------------------
* packets.sp   Addresses 1 to 5 in turn, carrier on
* ----------------------------------------------------------------------------

.include circuits/piatik.spice
.param isense=3n
.param frame=0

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

* tx on, power-on reset released at 5 us
Rtx    src    tx_en  1k
Vrst   rsts   0      pwl(0 0 5u 0 5.005u {vdd})
Rrst   rsts   rst_n  1k

* address k for the k-th conversion
* The control block steps each address 10 us after the previous event
* falls, once its packet has been loaded and well before the next event.
Va2    a2s    0      pwl(0 0 1 0)
Va1    a1s    0      pwl(0 0 1 0)
Va0    a0s    0      pwl(0 {vdd} 1 {vdd})
Ra2    a2s    addr2  1k
Ra1    a1s    addr1  1k
Ra0    a0s    addr0  1k

* specification frame (frame = 0) or FM0 (frame = 1), trim at its reset code 1000
Vfrm   frms   0      {frame * vdd}
Rfrm   frms   frame  1k
Rt3    src    trim3  1k
Rt2    0      trim2  1k
Rt1    0      trim1  1k
Rt0    0      trim0  1k

* piezo with its 2 MHz incident current
* The carrier is on only from about 2.5 us of ramp ahead of the threshold
* until about 7.5 us after the event falls, or 16 us for an FM0 packet of
* about 11 ring periods, which holds each packet with a settled envelope
* ahead of it and idle carrier after it.
Cp     piezo  0      62.75p
Rp     piezo  0      3552
Bwin   0      window i = 0.5m * (2 - v(window)) * (2 + tanh((v(vint) - 0.6 + {11e6 * isense}) / 5m) + tanh((v(event) - 0.9) / 50m))
Cwin   window 0      1p
Rwin   window 0      {11meg + frame * 12meg}
Bon    carrier 0     v = 0.5 + 0.5 * tanh((v(window) - 1) / 20m)
Bcar   0      piezo  i = v(carrier) * 10u * sin(4e6 * pi * time)

* event probe
Cev    event  0      50f

Xdut   vint vref addr2 addr1 addr0 tx_en frame trim3 trim2 trim1 trim0 rst_n piezo event vdd vdd 0  piatik

* KLU halves the time of the matrix factor and solve, and this deck
* runs no .noise, which KLU breaks.
.option klu
.save v(event) v(piezo) v(carrier) v(frame)
.csparam supply = {vdd}

.control
set wr_singlescale
set wr_vecnames

* conversions counted by stops
* An XSPICE counter would hold the whole run at a truncation tolerance of
* one (trtol), which doubles the points of every packet, so the transient
* pauses at each edge of event after 4 us. The record ends 9 us after the
* fifth event falls. A source is altered with a vector, because $& prints
* six digits, which cannot place a 5 ns edge late in the record.
compose bit2 values 0 0 0 1 1
compose bit1 values 0 1 1 0 0
compose bit0 values 1 0 1 0 1
stop when time > 4u
tran 10n 1.8m 0 0.5u
let falls = 0
while falls < 5
  delete all
  stop when v(event) > 0.9
  resume
  delete all
  stop when v(event) < 0.9
  resume
  let now = time[length(time) - 1]
  if falls < 4
    let bit_pwl    = vector(6)
    let bit_pwl[2] = now + 10e-6
    let bit_pwl[4] = bit_pwl[2] + 5e-9
    let bit_pwl[1] = supply * bit2[falls]
    let bit_pwl[3] = bit_pwl[1]
    let bit_pwl[5] = supply * bit2[falls + 1]
    alter va2 pwl = bit_pwl
    let bit_pwl[1] = supply * bit1[falls]
    let bit_pwl[3] = bit_pwl[1]
    let bit_pwl[5] = supply * bit1[falls + 1]
    alter va1 pwl = bit_pwl
    let bit_pwl[1] = supply * bit0[falls]
    let bit_pwl[3] = bit_pwl[1]
    let bit_pwl[5] = supply * bit0[falls + 1]
    alter va0 pwl = bit_pwl
  end
  let falls = falls + 1
end
let end_at = now + 9e-6
delete all
stop when time > $&end_at
resume

wrdata packets.txt v(event) v(piezo) v(carrier) v(frame)
rusage all
.endc
.end
