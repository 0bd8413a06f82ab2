* layout_study: one device of each kind that the drawn core uses, for the layout study

.subckt layout_study vdd vss nbias nout pbias pout vbe
xna nbias nbias vss vss sg13_hv_nmos w=2u l=1.5u m=2
xnb nout nbias vss vss sg13_hv_nmos w=2u l=1.5u m=2
xpa pbias pbias vdd vdd sg13_hv_pmos w=1u l=10u m=2
xpb pout pbias vdd vdd sg13_hv_pmos w=1u l=10u m=2
xrh vdd nbias vss rhigh w=0.5u l=80u
xrp pbias vbe vss rppd w=0.5u l=10u b=3 ps=0.18u
xq vss vss vbe pnpMPA a=1.4p p=5.4u
xc pout vss cap_cmim w=10u l=10u
.ends layout_study
