* shuteye_osc: the whole oscillator, included by the testbenches

.subckt shuteye_osc vdd vddl vss en trim0 trim1 trim2 trim3 trim4 vref clk
xcore vdd vss en trim0 trim1 trim2 trim3 trim4 vbp vbc vbcm icha ichb shuteye_core

* timing capacitors
xcapa icha rsta vss timing_cap
xcapb ichb rstb vss timing_cap

* comparators, ramp on the inverting input
xfilter vref vref_filtered vss vref_filter
xcmpa vdd vss vbp vbc vbcm vref_filtered icha set_n comparator
xcmpb vdd vss vbp vbc vbcm vref_filtered ichb reset_n comparator

xlatch vdd vss en set_n reset_n q rsta rstb sr_latch
xshift vdd vddl vss q clk level_shifter

* wire loads
xw1 vref vss cparasitic c=20f
xw2 set_n vss cparasitic c=5f
xw3 reset_n vss cparasitic c=5f
xw4 q vss cparasitic c=5f
.ends shuteye_osc
