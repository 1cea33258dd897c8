.subckt quantizer yp ym clk vrefp vrefn therm1 therm2 therm3 therm4 therm5 therm6 therm7 clkout vdd vss
xladder vrefp vrefn t1 t3 t5 t7 t9 t11 t13 vmid vleakn vleakp vdd vss ladder
xclock clk lc lcb lt ltb l lb ld ldb lr lm clkout vdd vss clockgen

* comparator k sets therm k when yp - ym exceeds t(2k-1) - t(15-2k), (k - 4) x 137.1 mV
xcomp1 yp ym t1 t13 lc lcb lt ltb l lb ld ldb lr vmid lm vleakn vleakp therm1 vdd vss comparator
xcomp2 yp ym t3 t11 lc lcb lt ltb l lb ld ldb lr vmid lm vleakn vleakp therm2 vdd vss comparator
xcomp3 yp ym t5 t9 lc lcb lt ltb l lb ld ldb lr vmid lm vleakn vleakp therm3 vdd vss comparator
xcomp4 yp ym t7 t7 lc lcb lt ltb l lb ld ldb lr vmid lm vleakn vleakp therm4 vdd vss comparator
xcomp5 yp ym t9 t5 lc lcb lt ltb l lb ld ldb lr vmid lm vleakn vleakp therm5 vdd vss comparator
xcomp6 yp ym t11 t3 lc lcb lt ltb l lb ld ldb lr vmid lm vleakn vleakp therm6 vdd vss comparator
xcomp7 yp ym t13 t1 lc lcb lt ltb l lb ld ldb lr vmid lm vleakn vleakp therm7 vdd vss comparator

* estimated wire loads: phase lines about 300 um along the row, y about 300 um from the summing amplifier
xwlc lc vss cparasitic c=30f
xwlcb lcb vss cparasitic c=30f
xwlt lt vss cparasitic c=30f
xwltb ltb vss cparasitic c=30f
xwl l vss cparasitic c=30f
xwlb lb vss cparasitic c=30f
xwld ld vss cparasitic c=30f
xwldb ldb vss cparasitic c=30f
xwlr lr vss cparasitic c=30f
xwlm lm vss cparasitic c=30f
xwmid vmid vss cparasitic c=30f
xwleakn vleakn vss cparasitic c=30f
xwleakp vleakp vss cparasitic c=30f
xwyp yp vss cparasitic c=50f
xwym ym vss cparasitic c=50f
.ends
