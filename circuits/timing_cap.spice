* timing_cap: 1 pF MIM timing capacitor with its reset switch

.subckt timing_cap top rst vss
xcap top vss cap_cmim w=25.8u l=25.8u
xreset top rst vss vss sg13_hv_nmos w=0.5u l=0.6u
.ends timing_cap
