tu_iso0_1 delay from A and from ISO, both X edges

xdut a iso x vpwr 0 vpb 0 tu_iso0_1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
va a 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd})
viso iso 0 pwl(0 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0)
cload x 0 10f

.meas tran t_a_rise trig v(a) val={vdd/2} td=0.5n rise=1 targ v(x) val={vdd/2} td=0.5n rise=1
.meas tran t_a_fall trig v(a) val={vdd/2} td=2.5n fall=1 targ v(x) val={vdd/2} td=2.5n fall=1
.meas tran t_iso_fall trig v(iso) val={vdd/2} td=6.5n rise=1 targ v(x) val={vdd/2} td=6.5n fall=1
.meas tran t_iso_rise trig v(iso) val={vdd/2} td=8.5n fall=1 targ v(x) val={vdd/2} td=8.5n rise=1
.meas tran t_max_ps param='max(max(t_a_rise, t_a_fall), max(t_iso_fall, t_iso_rise)) * 1e12'

.tran 1p 11n 0 1p

.end
