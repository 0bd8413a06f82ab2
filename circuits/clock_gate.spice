* clock_gate: run latch, start count and clock gate between en, the latch and the level shifters

.subckt clock_gate vdd vss vbp vbc en q icha ichb run gated open

* run = en or (run and q and not timeout)
* A falling en is held off until q falls, so the last high phase is whole.
* det low is the timeout, which ends a high phase that never ends by itself.
xrun_pe run_top en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xrun_pr runb run run_top vdd sg13_hv_pmos w=0.5u l=0.5u
xrun_pq runb q run_top vdd sg13_hv_pmos w=0.5u l=0.5u
xrun_pd runb det run_top vdd sg13_hv_pmos w=0.5u l=0.5u
xrun_ne runb en vss vss sg13_hv_nmos w=0.5u l=0.6u
xrun_nr runb run run_mid vss sg13_hv_nmos w=0.5u l=0.6u
xrun_nq run_mid q run_low vss sg13_hv_nmos w=0.5u l=0.6u
xrun_nd run_low det vss vss sg13_hv_nmos w=0.5u l=0.6u

* run drives the core and the latch
xrunb_p run runb vdd vdd sg13_hv_pmos w=1u l=0.5u
xrunb_n run runb vss vss sg13_hv_nmos w=0.5u l=0.6u

* timeout from the ramps
* While q is stuck high capacitor B charges on past vref. Each
* ramp is read by two stacked NMOS, which sink one bias unit only above about
* 0.84 V (ff, 70 C) to 1.33 V (ss, -20 C), well clear of the 0.64 V peak of a
* normal ramp. The bound so follows the charging current, like the half period.
* Both ramps get a reader, so that their loads match.
xdeta_top det icha deta_mid vss sg13_hv_nmos w=0.3u l=2u
xdeta_bot deta_mid deta_mid vss vss sg13_hv_nmos w=0.3u l=2u
xdetb_top det ichb detb_mid vss sg13_hv_nmos w=0.3u l=2u
xdetb_bot detb_mid detb_mid vss vss sg13_hv_nmos w=0.3u l=2u

* det pull-up, one bias unit as in the comparators
xdet_main det_casc vbp vdd vdd sg13_hv_pmos w=1u l=10u
xdet_casc det vbc det_casc vdd sg13_hv_pmos w=1u l=2u
* The bias is off while run is low, so det is then held high here.
xdet_off det run vdd vdd sg13_hv_pmos w=0.5u l=0.5u

* count clear
* The count is cleared while run is low, and also until one bias unit has
* charged bias_up. A part powered up with en already high then starts its
* count from zero once the bias is up, not in whatever state the supply ramp
* left it. The supply-ramp benches also ran once this was in, where they had
* stopped with 'timestep too small'.
xup_main up_mid vbp vdd vdd sg13_hv_pmos w=1u l=10u
xup_casc bias_up vbc up_mid vdd sg13_hv_pmos w=1u l=2u
xup_off bias_up runb vss vss sg13_hv_nmos w=0.5u l=0.6u

* clear = not (run and bias_up)
xclr_pr clear run vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xclr_pb clear bias_up vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xclr_nr clear run clr_mid vss sg13_hv_nmos w=0.5u l=0.6u
xclr_nb clr_mid bias_up vss vss sg13_hv_nmos w=0.5u l=0.6u

* count clock, stopped once open
* ckb falls before ck rises, and rises before ck falls, so data that moves
* only from 0 to 1 cannot race through two stages on one edge.
xckb_pq ckb_top q vdd vdd sg13_hv_pmos w=1u l=0.5u
xckb_po ckb open ckb_top vdd sg13_hv_pmos w=1u l=0.5u
xckb_nq ckb q vss vss sg13_hv_nmos w=0.5u l=0.6u
xckb_no ckb open vss vss sg13_hv_nmos w=0.5u l=0.6u
xck_p ck ckb vdd vdd sg13_hv_pmos w=1u l=0.5u
xck_n ck ckb vss vss sg13_hv_nmos w=0.5u l=0.6u

* three rising edges of q from run to open
* The first period after en is 27 to 44% short and the second within 0.6%,
* while the bias lines settle, so clk opens at the third rising edge.
* Each stage is a master-slave flip-flop with its clear on clear.

* stage 1, D = run
xm1_tp m1_tp run vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xm1_tpc master1 ck m1_tp vdd sg13_hv_pmos w=0.5u l=0.5u
xm1_tnc master1 ckb m1_tn vss sg13_hv_nmos w=0.5u l=0.6u
xm1_tn m1_tn run vss vss sg13_hv_nmos w=0.5u l=0.6u
xm1_np m1_np master1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xm1_npc latched1 clear m1_np vdd sg13_hv_pmos w=0.5u l=0.5u
xm1_nn latched1 master1 vss vss sg13_hv_nmos w=0.5u l=0.6u
xm1_nnc latched1 clear vss vss sg13_hv_nmos w=0.5u l=0.6u
xm1_fp m1_fp latched1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xm1_fpc master1 ckb m1_fp vdd sg13_hv_pmos w=0.5u l=0.5u
xm1_fnc master1 ck m1_fn vss sg13_hv_nmos w=0.5u l=0.6u
xm1_fn m1_fn latched1 vss vss sg13_hv_nmos w=0.5u l=0.6u
xs1_tp s1_tp latched1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xs1_tpc slave1 ckb s1_tp vdd sg13_hv_pmos w=0.5u l=0.5u
xs1_tnc slave1 ck s1_tn vss sg13_hv_nmos w=0.5u l=0.6u
xs1_tn s1_tn latched1 vss vss sg13_hv_nmos w=0.5u l=0.6u
xs1_np s1_np slave1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xs1_npc stage1 clear s1_np vdd sg13_hv_pmos w=0.5u l=0.5u
xs1_nn stage1 slave1 vss vss sg13_hv_nmos w=0.5u l=0.6u
xs1_nnc stage1 clear vss vss sg13_hv_nmos w=0.5u l=0.6u
xs1_fp s1_fp stage1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xs1_fpc slave1 ck s1_fp vdd sg13_hv_pmos w=0.5u l=0.5u
xs1_fnc slave1 ckb s1_fn vss sg13_hv_nmos w=0.5u l=0.6u
xs1_fn s1_fn stage1 vss vss sg13_hv_nmos w=0.5u l=0.6u

* stage 2
xm2_tp m2_tp stage1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xm2_tpc master2 ck m2_tp vdd sg13_hv_pmos w=0.5u l=0.5u
xm2_tnc master2 ckb m2_tn vss sg13_hv_nmos w=0.5u l=0.6u
xm2_tn m2_tn stage1 vss vss sg13_hv_nmos w=0.5u l=0.6u
xm2_np m2_np master2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xm2_npc latched2 clear m2_np vdd sg13_hv_pmos w=0.5u l=0.5u
xm2_nn latched2 master2 vss vss sg13_hv_nmos w=0.5u l=0.6u
xm2_nnc latched2 clear vss vss sg13_hv_nmos w=0.5u l=0.6u
xm2_fp m2_fp latched2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xm2_fpc master2 ckb m2_fp vdd sg13_hv_pmos w=0.5u l=0.5u
xm2_fnc master2 ck m2_fn vss sg13_hv_nmos w=0.5u l=0.6u
xm2_fn m2_fn latched2 vss vss sg13_hv_nmos w=0.5u l=0.6u
xs2_tp s2_tp latched2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xs2_tpc slave2 ckb s2_tp vdd sg13_hv_pmos w=0.5u l=0.5u
xs2_tnc slave2 ck s2_tn vss sg13_hv_nmos w=0.5u l=0.6u
xs2_tn s2_tn latched2 vss vss sg13_hv_nmos w=0.5u l=0.6u
xs2_np s2_np slave2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xs2_npc stage2 clear s2_np vdd sg13_hv_pmos w=0.5u l=0.5u
xs2_nn stage2 slave2 vss vss sg13_hv_nmos w=0.5u l=0.6u
xs2_nnc stage2 clear vss vss sg13_hv_nmos w=0.5u l=0.6u
xs2_fp s2_fp stage2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xs2_fpc slave2 ck s2_fp vdd sg13_hv_pmos w=0.5u l=0.5u
xs2_fnc slave2 ckb s2_fn vss sg13_hv_nmos w=0.5u l=0.6u
xs2_fn s2_fn stage2 vss vss sg13_hv_nmos w=0.5u l=0.6u

* stage 3, whose output is open
xm3_tp m3_tp stage2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xm3_tpc master3 ck m3_tp vdd sg13_hv_pmos w=0.5u l=0.5u
xm3_tnc master3 ckb m3_tn vss sg13_hv_nmos w=0.5u l=0.6u
xm3_tn m3_tn stage2 vss vss sg13_hv_nmos w=0.5u l=0.6u
xm3_np m3_np master3 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xm3_npc latched3 clear m3_np vdd sg13_hv_pmos w=0.5u l=0.5u
xm3_nn latched3 master3 vss vss sg13_hv_nmos w=0.5u l=0.6u
xm3_nnc latched3 clear vss vss sg13_hv_nmos w=0.5u l=0.6u
xm3_fp m3_fp latched3 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xm3_fpc master3 ckb m3_fp vdd sg13_hv_pmos w=0.5u l=0.5u
xm3_fnc master3 ck m3_fn vss sg13_hv_nmos w=0.5u l=0.6u
xm3_fn m3_fn latched3 vss vss sg13_hv_nmos w=0.5u l=0.6u
xs3_tp s3_tp latched3 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xs3_tpc slave3 ckb s3_tp vdd sg13_hv_pmos w=0.5u l=0.5u
xs3_tnc slave3 ck s3_tn vss sg13_hv_nmos w=0.5u l=0.6u
xs3_tn s3_tn latched3 vss vss sg13_hv_nmos w=0.5u l=0.6u
xs3_np s3_np slave3 vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xs3_npc open clear s3_np vdd sg13_hv_pmos w=0.5u l=0.5u
xs3_nn open slave3 vss vss sg13_hv_nmos w=0.5u l=0.6u
xs3_nnc open clear vss vss sg13_hv_nmos w=0.5u l=0.6u
xs3_fp s3_fp open vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xs3_fpc slave3 ck s3_fp vdd sg13_hv_pmos w=0.5u l=0.5u
xs3_fnc slave3 ckb s3_fn vss sg13_hv_nmos w=0.5u l=0.6u
xs3_fn s3_fn open vss vss sg13_hv_nmos w=0.5u l=0.6u

* gated = q and open
xand_pq gated_n q vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xand_po gated_n open vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xand_nq gated_n q and_mid vss sg13_hv_nmos w=0.5u l=0.6u
xand_no and_mid open vss vss sg13_hv_nmos w=0.5u l=0.6u
xgated_p gated gated_n vdd vdd sg13_hv_pmos w=1u l=0.5u
xgated_n gated gated_n vss vss sg13_hv_nmos w=0.5u l=0.6u

* wire loads
xw1 runb vss cparasitic c=5f
xw2 run vss cparasitic c=10f
xw3 det vss cparasitic c=3f
xw4 ckb vss cparasitic c=5f
xw5 ck vss cparasitic c=5f
xw6 stage1 vss cparasitic c=2f
xw7 stage2 vss cparasitic c=2f
xw8 open vss cparasitic c=5f
xw9 gated_n vss cparasitic c=2f
xw10 gated vss cparasitic c=3f
xw11 bias_up vss cparasitic c=5f
xw12 clear vss cparasitic c=3f
.ends clock_gate
