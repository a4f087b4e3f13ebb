Packet path with the piezo carrier: addresses in turn, in FM0 or the specification frame
* ----------------------------------------------------------------------------
* frames.sp   Packets in turn, each read from its own carrier window
* ----------------------------------------------------------------------------

.include circuits/piatik.spice
.include build/packetizer/packetizer_events.spice

* supply
Vsrc   src    0      {vdd}
Rfeed  src    vdd    10k
Cstore vdd    0      1n

* ----------------------------------------------------------------------------
* Packet starts
* ----------------------------------------------------------------------------

* A packet every 18 us in FM0 or 10 us in the specification frame from
* 5 us, addresses first to first + packets - 1 in turn, all in the code
* that frame selects. An FM0 packet costs about 9 s of CPU at tt, so one
* run sends all eight addresses. Each spacing holds the packet at a 1.35 us
* ring, 1.5 us of carrier after ring_en falls and the 2.2 us lead of the
* next carrier, and the stopped path between packets costs few points.
.param frame=1 first=0 packets=8
.param spacing={10u + 8u * frame}
Vrst   rsts   0      pwl(0 0 2u 0 2.005u {vdd})
Rrst   rsts   rst_n  1k
Vst    sts    0      pulse(0 {vdd} 5u 5n 5n 395n {spacing})
Rst    sts    start  1k
Rtx    src    tx_en  1k
Vfrm   frms   0      {frame * vdd}
Rfrm   frms   frame  1k

* address first for the first packet
* The control block sets each next address 1 us ahead of its start,
* with the ring stopped.
Va2    a2s    0      pwl(0 {vdd * floor(first / 4)} 1 {vdd * floor(first / 4)})
Va1    a1s    0      pwl(0 {vdd * (floor(first / 2) - 2 * floor(first / 4))} 1 {vdd * (floor(first / 2) - 2 * floor(first / 4))})
Va0    a0s    0      pwl(0 {vdd * (first - 2 * floor(first / 2))} 1 {vdd * (first - 2 * floor(first / 2))})
Ra2    a2s    addr2  1k
Ra1    a1s    addr1  1k
Ra0    a0s    addr0  1k

* ----------------------------------------------------------------------------
* Packet path
* ----------------------------------------------------------------------------

Xbias  vbn    vbp    vdd    0      bias
* The packetizer runs as its mapped cells in XSPICE primitives at their tt
* delays, which takes its transistors out of every matrix load. This bench
* reads the envelope at the ring's period, and the cells' transistors run
* in every macro deck. XSPICE holds the whole run at trtol 1.
Xpkt   clk    start  tx_en  addr2  addr1  addr0  frame  rst_n  data  ring_en  vdd  0  packetizer_events
Xring  ring_en rst_n  clk    vbn    vbp    vdd    0      ring
Xmod   data   piezo  vdd    0      modulator
Cw1    clk    0      8f
Cw2    data   0      8f
Cw3    ring_en 0     6f

* ----------------------------------------------------------------------------
* Piezo with its 2 MHz incident current
* ----------------------------------------------------------------------------

* The carrier sets the time step wherever it runs, so it runs only from
* 2.2 us ahead of each start, which leaves a settled idle envelope ahead
* of the first bit, until about 1.5 us after ring_en falls. pre leads
* each start, ring_en holds the window through the packet, and Rwin lets
* it fall through 1 V 1.5 us after the stop.
Vpre   pre    0      pulse(0 1 2.8u 100n 100n 3.1u {spacing})
Cp     piezo  0      62.75p
Rp     piezo  0      3552
Bwin   0      window i = 1m * (2 - v(window)) * (v(pre) + 0.5 * (1 + tanh((v(ring_en) - 0.9) / 50m)))
Cwin   window 0      1p
Rwin   window 0      2.2meg
Bon    carrier 0     v = 0.5 + 0.5 * tanh((v(window) - 1) / 20m)
Bcar   0      piezo  i = v(carrier) * 10u * sin(4e6 * pi * time)

* Sparse 1.3 solves this deck. With an XSPICE instance in it, KLU stopped
* with "Timestep too small" at a source breakpoint at ss_passives_low and
* ff_passives_high, and without the packetizer's transistors the matrix is
* small.
.save v(piezo) v(carrier) v(start) v(ring_en) v(data) v(addr2) v(addr1) v(addr0) v(frame)
.csparam supply = {vdd}
.csparam first = {first}
.csparam packets = {packets}
.csparam spacing = {spacing}

.control
set wr_singlescale
set wr_vecnames

* Steps of about 10 fs late in a record of eight packets print as equal
* times at ngspice's default digits, which the reader refuses.
set numdgt=15

* addresses between packets
* Each source is altered with a vector at a pause 1.5 us ahead of the
* next start, for an edge 0.5 us later, from a vector because $& prints
* six digits only. The record ends ahead of the next carrier's lead.
let end_at = 5e-6 + packets * spacing - 2.5e-6
let packet = 1
let pause_at = 5e-6 + spacing - 1.5e-6
if packet < packets
  stop when time > $&pause_at
end
tran 10n $&end_at 0 50n
while packet < packets
  let now = time[length(time) - 1]
  let old = first + packet - 1
  let new = first + packet
  let step_pwl    = vector(6)
  let step_pwl[2] = now + 0.5e-6
  let step_pwl[4] = step_pwl[2] + 5e-9
  let step_pwl[1] = supply * floor(old / 4)
  let step_pwl[3] = step_pwl[1]
  let step_pwl[5] = supply * floor(new / 4)
  alter va2 pwl = step_pwl
  let step_pwl[1] = supply * (floor(old / 2) - 2 * floor(old / 4))
  let step_pwl[3] = step_pwl[1]
  let step_pwl[5] = supply * (floor(new / 2) - 2 * floor(new / 4))
  alter va1 pwl = step_pwl
  let step_pwl[1] = supply * (old - 2 * floor(old / 2))
  let step_pwl[3] = step_pwl[1]
  let step_pwl[5] = supply * (new - 2 * floor(new / 2))
  alter va0 pwl = step_pwl
  let packet = packet + 1
  delete all
  if packet < packets
    let pause_at = 5e-6 + packet * spacing - 1.5e-6
    stop when time > $&pause_at
  end
  resume
end

wrdata frames.txt v(piezo) v(carrier) v(start) v(ring_en) v(data) v(addr2) v(addr1) v(addr0) v(frame)
rusage all
.endc
.end
