* shuteye_osc: the whole oscillator, included by the testbenches

.subckt shuteye_osc vdd vddl vss en trim0 trim1 trim2 trim3 trim4 vref clk ready
xcore vdd vss run trim0_vdd trim1_vdd trim2_vdd trim3_vdd trim4_vdd vbp vbc vbcm icha ichb shuteye_core

* en and trim from the vddl domain
* Every shifter is cleared while vddl is absent, so the oscillator stops and
* the code reads 0 whatever state the shifters woke in.
xup_en vdd vddl vss en en_vdd dead up_shifter
xup_trim0 vdd vddl vss trim0 trim0_vdd dead up_shifter
xup_trim1 vdd vddl vss trim1 trim1_vdd dead up_shifter
xup_trim2 vdd vddl vss trim2 trim2_vdd dead up_shifter
xup_trim3 vdd vddl vss trim3 trim3_vdd dead up_shifter
xup_trim4 vdd vddl vss trim4 trim4_vdd dead up_shifter
xsense vdd vss vddl vbp vbc dead clk ready vddl_sense

* timing capacitors
xcapa icha rsta vss timing_cap
xcapb ichb rstb vss timing_cap

* comparators, ramp on the inverting input
xfilter vref vref_filtered vss vref_filter
xcmpa vdd vss vbp vbc vbcm vref_filtered icha set_n comparator
xcmpb vdd vss vbp vbc vbcm vref_filtered ichb reset_n comparator

xlatch vdd vss run set_n reset_n q rsta rstb sr_latch

* clk held low until the period is final, and stopped at the end of a high phase
* run, not en, enables the core and the latch, so that a falling en waits
* for q to fall. The timeout on the ramps ends a high phase that never ends
* by itself, as it would if the latch stopped at q = qb = 1.
xgate vdd vss vbp vbc en_vdd q icha ichb run gated open clock_gate
xshift vdd vddl vss gated clk level_shifter
xshift_ready vdd vddl vss open ready level_shifter

* wire loads
xw1 vref vss cparasitic c=20f
xw2 set_n vss cparasitic c=5f
xw3 reset_n vss cparasitic c=5f
xw4 q vss cparasitic c=5f
xw5 en_vdd vss cparasitic c=5f
xw6 trim0_vdd vss cparasitic c=5f
xw7 trim1_vdd vss cparasitic c=5f
xw8 trim2_vdd vss cparasitic c=5f
xw9 trim3_vdd vss cparasitic c=5f
xw10 trim4_vdd vss cparasitic c=5f
.ends shuteye_osc
