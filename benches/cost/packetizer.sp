Cost of a packet: packetizer clocked by a recorded clk over the packet_path window
* ----------------------------------------------------------------------------
* packetizer.sp   Packetizer fed packet_path's clk through a kit inverter
* ----------------------------------------------------------------------------

.include build/packetizer/packetizer.spice
.include benches/cost/record_clk.spi

* active=0 holds clk low and sends no start
.param active=1

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* reset, two start pulses at active, address 5, tx on
Vrst   rsts   0      pwl(0 0 2u 0 2.005u {vdd})
Rrst   rsts   rst_n  1k
Vst    sts    0      pwl(0 0 5u 0 5.005u {active*vdd} 5.4u {active*vdd} 5.405u 0 25u 0 25.005u {active*vdd} 25.4u {active*vdd} 25.405u 0)
Rst    sts    start  1k
Ra2    src    addr2  1k
Ra1    0      addr1  1k
Ra0    src    addr0  1k
Rtx    src    tx_en  1k
Rfrm   0      frame  1k

* clock
Binv   clkb   0      v = {vdd} - {active} * v(clk_rec)
Xinv   clkb   0      0      vdd    vdd    clk    sky130_fd_sc_hd__inv_1

Xpkt   clk    start  tx_en  addr2  addr1  addr0  frame  rst_n  data  ring_en  vdd  0  packetizer
Cw1    clk    0      8f
Cw2    data   0      8f
Cw3    ring_en 0     6f

.save v(clk) v(data) v(ring_en)

.control
set wr_singlescale
set wr_vecnames
tran 10n 40u 0 50n
wrdata packetizer.txt v(clk) v(data) v(ring_en)
rusage all
.endc
.end
