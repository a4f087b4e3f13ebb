* ----------------------------------------------------------------------------
* counter.spi   Bench event counter, a thermometer of event falls
* ----------------------------------------------------------------------------
* Bench only: stage k goes high at the k-th fall of event after arm rises.
* counter_and with stage k and event_d marks the (k+1)-th rise.

Aevent  [event]  [event_d]  counter_adc
Aarm    [arm]    [arm_d]    counter_adc
Aevinv  event_d  event_n    counter_inv
Adisarm arm_d    disarm     counter_inv
Aone    one                 counter_high

Aq1   one  event_n  null  disarm  q1   q1b   counter_dff
Aq2   q1   event_n  null  disarm  q2   q2b   counter_dff
Aq3   q2   event_n  null  disarm  q3   q3b   counter_dff
Aq4   q3   event_n  null  disarm  q4   q4b   counter_dff
Aq5   q4   event_n  null  disarm  q5   q5b   counter_dff
Aq6   q5   event_n  null  disarm  q6   q6b   counter_dff
Aq7   q6   event_n  null  disarm  q7   q7b   counter_dff
Aq8   q7   event_n  null  disarm  q8   q8b   counter_dff
Aq9   q8   event_n  null  disarm  q9   q9b   counter_dff
Aq10  q9   event_n  null  disarm  q10  q10b  counter_dff

.model counter_adc  adc_bridge(in_low=0.5 in_high=0.7)
.model counter_inv  d_inverter(rise_delay=1n fall_delay=1n)
.model counter_high d_pullup(load=1p)
.model counter_dff  d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
.model counter_and  d_and(rise_delay=1n fall_delay=1n)
.model counter_dac  dac_bridge(out_low=0 out_high={vdd} t_rise=5n t_fall=5n)
