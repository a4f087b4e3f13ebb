Reset one-shot: extension width and power-on hold
* ----------------------------------------------------------------------------
* oneshot.sp   Reset one-shot extension and power-on hold
* ----------------------------------------------------------------------------

* supply
Vsrc   src    0     {vdd}
Rfeed  src    vdd   10k
Cstore vdd    0     1n

* bias stand-in
Iref   vdd    vbn   100n
XMref  vbn    vbn   0    0    sky130_fd_pr__nfet_01v8  w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stimulus: rst_n low to 2 us, then two trigger pulses
Vrn    rns    0     pwl(0 0 2u 0 2.005u {vdd})
Rrn    rns    rst_n 1k
Vtrig  trs    0     pwl(0 0 5u 0 5.005u {vdd} 6u {vdd} 6.005u 0 15u 0 15.005u {vdd} 15.5u {vdd} 15.505u 0)
Rtrig  trs    trig  1k

* device and its loads
Xdut   trig   rst_n rst  vbn vdd 0  oneshot
Xint   vint   rst   vdd  0    integrator
Xtrim  vint   vdd   0    0    0    0    trim
Cvint  vint   0     20f
Xload  rst    0     0    vdd  vdd  ev  sky130_fd_sc_hd__buf_2

.save v(rst) v(trig) v(rst_n) v(xdut.x) i(vsrc)

.control
tran 1n 25u
meas tran hold_end   when v(rst)=0.9 fall=1
meas tran trig1_fall when v(trig)=0.9 fall=1
meas tran rst1_fall  when v(rst)=0.9 fall=2
meas tran trig2_fall when v(trig)=0.9 fall=2
meas tran rst2_fall  when v(rst)=0.9 fall=3
let hold_us   = hold_end*1e6
let ext_ns    = (rst1_fall - trig1_fall)*1e9
let ext2_ns   = (rst2_fall - trig2_fall)*1e9
meas tran iavg avg i(vsrc) from=20u to=25u
let idle_na = -iavg*1e9
print hold_us ext_ns ext2_ns idle_na
rusage
.endc
.end
