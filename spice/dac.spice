.subckt dac sel1 sel2 sel3 sel4 sel5 sel6 sel7 vrefp vrefn
+ d1p d2p d3p d4p d5p d6p d7p d1m d2m d3m d4m d5m d6m d7m vdd vss
xsw1 sel1 vrefp vrefn d1p d1m vdd vss dac_switch
xsw2 sel2 vrefp vrefn d2p d2m vdd vss dac_switch
xsw3 sel3 vrefp vrefn d3p d3m vdd vss dac_switch
xsw4 sel4 vrefp vrefn d4p d4m vdd vss dac_switch
xsw5 sel5 vrefp vrefn d5p d5m vdd vss dac_switch
xsw6 sel6 vrefp vrefn d6p d6m vdd vss dac_switch
xsw7 sel7 vrefp vrefn d7p d7m vdd vss dac_switch

* reference lines along the seven switches
xcrefp vrefp vss cparasitic c=60f
xcrefn vrefn vss cparasitic c=60f
.ends dac
