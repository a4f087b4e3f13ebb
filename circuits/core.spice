* ----------------------------------------------------------------------------
* core.spice   Converter core: integrator, comparator, one-shot, bias
* ----------------------------------------------------------------------------

.subckt core isense vref rst_n rst vbn vbp vdd vss

Xbias  vbn    vbp   vdd   vss                     bias
Xint   isense rst   vdd   vss                     integrator
Xcmp   isense vref  trig  vbp   vdd   vss         comparator
Xone   trig   rst_n rst   vbn   vdd   vss         oneshot

.ends core
