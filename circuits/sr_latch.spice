* sr_latch: NAND latch on active-low set and reset, with capacitor reset drivers

.subckt sr_latch vdd vss en set_n reset_n q rsta rstb

* enable inverter
xenb_p enb en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xenb_n enb en vss vss sg13_hv_nmos w=0.5u l=0.6u

* q = en and not (set_n and qb)
* The NMOS on set_n and reset_n are long because the comparator edges take
* tens of ns, and a full-size device would fight the pull-up for that long.
xq_pe q_top enb vdd vdd sg13_hv_pmos w=1u l=0.5u
xq_ps q set_n q_top vdd sg13_hv_pmos w=1u l=0.5u
xq_pq q qb q_top vdd sg13_hv_pmos w=1u l=0.5u
xq_ns q set_n q_mid vss sg13_hv_nmos w=0.3u l=3u
xq_nq q_mid qb vss vss sg13_hv_nmos w=0.5u l=0.6u
xq_ne q enb vss vss sg13_hv_nmos w=0.5u l=0.6u

* qb = not (reset_n and q)
xqb_pr qb reset_n vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xqb_pq qb q vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xqb_nr qb reset_n qb_mid vss sg13_hv_nmos w=0.3u l=3u
xqb_nq qb_mid q vss vss sg13_hv_nmos w=0.5u l=0.6u

* q inverted for the reset of A
* Both resets are taken from q, not from qb, so that exactly one capacitor is
* held whatever the inputs do. With both comparator outputs low the latch sits
* at q = qb = 1, and a reset built from qb would release both capacitors.
xqn_p qn q vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xqn_n qn q vss vss sg13_hv_nmos w=0.5u l=0.6u

* rsta = q or not en
xra_pq rsta qn vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xra_pe rsta en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xra_nq rsta qn ra_mid vss sg13_hv_nmos w=0.5u l=0.6u
xra_ne ra_mid en vss vss sg13_hv_nmos w=0.5u l=0.6u

* rstb = not q or not en
xrb_pq rstb q vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xrb_pe rstb en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xrb_nq rstb q rb_mid vss sg13_hv_nmos w=0.5u l=0.6u
xrb_ne rb_mid en vss vss sg13_hv_nmos w=0.5u l=0.6u

* inputs held high while disabled
* With the bias off the comparator outputs float, so the latch defines them.
xpu_s set_n en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xpu_r reset_n en vdd vdd sg13_hv_pmos w=0.5u l=0.5u

* wire loads
xw1 qb vss cparasitic c=2f
xw2 rsta vss cparasitic c=10f
xw3 rstb vss cparasitic c=10f
xw4 qn vss cparasitic c=2f
.ends sr_latch
