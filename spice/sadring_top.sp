* sadring top level: the eight leaf blocks wired together, the logic outside
.subckt sadring_top VDD VSS REF BIAS_EN LDO_EN D0 D1 D2 D3 D4 D5 D6 D7 B0 B1 B2 B3 B4 B5 B6 B7 P0 P1 P2 SYNC CKOUT FB UP DN UPD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 SGN

* references and regulator
xbias VDD VSS BIAS_EN NB VREFL VREFH sadring_bias
xdac VDD VSS VREFL VREFH D0 D1 D2 D3 D4 D5 D6 D7 VREF sadring_dac
xldo VDD VSS LDO_EN NB VREF VREG sadring_ldo

* oscillator, buffer and divider
xdco VREG VSS B0 B1 B2 B3 B4 B5 B6 B7 OSC sadring_dco
xbuf VDD VREG VSS OSC CKOUT CKDIV sadring_buf
xdiv VDD VSS CKDIV REF SYNC P0 P1 P2 FB sadring_div

* phase detection
xpfd VDD VSS REF FB UP DN UPD START STOP sadring_pfd
xtdc VDD VSS REF FB START STOP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 SGN sadring_tdc

* wire loads between blocks
Cw_nb NB VSS {1f*wire}
Cw_vrefl VREFL VSS {1f*wire}
Cw_vrefh VREFH VSS {1f*wire}
Cw_vref VREF VSS {1f*wire}
Cw_vreg VREG VSS {1f*wire}
Cw_osc OSC VSS {1f*wire}
Cw_ckdiv CKDIV VSS {1f*wire}
Cw_fb FB VSS {1f*wire}
Cw_start START VSS {1f*wire}
Cw_stop STOP VSS {1f*wire}
Cw_up UP VSS {1f*wire}
Cw_dn DN VSS {1f*wire}
Cw_upd UPD VSS {1f*wire}
Cw_sgn SGN VSS {1f*wire}
Cw_sync SYNC VSS {1f*wire}
Cw_p0 P0 VSS {1f*wire}
Cw_p1 P1 VSS {1f*wire}
Cw_p2 P2 VSS {1f*wire}
Cw_d0 D0 VSS {1f*wire}
Cw_d1 D1 VSS {1f*wire}
Cw_d2 D2 VSS {1f*wire}
Cw_d3 D3 VSS {1f*wire}
Cw_d4 D4 VSS {1f*wire}
Cw_d5 D5 VSS {1f*wire}
Cw_d6 D6 VSS {1f*wire}
Cw_d7 D7 VSS {1f*wire}
Cw_b0 B0 VSS {1f*wire}
Cw_b1 B1 VSS {1f*wire}
Cw_b2 B2 VSS {1f*wire}
Cw_b3 B3 VSS {1f*wire}
Cw_b4 B4 VSS {1f*wire}
Cw_b5 B5 VSS {1f*wire}
Cw_b6 B6 VSS {1f*wire}
Cw_b7 B7 VSS {1f*wire}
Cw_q0 Q0 VSS {1f*wire}
Cw_q1 Q1 VSS {1f*wire}
Cw_q2 Q2 VSS {1f*wire}
Cw_q3 Q3 VSS {1f*wire}
Cw_q4 Q4 VSS {1f*wire}
Cw_q5 Q5 VSS {1f*wire}
Cw_q6 Q6 VSS {1f*wire}
Cw_q7 Q7 VSS {1f*wire}
Cw_q8 Q8 VSS {1f*wire}
Cw_q9 Q9 VSS {1f*wire}
Cw_q10 Q10 VSS {1f*wire}
Cw_q11 Q11 VSS {1f*wire}
Cw_q12 Q12 VSS {1f*wire}
Cw_q13 Q13 VSS {1f*wire}
Cw_q14 Q14 VSS {1f*wire}
Cw_q15 Q15 VSS {1f*wire}
Cw_q16 Q16 VSS {1f*wire}
Cw_q17 Q17 VSS {1f*wire}
Cw_q18 Q18 VSS {1f*wire}
Cw_q19 Q19 VSS {1f*wire}
Cw_q20 Q20 VSS {1f*wire}
Cw_q21 Q21 VSS {1f*wire}
Cw_q22 Q22 VSS {1f*wire}
Cw_q23 Q23 VSS {1f*wire}
Cw_q24 Q24 VSS {1f*wire}
Cw_q25 Q25 VSS {1f*wire}
Cw_q26 Q26 VSS {1f*wire}
Cw_q27 Q27 VSS {1f*wire}
Cw_q28 Q28 VSS {1f*wire}
Cw_q29 Q29 VSS {1f*wire}
Cw_q30 Q30 VSS {1f*wire}
Cw_q31 Q31 VSS {1f*wire}
Cw_q32 Q32 VSS {1f*wire}
Cw_q33 Q33 VSS {1f*wire}
Cw_q34 Q34 VSS {1f*wire}
Cw_q35 Q35 VSS {1f*wire}
Cw_q36 Q36 VSS {1f*wire}
Cw_q37 Q37 VSS {1f*wire}
Cw_q38 Q38 VSS {1f*wire}
Cw_q39 Q39 VSS {1f*wire}
Cw_q40 Q40 VSS {1f*wire}
Cw_q41 Q41 VSS {1f*wire}
Cw_q42 Q42 VSS {1f*wire}
Cw_q43 Q43 VSS {1f*wire}
Cw_q44 Q44 VSS {1f*wire}
Cw_q45 Q45 VSS {1f*wire}
Cw_q46 Q46 VSS {1f*wire}
Cw_q47 Q47 VSS {1f*wire}
Cw_q48 Q48 VSS {1f*wire}
Cw_q49 Q49 VSS {1f*wire}
Cw_q50 Q50 VSS {1f*wire}
Cw_q51 Q51 VSS {1f*wire}
Cw_q52 Q52 VSS {1f*wire}
Cw_q53 Q53 VSS {1f*wire}
Cw_q54 Q54 VSS {1f*wire}
Cw_q55 Q55 VSS {1f*wire}
.ends sadring_top
