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

* Leakage at 125 C and the ramp's displacement current can start the core without help, so
* the ramp alone cannot show that the start-up branch works. A second generator on its own
* supply has its core held off at ng, and only its start-up branch can then draw current
* through its mirrors.
vheld_supply held_source 0 pwl(0 0 {tramp} {vdd})
rheld held_source held_vdd 2
xheld held1 held2 held3 held_vdd 0 bias
vhold xheld.ng 0 0
vh1 held1 hd1 0
vh2 held2 hd2 0
vh3 held3 hd3 0
xheld_load1 hd1 hd1 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xheld_load2 hd2 hd2 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xheld_load3 hd3 hd3 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
tran 20n 60u uic

* design values at 27 C: 7, 4 and 7 units of 0.25 uA
let design1 = 1.75e-6
let design2 = 1.0e-6
let design3 = 1.75e-6

* The band is 0.6 to 2.0 times the design value, the spread of a PTAT current on rppd over
* the corners: VT alone spans 0.78 to 1.33 times over -40 to 125 C, and rppd's process
* corners and temperature coefficient widen it further.
let low = 0.6
let high = 2.0

meas tran ibias1_final avg i(vm1) from=50u to=60u
meas tran ibias2_final avg i(vm2) from=50u to=60u
meas tran ibias3_final avg i(vm3) from=50u to=60u
meas tran supply_final avg i(vsup) from=50u to=60u
meas tran held1_final avg i(vh1) from=50u to=60u
meas tran held2_final avg i(vh2) from=50u to=60u
meas tran held3_final avg i(vh3) from=50u to=60u

* Timed from VDD at 90% to the last moment that a current is outside its band, in the ramped
* generator or, below its band, in the held-off one. A current still outside at the end of the
* run gives the run's length from VDD at 90%, a lower bound that fails the row.
let vdd90 = 0.9 * vecmax(v(vsup))
meas tran vdd_up when v(vdd)=$&vdd90 rise=1
let outside1 = (i(vm1) lt low * design1) or (i(vm1) gt high * design1)
let outside2 = (i(vm2) lt low * design2) or (i(vm2) gt high * design2)
let outside3 = (i(vm3) lt low * design3) or (i(vm3) gt high * design3)
let held_below = (i(vh1) lt low * design1) or (i(vh2) lt low * design2) or (i(vh3) lt low * design3)
let outside = outside1 or outside2 or outside3 or held_below
let last = length(outside) - 1
if outside[last] gt 0
  let last_outside = time[last]
  echo "note: a bias current of the ramped or the held-off generator is outside its band at the end of the run"
else
  meas tran last_outside when outside=0.5 fall=last
end
let settle = last_outside - vdd_up
if settle lt 0
  let settle = 0
end

let ibias1_ua = ibias1_final * 1e6
let ibias2_ua = ibias2_final * 1e6
let ibias3_ua = ibias3_final * 1e6
let held1_ua = held1_final * 1e6
let held2_ua = held2_final * 1e6
let held3_ua = held3_final * 1e6
let supply_ua = -supply_final * 1e6
let vdd_up_us = vdd_up * 1e6
let inside_us = last_outside * 1e6
let settle_us = settle * 1e6
print ibias1_ua ibias2_ua ibias3_ua held1_ua held2_ua held3_ua supply_ua vdd_up_us inside_us settle_us
.endc
.end
