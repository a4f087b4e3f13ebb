Whole macro, 1 to 5 nA: linearity of f against I
* ----------------------------------------------------------------------------
* linearity.sp   Conversion periods at 1 to 5 nA, tx on
* ----------------------------------------------------------------------------

.include circuits/piatik.spice
.include benches/include/counter.spi

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* sensor and threshold
Isens  0      vint   1n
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

alter isens dc = 1e-9
tran 10n 1.3m 0 0.5u
wrdata linearity_1.txt v(event)

alter isens dc = 2e-9
tran 10n 0.7m 0 0.5u
wrdata linearity_2.txt v(event)

alter isens dc = 3e-9
tran 10n 0.5m 0 0.5u
wrdata linearity_3.txt v(event)

alter isens dc = 4e-9
tran 10n 0.4m 0 0.5u
wrdata linearity_4.txt v(event)

alter isens dc = 5e-9
tran 10n 0.3m 0 0.5u
wrdata linearity_5.txt v(event)

rusage all
.endc
.end
