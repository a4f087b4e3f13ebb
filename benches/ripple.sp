Whole macro at 3 nA: frequency under 1 MHz source ripple
* ----------------------------------------------------------------------------
* ripple.sp   Conversion periods with and without 50 mV ripple
* ----------------------------------------------------------------------------

.include circuits/piatik.spice
.include benches/include/counter.spi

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
Rtx    src    tx_en  1k
Vrst   rsts   0      pwl(0 0 5u 0 5.005u {vdd})
Rrst   rsts   rst_n  1k

* piezo load, no carrier
Cp     piezo  0      62.75p
Rp     piezo  0      3552

* event probe, end at the second conversion's rise
Cev    event  0      50f
Varm   arm    0      pwl(0 0 4u 0 4.1u 1)
Alast  [q1 event_d] last counter_and
Aend   [last] [ends] counter_dac
Rend   ends   0      1meg

Xdut   vint vref addr2 addr1 addr0 tx_en rst_n piezo event vdd vdd 0  piatik

.save v(event) v(ends)

.control
set wr_singlescale
set wr_vecnames
stop when v(ends) > 0.5

alter @vrip[sin] = [ 0 0 1meg ]
tran 10n 0.3m 0 0.2u
wrdata ripple_off.txt v(event)

alter @vrip[sin] = [ 0 50m 1meg ]
tran 10n 0.3m 0 0.2u
wrdata ripple_on.txt v(event)

rusage all
.endc
.end
