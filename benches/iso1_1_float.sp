tu_iso1_1 supply current with ISO asserted and A swept from 0 to VPWR

xdut a iso x vpwr 0 vpb 0 tu_iso1_1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
viso iso 0 {vdd}
va a 0 0

.option gmin=1e-18
.dc va 0 {vdd} 0.01

.control
run
let supply = -i(vpwr) - i(vpb)
let i_max_pa = vecmax(supply) * 1e12
let i_min_pa = vecmin(supply) * 1e12
let a_last_v = v(a)[length(v(a)) - 1]
let a_points = length(v(a))
print i_min_pa a_last_v a_points

* print no figure when the sweep stops short of VPWR, so that the row fails
if a_last_v > v(vpwr)[0] - 1e-6
  print i_max_pa
else
  echo "the sweep of A ended below VPWR"
end
.endc

.end
