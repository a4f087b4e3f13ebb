Cost of a packet: gated ring into the capacitance of its flip-flop loads
* ----------------------------------------------------------------------------
* ring_load.sp   Ring clocking two packets into a lumped load
* ----------------------------------------------------------------------------

.param active=1

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

Xbias  vbn    vbp    vdd    0      bias
Xdut   en     rst_n  clk    vbn    vbp    vdd    0      ring

* five clock pins (1.79 fF each in the tt Liberty) and wiring
Vrst   rs     0      pwl(0 0 2u 0 2.005u {vdd})
Rrst   rs     rst_n  1k
Cload  clk    0      17f

* enable at packet_path's ring_en edges
* Each fall comes 20 ns after the recorded one, so that a slightly slower
* ring alone still gives its fifth rise. The ring stops at its next fall.
Ven    en     0      pwl(0 0 5.0028u 0 5.0030u {active*vdd} 9.4765u {active*vdd} 9.4767u 0
+                        25.0028u 0 25.0030u {active*vdd} 29.5196u {active*vdd} 29.5198u 0)

.save v(clk) v(en)

.control
set wr_singlescale
set wr_vecnames
tran 10n 40u 0 50n
wrdata ring_load.txt v(clk) v(en)
rusage all
.endc
.end
