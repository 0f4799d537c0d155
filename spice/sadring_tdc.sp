* sadring_tdc: start-stop delay line, one rank of TSPC samplers

* RC stage: a strong inverter into an ideal resistor and a large gate, so the
* step is mostly R times the gate capacitance. That spreads less over the corners
* than inverter delays do (ss 105 C over ff 0 C: 1.31 here, 1.49 for an 8-fin
* driver into 24 fins).
* The pull-up on gate clears the line at inverter speed when START falls.
.subckt sadring_tdc_stage VDD VSS IN OUT
* 20 fins: the driver's own resistance stays small beside the resistor
Npd drive IN VDD VDD pmos_slvt l=20n nfin=20
Nnd drive IN VSS VSS nmos_slvt l=20n nfin=20
* 1.0 kohm into 40 fins: 10.9 ps step at ss 105 C, wire 2, and 8.3 ps at ff 0 C
R1 drive gate {1.0k*rfac}
* 4 fins: fast return, off while the edge travels
Nclear gate IN VDD VDD pmos_slvt l=20n nfin=4
* 40 fins: its gate is the timing capacitor, and it swamps the tap wire
Npo OUT gate VDD VDD pmos_slvt l=20n nfin=40
Nno OUT gate VSS VSS nmos_slvt l=20n nfin=40
Cw_drive drive VSS {0.15f*wire}
Cw_gate gate VSS {0.15f*wire}
.ends sadring_tdc_stage

* buffer with a stage's input and output, about two thirds of a step
.subckt sadring_tdc_buffer VDD VSS IN OUT
* 20 and 40 fins: the same loads as a stage
Npd drive IN VDD VDD pmos_slvt l=20n nfin=20
Nnd drive IN VSS VSS nmos_slvt l=20n nfin=20
Npo OUT drive VDD VDD pmos_slvt l=20n nfin=40
Nno OUT drive VSS VSS nmos_slvt l=20n nfin=40
Cw_drive drive VSS {0.15f*wire}
.ends sadring_tdc_buffer

* TSPC flip-flop with a static output: the keeper holds Q for the 2 ns to the next clock
.subckt sadring_tdc_sampler VDD VSS D CK CKB Q
* 1 fin: light load on the tap
Np1 s1 D VDD VDD pmos_slvt l=20n nfin=1
Np2 n1 CK s1 VDD pmos_slvt l=20n nfin=1
Nn1 n1 D VSS VSS nmos_slvt l=20n nfin=1
* 2 fins on the evaluating stack, 1 on clocked devices to spare the clock driver
Np3 n2 CK VDD VDD pmos_slvt l=20n nfin=1
Nn2 n2 n1 s2 VSS nmos_slvt l=20n nfin=2
Nn3 s2 CK VSS VSS nmos_slvt l=20n nfin=1
* 2 fins: overrides the keeper
Np4 qb n2 VDD VDD pmos_slvt l=20n nfin=2
Nn4 qb CK s3 VSS nmos_slvt l=20n nfin=1
Nn5 s3 n2 VSS VSS nmos_slvt l=20n nfin=2
* 1 fin: drives 1 fF to the logic
Np6 Q qb VDD VDD pmos_slvt l=20n nfin=1
Nn6 Q qb VSS VSS nmos_slvt l=20n nfin=1
* RVT, 1 fin: weak keeper
* The keeper is switched off while CK is high, because one that fought the
* output stage held the last code when a tap's edge came within a few ps of the
* clock. Its clocked devices sit at the rails, so their load on the clock does
* not depend on the code held.
Npc keep_p CK VDD VDD pmos_rvt l=20n nfin=1
Npk qb Q keep_p VDD pmos_rvt l=20n nfin=1
Nnk qb Q keep_n VSS nmos_rvt l=20n nfin=1
Nnc keep_n CKB VSS VSS nmos_rvt l=20n nfin=1
Cw_s1 s1 VSS {0.15f*wire}
Cw_n1 n1 VSS {0.15f*wire}
Cw_n2 n2 VSS {0.15f*wire}
Cw_s2 s2 VSS {0.15f*wire}
Cw_qb qb VSS {0.15f*wire}
Cw_s3 s3 VSS {0.15f*wire}
Cw_keep_p keep_p VSS {0.15f*wire}
Cw_keep_n keep_n VSS {0.15f*wire}
.ends sadring_tdc_sampler

.subckt sadring_tdc VDD VSS UPQ DNQ START STOP
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55
+ SGN

* launch buffer
* 2, 5, 12 and 24 fins: the same taper as the clock driver, so START and STOP
* reach the line and the samplers with about the same delay
Nsp1 start1 START VDD VDD pmos_slvt l=20n nfin=2
Nsn1 start1 START VSS VSS nmos_slvt l=20n nfin=2
Nsp2 start2 start1 VDD VDD pmos_slvt l=20n nfin=5
Nsn2 start2 start1 VSS VSS nmos_slvt l=20n nfin=5
Nsp3 start3 start2 VDD VDD pmos_slvt l=20n nfin=12
Nsn3 start3 start2 VSS VSS nmos_slvt l=20n nfin=12
Nsp4 launch start3 VDD VDD pmos_slvt l=20n nfin=24
Nsn4 launch start3 VSS VSS nmos_slvt l=20n nfin=24
* 58 fins: the gate load that the keepers put on stop3
Nsdummy VSS start3 VSS VSS nmos_rvt l=20n nfin=58
Cw_start1 start1 VSS {0.15f*wire}
Cw_start2 start2 VSS {0.15f*wire}
Cw_start3 start3 VSS {0.15f*wire}
Cw_launch launch VSS {0.5f*wire}

* clock driver for the 56 samplers
* 2, 5 and 12 fins: taper of about 2.5 from the STOP port
Ncp1 stop1 STOP VDD VDD pmos_slvt l=20n nfin=2
Ncn1 stop1 STOP VSS VSS nmos_slvt l=20n nfin=2
Ncp2 stop2 stop1 VDD VDD pmos_slvt l=20n nfin=5
Ncn2 stop2 stop1 VSS VSS nmos_slvt l=20n nfin=5
Ncp3 stop3 stop2 VDD VDD pmos_slvt l=20n nfin=12
Ncn3 stop3 stop2 VSS VSS nmos_slvt l=20n nfin=12
* 32 fins: 290 clocked fins plus the spine
Ncp4 clock stop3 VDD VDD pmos_slvt l=20n nfin=32
Ncn4 clock stop3 VSS VSS nmos_slvt l=20n nfin=32
Cw_stop1 stop1 VSS {0.15f*wire}
Cw_stop2 stop2 VSS {0.15f*wire}
Cw_stop3 stop3 VSS {0.15f*wire}
* spine over seven banks of eight samplers
Cw_clock clock VSS {3.5f*wire}

* delay line
* A stage and a buffer ahead of tap 0 centre the zero code for small leads.
* START comes up to 6 ps early when the two flip-flops set within a gate delay
* of each other, so the first code boundary is set from leads of 2 to 15 ps,
* not extrapolated from the long ones.
Xlead VDD VSS launch lead sadring_tdc_stage
Xbuffer VDD VSS lead buffered sadring_tdc_buffer
Cw_lead lead VSS {0.5f*wire}
Cw_buffered buffered VSS {0.5f*wire}
Xstage0 VDD VSS buffered tap0 sadring_tdc_stage
Xstage1 VDD VSS tap0 tap1 sadring_tdc_stage
Xstage2 VDD VSS tap1 tap2 sadring_tdc_stage
Xstage3 VDD VSS tap2 tap3 sadring_tdc_stage
Xstage4 VDD VSS tap3 tap4 sadring_tdc_stage
Xstage5 VDD VSS tap4 tap5 sadring_tdc_stage
Xstage6 VDD VSS tap5 tap6 sadring_tdc_stage
Xstage7 VDD VSS tap6 tap7 sadring_tdc_stage
Xstage8 VDD VSS tap7 tap8 sadring_tdc_stage
Xstage9 VDD VSS tap8 tap9 sadring_tdc_stage
Xstage10 VDD VSS tap9 tap10 sadring_tdc_stage
Xstage11 VDD VSS tap10 tap11 sadring_tdc_stage
Xstage12 VDD VSS tap11 tap12 sadring_tdc_stage
Xstage13 VDD VSS tap12 tap13 sadring_tdc_stage
Xstage14 VDD VSS tap13 tap14 sadring_tdc_stage
Xstage15 VDD VSS tap14 tap15 sadring_tdc_stage
Xstage16 VDD VSS tap15 tap16 sadring_tdc_stage
Xstage17 VDD VSS tap16 tap17 sadring_tdc_stage
Xstage18 VDD VSS tap17 tap18 sadring_tdc_stage
Xstage19 VDD VSS tap18 tap19 sadring_tdc_stage
Xstage20 VDD VSS tap19 tap20 sadring_tdc_stage
Xstage21 VDD VSS tap20 tap21 sadring_tdc_stage
Xstage22 VDD VSS tap21 tap22 sadring_tdc_stage
Xstage23 VDD VSS tap22 tap23 sadring_tdc_stage
Xstage24 VDD VSS tap23 tap24 sadring_tdc_stage
Xstage25 VDD VSS tap24 tap25 sadring_tdc_stage
Xstage26 VDD VSS tap25 tap26 sadring_tdc_stage
Xstage27 VDD VSS tap26 tap27 sadring_tdc_stage
Xstage28 VDD VSS tap27 tap28 sadring_tdc_stage
Xstage29 VDD VSS tap28 tap29 sadring_tdc_stage
Xstage30 VDD VSS tap29 tap30 sadring_tdc_stage
Xstage31 VDD VSS tap30 tap31 sadring_tdc_stage
Xstage32 VDD VSS tap31 tap32 sadring_tdc_stage
Xstage33 VDD VSS tap32 tap33 sadring_tdc_stage
Xstage34 VDD VSS tap33 tap34 sadring_tdc_stage
Xstage35 VDD VSS tap34 tap35 sadring_tdc_stage
Xstage36 VDD VSS tap35 tap36 sadring_tdc_stage
Xstage37 VDD VSS tap36 tap37 sadring_tdc_stage
Xstage38 VDD VSS tap37 tap38 sadring_tdc_stage
Xstage39 VDD VSS tap38 tap39 sadring_tdc_stage
Xstage40 VDD VSS tap39 tap40 sadring_tdc_stage
Xstage41 VDD VSS tap40 tap41 sadring_tdc_stage
Xstage42 VDD VSS tap41 tap42 sadring_tdc_stage
Xstage43 VDD VSS tap42 tap43 sadring_tdc_stage
Xstage44 VDD VSS tap43 tap44 sadring_tdc_stage
Xstage45 VDD VSS tap44 tap45 sadring_tdc_stage
Xstage46 VDD VSS tap45 tap46 sadring_tdc_stage
Xstage47 VDD VSS tap46 tap47 sadring_tdc_stage
Xstage48 VDD VSS tap47 tap48 sadring_tdc_stage
Xstage49 VDD VSS tap48 tap49 sadring_tdc_stage
Xstage50 VDD VSS tap49 tap50 sadring_tdc_stage
Xstage51 VDD VSS tap50 tap51 sadring_tdc_stage
Xstage52 VDD VSS tap51 tap52 sadring_tdc_stage
Xstage53 VDD VSS tap52 tap53 sadring_tdc_stage
Xstage54 VDD VSS tap53 tap54 sadring_tdc_stage
Xstage55 VDD VSS tap54 tap55 sadring_tdc_stage
* dummy: the last tap sees the same load as the others
Xstage56 VDD VSS tap55 tail sadring_tdc_stage
Cw_tail tail VSS {0.5f*wire}

* samplers
Xsample0 VDD VSS tap0 clock stop3 Q0 sadring_tdc_sampler
Xsample1 VDD VSS tap1 clock stop3 Q1 sadring_tdc_sampler
Xsample2 VDD VSS tap2 clock stop3 Q2 sadring_tdc_sampler
Xsample3 VDD VSS tap3 clock stop3 Q3 sadring_tdc_sampler
Xsample4 VDD VSS tap4 clock stop3 Q4 sadring_tdc_sampler
Xsample5 VDD VSS tap5 clock stop3 Q5 sadring_tdc_sampler
Xsample6 VDD VSS tap6 clock stop3 Q6 sadring_tdc_sampler
Xsample7 VDD VSS tap7 clock stop3 Q7 sadring_tdc_sampler
Xsample8 VDD VSS tap8 clock stop3 Q8 sadring_tdc_sampler
Xsample9 VDD VSS tap9 clock stop3 Q9 sadring_tdc_sampler
Xsample10 VDD VSS tap10 clock stop3 Q10 sadring_tdc_sampler
Xsample11 VDD VSS tap11 clock stop3 Q11 sadring_tdc_sampler
Xsample12 VDD VSS tap12 clock stop3 Q12 sadring_tdc_sampler
Xsample13 VDD VSS tap13 clock stop3 Q13 sadring_tdc_sampler
Xsample14 VDD VSS tap14 clock stop3 Q14 sadring_tdc_sampler
Xsample15 VDD VSS tap15 clock stop3 Q15 sadring_tdc_sampler
Xsample16 VDD VSS tap16 clock stop3 Q16 sadring_tdc_sampler
Xsample17 VDD VSS tap17 clock stop3 Q17 sadring_tdc_sampler
Xsample18 VDD VSS tap18 clock stop3 Q18 sadring_tdc_sampler
Xsample19 VDD VSS tap19 clock stop3 Q19 sadring_tdc_sampler
Xsample20 VDD VSS tap20 clock stop3 Q20 sadring_tdc_sampler
Xsample21 VDD VSS tap21 clock stop3 Q21 sadring_tdc_sampler
Xsample22 VDD VSS tap22 clock stop3 Q22 sadring_tdc_sampler
Xsample23 VDD VSS tap23 clock stop3 Q23 sadring_tdc_sampler
Xsample24 VDD VSS tap24 clock stop3 Q24 sadring_tdc_sampler
Xsample25 VDD VSS tap25 clock stop3 Q25 sadring_tdc_sampler
Xsample26 VDD VSS tap26 clock stop3 Q26 sadring_tdc_sampler
Xsample27 VDD VSS tap27 clock stop3 Q27 sadring_tdc_sampler
Xsample28 VDD VSS tap28 clock stop3 Q28 sadring_tdc_sampler
Xsample29 VDD VSS tap29 clock stop3 Q29 sadring_tdc_sampler
Xsample30 VDD VSS tap30 clock stop3 Q30 sadring_tdc_sampler
Xsample31 VDD VSS tap31 clock stop3 Q31 sadring_tdc_sampler
Xsample32 VDD VSS tap32 clock stop3 Q32 sadring_tdc_sampler
Xsample33 VDD VSS tap33 clock stop3 Q33 sadring_tdc_sampler
Xsample34 VDD VSS tap34 clock stop3 Q34 sadring_tdc_sampler
Xsample35 VDD VSS tap35 clock stop3 Q35 sadring_tdc_sampler
Xsample36 VDD VSS tap36 clock stop3 Q36 sadring_tdc_sampler
Xsample37 VDD VSS tap37 clock stop3 Q37 sadring_tdc_sampler
Xsample38 VDD VSS tap38 clock stop3 Q38 sadring_tdc_sampler
Xsample39 VDD VSS tap39 clock stop3 Q39 sadring_tdc_sampler
Xsample40 VDD VSS tap40 clock stop3 Q40 sadring_tdc_sampler
Xsample41 VDD VSS tap41 clock stop3 Q41 sadring_tdc_sampler
Xsample42 VDD VSS tap42 clock stop3 Q42 sadring_tdc_sampler
Xsample43 VDD VSS tap43 clock stop3 Q43 sadring_tdc_sampler
Xsample44 VDD VSS tap44 clock stop3 Q44 sadring_tdc_sampler
Xsample45 VDD VSS tap45 clock stop3 Q45 sadring_tdc_sampler
Xsample46 VDD VSS tap46 clock stop3 Q46 sadring_tdc_sampler
Xsample47 VDD VSS tap47 clock stop3 Q47 sadring_tdc_sampler
Xsample48 VDD VSS tap48 clock stop3 Q48 sadring_tdc_sampler
Xsample49 VDD VSS tap49 clock stop3 Q49 sadring_tdc_sampler
Xsample50 VDD VSS tap50 clock stop3 Q50 sadring_tdc_sampler
Xsample51 VDD VSS tap51 clock stop3 Q51 sadring_tdc_sampler
Xsample52 VDD VSS tap52 clock stop3 Q52 sadring_tdc_sampler
Xsample53 VDD VSS tap53 clock stop3 Q53 sadring_tdc_sampler
Xsample54 VDD VSS tap54 clock stop3 Q54 sadring_tdc_sampler
Xsample55 VDD VSS tap55 clock stop3 Q55 sadring_tdc_sampler

* sign
* A mutex on the PFD's flip-flop outputs decides which one set first, so the
* decision is symmetric and sits at zero lead. Its outputs are sampled with the
* taps, after it has resolved and before the reset clears both flip-flops.
* 2 fins: a stronger pair resolves faster
Nmp1 win_dn DNQ VDD VDD pmos_slvt l=20n nfin=2
Nmp2 win_dn win_up VDD VDD pmos_slvt l=20n nfin=2
Nmn1 win_dn DNQ mutex_dn VSS nmos_slvt l=20n nfin=2
Nmn2 mutex_dn win_up VSS VSS nmos_slvt l=20n nfin=2
Nmp3 win_up UPQ VDD VDD pmos_slvt l=20n nfin=2
Nmp4 win_up win_dn VDD VDD pmos_slvt l=20n nfin=2
Nmn3 win_up UPQ mutex_up VSS nmos_slvt l=20n nfin=2
Nmn4 mutex_up win_dn VSS VSS nmos_slvt l=20n nfin=2
* 1 fin: light, equal loads on both sides
Ngp1 first_dn win_dn VDD VDD pmos_slvt l=20n nfin=1
Ngn1 first_dn win_dn VSS VSS nmos_slvt l=20n nfin=1
Ngp2 first_up win_up VDD VDD pmos_slvt l=20n nfin=1
Ngn2 first_up win_up VSS VSS nmos_slvt l=20n nfin=1
Xsign VDD VSS first_dn clock stop3 SGN sadring_tdc_sampler
* dummy: the same load on the other side of the mutex
Xsign_dummy VDD VSS first_up clock stop3 sign_dummy sadring_tdc_sampler
Cw_win_dn win_dn VSS {0.15f*wire}
Cw_win_up win_up VSS {0.15f*wire}
Cw_mutex_dn mutex_dn VSS {0.15f*wire}
Cw_mutex_up mutex_up VSS {0.15f*wire}
Cw_first_dn first_dn VSS {0.15f*wire}
Cw_first_up first_up VSS {0.15f*wire}
Cw_sign_dummy sign_dummy VSS {1f*wire}

* taps
Cw_tap0 tap0 VSS {0.5f*wire}
Cw_tap1 tap1 VSS {0.5f*wire}
Cw_tap2 tap2 VSS {0.5f*wire}
Cw_tap3 tap3 VSS {0.5f*wire}
Cw_tap4 tap4 VSS {0.5f*wire}
Cw_tap5 tap5 VSS {0.5f*wire}
Cw_tap6 tap6 VSS {0.5f*wire}
Cw_tap7 tap7 VSS {0.5f*wire}
Cw_tap8 tap8 VSS {0.5f*wire}
Cw_tap9 tap9 VSS {0.5f*wire}
Cw_tap10 tap10 VSS {0.5f*wire}
Cw_tap11 tap11 VSS {0.5f*wire}
Cw_tap12 tap12 VSS {0.5f*wire}
Cw_tap13 tap13 VSS {0.5f*wire}
Cw_tap14 tap14 VSS {0.5f*wire}
Cw_tap15 tap15 VSS {0.5f*wire}
Cw_tap16 tap16 VSS {0.5f*wire}
Cw_tap17 tap17 VSS {0.5f*wire}
Cw_tap18 tap18 VSS {0.5f*wire}
Cw_tap19 tap19 VSS {0.5f*wire}
Cw_tap20 tap20 VSS {0.5f*wire}
Cw_tap21 tap21 VSS {0.5f*wire}
Cw_tap22 tap22 VSS {0.5f*wire}
Cw_tap23 tap23 VSS {0.5f*wire}
Cw_tap24 tap24 VSS {0.5f*wire}
Cw_tap25 tap25 VSS {0.5f*wire}
Cw_tap26 tap26 VSS {0.5f*wire}
Cw_tap27 tap27 VSS {0.5f*wire}
Cw_tap28 tap28 VSS {0.5f*wire}
Cw_tap29 tap29 VSS {0.5f*wire}
Cw_tap30 tap30 VSS {0.5f*wire}
Cw_tap31 tap31 VSS {0.5f*wire}
Cw_tap32 tap32 VSS {0.5f*wire}
Cw_tap33 tap33 VSS {0.5f*wire}
Cw_tap34 tap34 VSS {0.5f*wire}
Cw_tap35 tap35 VSS {0.5f*wire}
Cw_tap36 tap36 VSS {0.5f*wire}
Cw_tap37 tap37 VSS {0.5f*wire}
Cw_tap38 tap38 VSS {0.5f*wire}
Cw_tap39 tap39 VSS {0.5f*wire}
Cw_tap40 tap40 VSS {0.5f*wire}
Cw_tap41 tap41 VSS {0.5f*wire}
Cw_tap42 tap42 VSS {0.5f*wire}
Cw_tap43 tap43 VSS {0.5f*wire}
Cw_tap44 tap44 VSS {0.5f*wire}
Cw_tap45 tap45 VSS {0.5f*wire}
Cw_tap46 tap46 VSS {0.5f*wire}
Cw_tap47 tap47 VSS {0.5f*wire}
Cw_tap48 tap48 VSS {0.5f*wire}
Cw_tap49 tap49 VSS {0.5f*wire}
Cw_tap50 tap50 VSS {0.5f*wire}
Cw_tap51 tap51 VSS {0.5f*wire}
Cw_tap52 tap52 VSS {0.5f*wire}
Cw_tap53 tap53 VSS {0.5f*wire}
Cw_tap54 tap54 VSS {0.5f*wire}
Cw_tap55 tap55 VSS {0.5f*wire}

* outputs to the logic
Cw_Q0 Q0 VSS {1f*wire}
Cw_Q1 Q1 VSS {1f*wire}
Cw_Q2 Q2 VSS {1f*wire}
Cw_Q3 Q3 VSS {1f*wire}
Cw_Q4 Q4 VSS {1f*wire}
Cw_Q5 Q5 VSS {1f*wire}
Cw_Q6 Q6 VSS {1f*wire}
Cw_Q7 Q7 VSS {1f*wire}
Cw_Q8 Q8 VSS {1f*wire}
Cw_Q9 Q9 VSS {1f*wire}
Cw_Q10 Q10 VSS {1f*wire}
Cw_Q11 Q11 VSS {1f*wire}
Cw_Q12 Q12 VSS {1f*wire}
Cw_Q13 Q13 VSS {1f*wire}
Cw_Q14 Q14 VSS {1f*wire}
Cw_Q15 Q15 VSS {1f*wire}
Cw_Q16 Q16 VSS {1f*wire}
Cw_Q17 Q17 VSS {1f*wire}
Cw_Q18 Q18 VSS {1f*wire}
Cw_Q19 Q19 VSS {1f*wire}
Cw_Q20 Q20 VSS {1f*wire}
Cw_Q21 Q21 VSS {1f*wire}
Cw_Q22 Q22 VSS {1f*wire}
Cw_Q23 Q23 VSS {1f*wire}
Cw_Q24 Q24 VSS {1f*wire}
Cw_Q25 Q25 VSS {1f*wire}
Cw_Q26 Q26 VSS {1f*wire}
Cw_Q27 Q27 VSS {1f*wire}
Cw_Q28 Q28 VSS {1f*wire}
Cw_Q29 Q29 VSS {1f*wire}
Cw_Q30 Q30 VSS {1f*wire}
Cw_Q31 Q31 VSS {1f*wire}
Cw_Q32 Q32 VSS {1f*wire}
Cw_Q33 Q33 VSS {1f*wire}
Cw_Q34 Q34 VSS {1f*wire}
Cw_Q35 Q35 VSS {1f*wire}
Cw_Q36 Q36 VSS {1f*wire}
Cw_Q37 Q37 VSS {1f*wire}
Cw_Q38 Q38 VSS {1f*wire}
Cw_Q39 Q39 VSS {1f*wire}
Cw_Q40 Q40 VSS {1f*wire}
Cw_Q41 Q41 VSS {1f*wire}
Cw_Q42 Q42 VSS {1f*wire}
Cw_Q43 Q43 VSS {1f*wire}
Cw_Q44 Q44 VSS {1f*wire}
Cw_Q45 Q45 VSS {1f*wire}
Cw_Q46 Q46 VSS {1f*wire}
Cw_Q47 Q47 VSS {1f*wire}
Cw_Q48 Q48 VSS {1f*wire}
Cw_Q49 Q49 VSS {1f*wire}
Cw_Q50 Q50 VSS {1f*wire}
Cw_Q51 Q51 VSS {1f*wire}
Cw_Q52 Q52 VSS {1f*wire}
Cw_Q53 Q53 VSS {1f*wire}
Cw_Q54 Q54 VSS {1f*wire}
Cw_Q55 Q55 VSS {1f*wire}
Cw_SGN SGN VSS {1f*wire}
.ends sadring_tdc
