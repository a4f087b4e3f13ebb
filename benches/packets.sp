Whole macro: packets from addresses 1 to 5 at the piezo node
* ----------------------------------------------------------------------------
* packets.sp   Addresses 1 to 5 in turn, carrier on
* ----------------------------------------------------------------------------

.include circuits/piatik.spice
.include benches/include/counter.spi
.param isense=3n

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
Varm   arm    0      pwl(0 0 4u 0 4.1u 1)

* address k for the k-th conversion
* Each address steps 10 us after the previous event falls, once its
* packet has been loaded and well before the next event.
Ap2    [q1 q2b]      p2    address_and
Ap3    [q2 q3b]      p3    address_and
Ap4    [q3 q4b]      p4    address_and
Ap5    [q4 q5b]      p5    address_and
Ab0    [q1b p3 p5]   b0    address_or
Ab1    [p2 p3]       b1    address_or
Ab2    [p4 p5]       b2    address_or
Ad0    b0            b0d   address_delay
Ad1    b1            b1d   address_delay
Ad2    b2            b2d   address_delay
Ad5    q5            q5d   end_delay
Aaddr  [b2d b1d b0d q5d] [a2s a1s a0s ends] counter_dac
Ra2    a2s    addr2  1k
Ra1    a1s    addr1  1k
Ra0    a0s    addr0  1k
Rend   ends   0      1meg
.model address_and   d_and(rise_delay=1n fall_delay=1n)
.model address_or    d_or(rise_delay=1n fall_delay=1n)
.model address_delay d_buffer(rise_delay=10u fall_delay=10u)
.model end_delay     d_buffer(rise_delay=9u fall_delay=9u)

* piezo with its 2 MHz incident current
* The carrier is on only from about 2.5 us of ramp ahead of the threshold
* until about 7.5 us after the event falls, which holds each packet with a
* settled envelope ahead of it and idle carrier after it.
Cp     piezo  0      62.75p
Rp     piezo  0      3552
Bwin   0      window i = 0.5m * (2 - v(window)) * (2 + tanh((v(vint) - 0.6 + {11e6 * isense}) / 5m) + tanh((v(event) - 0.9) / 50m))
Cwin   window 0      1p
Rwin   window 0      11meg
Bon    carrier 0     v = 0.5 + 0.5 * tanh((v(window) - 1) / 20m)
Bcar   0      piezo  i = v(carrier) * 10u * sin(4e6 * pi * time)

* event probe
Cev    event  0      50f

Xdut   vint vref addr2 addr1 addr0 tx_en rst_n piezo event vdd vdd 0  piatik

.save v(event) v(piezo) v(ends) v(carrier)

.control
set wr_singlescale
set wr_vecnames
stop when v(ends) > 0.5
tran 10n 1.8m 0 0.5u
wrdata packets.txt v(event) v(piezo) v(carrier)
rusage all
.endc
.end
