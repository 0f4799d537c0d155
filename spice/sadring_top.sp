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
xpfd VDD VSS REF FB UP DN UPD START STOP UPQ DNQ sadring_pfd
xtdc VDD VSS UPQ DNQ START STOP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 Q24 Q25 Q26 Q27 Q28 Q29 Q30 Q31 Q32 Q33 Q34 Q35 Q36 Q37 Q38 Q39 Q40 Q41 Q42 Q43 Q44 Q45 Q46 Q47 Q48 Q49 Q50 Q51 Q52 Q53 Q54 Q55 SGN sadring_tdc

* wire loads of the logic's nets; each block loads the nets it drives
Cw_bias_en BIAS_EN VSS {1f*wire}
Cw_ldo_en LDO_EN VSS {1f*wire}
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
Cw_p0 P0 VSS {1f*wire}
Cw_p1 P1 VSS {1f*wire}
Cw_p2 P2 VSS {1f*wire}
Cw_sync SYNC VSS {1f*wire}
.ends sadring_top
