Packet path: bias, ring, packetizer and modulator, address 5
* ----------------------------------------------------------------------------
* packet_path.sp   Two packets through ring, packetizer and switch
* ----------------------------------------------------------------------------

.include circuits/piatik.spice

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* reset, two start pulses, address 5, tx on, specification frame
Vrst   rsts   0      pwl(0 0 2u 0 2.005u {vdd})
Rrst   rsts   rst_n  1k
Vst    sts    0      pwl(0 0 5u 0 5.005u {vdd} 5.4u {vdd} 5.405u 0 25u 0 25.005u {vdd} 25.4u {vdd} 25.405u 0)
Rst    sts    start  1k
Ra2    src    addr2  1k
Ra1    0      addr1  1k
Ra0    src    addr0  1k
Rtx    src    tx_en  1k
Rfrm   0      frame  1k

* blocks and wiring
Xbias  vbn    vbp    vdd    0      bias
Xpkt   clk    start  tx_en  addr2  addr1  addr0  frame  rst_n  data  ring_en  vdd  0  packetizer
Xring  ring_en rst_n  clk    vbn    vbp    vdd    0      ring
Xmod   data   piezo  vdd    0      modulator
Cw1    clk    0      8f
Cw2    data   0      8f
Cw3    ring_en 0     6f

* piezo load
Cp     piezo  0      62.75p
Rp     piezo  0      3552

* KLU halves the time of the matrix factor and solve, and this deck
* runs no .noise, which KLU breaks.
.option klu
.save v(clk) v(data) v(ring_en) v(start)

.control
set wr_singlescale
set wr_vecnames
tran 10n 40u 0 50n
wrdata packet_path.txt v(clk) v(data) v(ring_en) v(start)
rusage all
.endc
.end
