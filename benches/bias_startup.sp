bias generator start-up from a supply ramp

.param tramp=10u

* supply ramp through the pad and wire resistance
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 2

xbias ibias1 ibias2 ibias3 vdd 0 bias

* the opamps' input mirror diodes as loads
vm1 ibias1 d1 0
vm2 ibias2 d2 0
vm3 ibias3 d3 0
xload1 d1 d1 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload2 d2 d2 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload3 d3 d3 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
tran 20n 60u uic
meas tran ibias1_final avg i(vm1) from=50u to=60u
meas tran ibias2_final avg i(vm2) from=50u to=60u
meas tran ibias3_final avg i(vm3) from=50u to=60u
meas tran supply_final avg i(vsup) from=50u to=60u
let threshold = 0.9 * ibias2_final
meas tran settle_time when i(vm2)=$&threshold rise=last
let ibias1_ua = ibias1_final * 1e6
let ibias2_ua = ibias2_final * 1e6
let ibias3_ua = ibias3_final * 1e6
let supply_ua = -supply_final * 1e6
let settle_us = settle_time * 1e6
print ibias1_ua ibias2_ua ibias3_ua supply_ua settle_us
.endc
.end
