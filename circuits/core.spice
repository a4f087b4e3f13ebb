* ----------------------------------------------------------------------------
* core.spice   Converter core: integrator, trim, comparator, one-shot, bias
* ----------------------------------------------------------------------------

.subckt core isense vref rst_n rst vbn vbp trim3 trim2 trim1 trim0 vdd vss

Xbias  vbn    vbp   vdd   vss                     bias
Xtrim  isense trim3 trim2 trim1 trim0 vss         trim
Xint   isense rst   vdd   vss                     integrator
Xcmp   isense vref  trig  vbp   vdd   vss         comparator
Xone   trig   rst_n rst   vbn   vdd   vss         oneshot

.ends core
