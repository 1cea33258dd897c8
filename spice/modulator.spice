.subckt modulator inp inm vrefp vrefn clk rst_n test_mode code0 code1 code2 vdd vss

* bias and common mode
xbias ibias1 ibias2 ibias3 vdd vss bias
xvcm vdd vcmo vss vcm

* loop filter, every loop closed at this level
xint1 inp inm d1p d2p d3p d4p d5p d6p d7p d1m d2m d3m d4m d5m d6m d7m
+ x1p x1m x1p x1m int1cm1 int1cm1 int1cm2 int1cm2 vcmo ibias1 vdd vss integrator1
xint2 x1p x1m x2p x2m x2p x2m int2cm1 int2cm1 int2cm2 int2cm2 vcmo ibias2 vdd vss integrator2
xsum x1p x1m x2p x2m yp ym yp ym sumcm1 sumcm1 sumcm2 sumcm2 vcmo ibias3 vdd vss summer

* quantizer and feedback dac
xquant yp ym clk vrefp vrefn therm1 therm2 therm3 therm4 therm5 therm6 therm7 clkout vdd vss quantizer
xdac sel1 sel2 sel3 sel4 sel5 sel6 sel7 vrefp vrefn
+ d1p d2p d3p d4p d5p d6p d7p d1m d2m d3m d4m d5m d6m d7m vdd vss dac

* logic in d_cosim, one vector each way: {test_mode, rst_n, clk, therm[6:0]} and {code[2:0], sel[6:0]}
* The deck defines the model logic_core, because only it knows where the built library lies.
ain [therm1 therm2 therm3 therm4 therm5 therm6 therm7 clkout rst_n test_mode]
+ [dtherm1 dtherm2 dtherm3 dtherm4 dtherm5 dtherm6 dtherm7 dclk drst dtest] to_logic
alogic [dtest drst dclk dtherm7 dtherm6 dtherm5 dtherm4 dtherm3 dtherm2 dtherm1]
+ [dcode2 dcode1 dcode0 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1] logic_core
aout [dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dcode0 dcode1 dcode2]
+ [sel1 sel2 sel3 sel4 sel5 sel6 sel7 code0 code1 code2] from_logic

* The logic draws no simulated current, so its outputs switch between the bench's vdd and 0
* with the edge of a small standard-cell driver.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p input_load=2f)

* sel wires to the switches
xcsel1 sel1 vss cparasitic c=10f
xcsel2 sel2 vss cparasitic c=10f
xcsel3 sel3 vss cparasitic c=10f
xcsel4 sel4 vss cparasitic c=10f
xcsel5 sel5 vss cparasitic c=10f
xcsel6 sel6 vss cparasitic c=10f
xcsel7 sel7 vss cparasitic c=10f
.ends modulator
