tu_iso1_1 delay from A and from ISO, both X edges

xdut a iso x vpwr 0 vpb 0 tu_iso1_1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}

* ISO switches while A is 0, since with A at 1 X stays high.
va a 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
viso iso 0 pwl(0 0 5n 0 5.05n {vdd} 7n {vdd} 7.05n 0)
cload x 0 10f

.meas tran t_a_rise trig v(a) val={vdd/2} td=0.5n rise=1 targ v(x) val={vdd/2} td=0.5n rise=1
.meas tran t_a_fall trig v(a) val={vdd/2} td=2.5n fall=1 targ v(x) val={vdd/2} td=2.5n fall=1
.meas tran t_iso_rise trig v(iso) val={vdd/2} td=4.5n rise=1 targ v(x) val={vdd/2} td=4.5n rise=1
.meas tran t_iso_fall trig v(iso) val={vdd/2} td=6.5n fall=1 targ v(x) val={vdd/2} td=6.5n fall=1
.meas tran t_max_ps param='max(max(t_a_rise, t_a_fall), max(t_iso_rise, t_iso_fall)) * 1e12'

.tran 1p 9n 0 1p

.end
