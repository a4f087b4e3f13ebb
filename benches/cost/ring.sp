Cost of a packet: gated ring and its five flip-flop loads over the packet_path window
* ----------------------------------------------------------------------------
* ring.sp   Ring clocking two packets into five flip-flop clock pins
* ----------------------------------------------------------------------------

.param active=1

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

Xbias  vbn    vbp    vdd    0      bias
Xdut   en     rst_n  clk    vbn    vbp    vdd    0      ring

* packetizer load: five clock pins and wiring
Vrst   rs     0      pwl(0 0 2u 0 2.005u {vdd})
Rrst   rs     rst_n  1k
Xff1   clk    0      rst_n  0      0      vdd    vdd    q1     sky130_fd_sc_hd__dfrtp_1
Xff2   clk    0      rst_n  0      0      vdd    vdd    q2     sky130_fd_sc_hd__dfrtp_1
Xff3   clk    0      rst_n  0      0      vdd    vdd    q3     sky130_fd_sc_hd__dfrtp_1
Xff4   clk    0      rst_n  0      0      vdd    vdd    q4     sky130_fd_sc_hd__dfrtp_1
Xff5   clk    0      rst_n  0      0      vdd    vdd    q5     sky130_fd_sc_hd__dfrtp_1
Cwire  clk    0      8f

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
wrdata ring.txt v(clk) v(en)
rusage all
.endc
.end
