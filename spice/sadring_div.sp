* sadring_div: divide by 3 + P, TSPC flip-flops all clocked at the input rate

* static gates, SLVT
* 2 fins unless an instance says otherwise: 10 GHz at ss with the wire loads
.subckt sadring_div_inv VDD VSS A Y fins=2 load=0.15f
Np Y A VDD VDD pmos_slvt l=20n nfin={fins}
Nn Y A VSS VSS nmos_slvt l=20n nfin={fins}
Cw_y Y VSS {load*wire}
.ends sadring_div_inv

.subckt sadring_div_nand2 VDD VSS A B Y fins=2
Npa Y A VDD VDD pmos_slvt l=20n nfin={fins}
Npb Y B VDD VDD pmos_slvt l=20n nfin={fins}
Nna Y A mid VSS nmos_slvt l=20n nfin={fins}
Nnb mid B VSS VSS nmos_slvt l=20n nfin={fins}
Cw_y Y VSS {0.15f*wire}
Cw_mid mid VSS {0.15f*wire}
.ends sadring_div_nand2

.subckt sadring_div_nor2 VDD VSS A B Y fins=2
Npa mid A VDD VDD pmos_slvt l=20n nfin={fins}
Npb Y B mid VDD pmos_slvt l=20n nfin={fins}
Nna Y A VSS VSS nmos_slvt l=20n nfin={fins}
Nnb Y B VSS VSS nmos_slvt l=20n nfin={fins}
Cw_y Y VSS {0.15f*wire}
Cw_mid mid VSS {0.15f*wire}
.ends sadring_div_nor2

.subckt sadring_div_nor3 VDD VSS A B C Y fins=2
Npa m1 A VDD VDD pmos_slvt l=20n nfin={fins}
Npb m2 B m1 VDD pmos_slvt l=20n nfin={fins}
Npc Y C m2 VDD pmos_slvt l=20n nfin={fins}
Nna Y A VSS VSS nmos_slvt l=20n nfin={fins}
Nnb Y B VSS VSS nmos_slvt l=20n nfin={fins}
Nnc Y C VSS VSS nmos_slvt l=20n nfin={fins}
Cw_y Y VSS {0.15f*wire}
Cw_m1 m1 VSS {0.15f*wire}
Cw_m2 m2 VSS {0.15f*wire}
.ends sadring_div_nor3

* Y = !(A1 A2 + B)
.subckt sadring_div_aoi21 VDD VSS A1 A2 B Y fins=2
Npa1 pm A1 VDD VDD pmos_slvt l=20n nfin={fins}
Npa2 pm A2 VDD VDD pmos_slvt l=20n nfin={fins}
Npb Y B pm VDD pmos_slvt l=20n nfin={fins}
Nna1 Y A1 na VSS nmos_slvt l=20n nfin={fins}
Nna2 na A2 VSS VSS nmos_slvt l=20n nfin={fins}
Nnb Y B VSS VSS nmos_slvt l=20n nfin={fins}
Cw_y Y VSS {0.15f*wire}
Cw_pm pm VSS {0.15f*wire}
Cw_na na VSS {0.15f*wire}
.ends sadring_div_aoi21

* Y = !(A1 A2 + B1 B2)
.subckt sadring_div_aoi22 VDD VSS A1 A2 B1 B2 Y fins=2
Npa1 pm A1 VDD VDD pmos_slvt l=20n nfin={fins}
Npa2 pm A2 VDD VDD pmos_slvt l=20n nfin={fins}
Npb1 Y B1 pm VDD pmos_slvt l=20n nfin={fins}
Npb2 Y B2 pm VDD pmos_slvt l=20n nfin={fins}
Nna1 Y A1 na VSS nmos_slvt l=20n nfin={fins}
Nna2 na A2 VSS VSS nmos_slvt l=20n nfin={fins}
Nnb1 Y B1 nb VSS nmos_slvt l=20n nfin={fins}
Nnb2 nb B2 VSS VSS nmos_slvt l=20n nfin={fins}
Cw_y Y VSS {0.15f*wire}
Cw_pm pm VSS {0.15f*wire}
Cw_na na VSS {0.15f*wire}
Cw_nb nb VSS {0.15f*wire}
.ends sadring_div_aoi22

* Y = !(A1 A2 + B1 B2 + C1 C2)
.subckt sadring_div_aoi222 VDD VSS A1 A2 B1 B2 C1 C2 Y fins=2
Npa1 pa A1 VDD VDD pmos_slvt l=20n nfin={fins}
Npa2 pa A2 VDD VDD pmos_slvt l=20n nfin={fins}
Npb1 pb B1 pa VDD pmos_slvt l=20n nfin={fins}
Npb2 pb B2 pa VDD pmos_slvt l=20n nfin={fins}
Npc1 Y C1 pb VDD pmos_slvt l=20n nfin={fins}
Npc2 Y C2 pb VDD pmos_slvt l=20n nfin={fins}
Nna1 Y A1 na VSS nmos_slvt l=20n nfin={fins}
Nna2 na A2 VSS VSS nmos_slvt l=20n nfin={fins}
Nnb1 Y B1 nb VSS nmos_slvt l=20n nfin={fins}
Nnb2 nb B2 VSS VSS nmos_slvt l=20n nfin={fins}
Nnc1 Y C1 nc VSS nmos_slvt l=20n nfin={fins}
Nnc2 nc C2 VSS VSS nmos_slvt l=20n nfin={fins}
Cw_y Y VSS {0.15f*wire}
Cw_pa pa VSS {0.15f*wire}
Cw_pb pb VSS {0.15f*wire}
Cw_na na VSS {0.15f*wire}
Cw_nb nb VSS {0.15f*wire}
Cw_nc nc VSS {0.15f*wire}
.ends sadring_div_aoi222

* TSPC back end: Z takes X at the rising clock edge, Y precharges while CK is low
* Z floats while CK is low and holds for half a period only, checked down to
* 0.5 GHz at ss and 105 C, so it has no keeper.
.subckt sadring_div_tspc_back VDD VSS CK X Z fins=2
Np2 Y CK VDD VDD pmos_slvt l=20n nfin={fins}
Nn2 Y X n2 VSS nmos_slvt l=20n nfin={fins}
Nn3 n2 CK VSS VSS nmos_slvt l=20n nfin={fins}
Np3 Z Y VDD VDD pmos_slvt l=20n nfin={fins}
Nn4 Z CK n3 VSS nmos_slvt l=20n nfin={fins}
Nn5 n3 Y VSS VSS nmos_slvt l=20n nfin={fins}
Cw_y Y VSS {0.15f*wire}
Cw_n2 n2 VSS {0.15f*wire}
Cw_n3 n3 VSS {0.15f*wire}
Cw_z Z VSS {0.15f*wire}
.ends sadring_div_tspc_back

* TSPC front ends: a clocked complex gate, X = !f while CK is low
* X = !(A1 A2 + B + C)
.subckt sadring_div_front_aoi211 VDD VSS CK A1 A2 B C X fins=2
Npa1 p1 A1 VDD VDD pmos_slvt l=20n nfin={fins}
Npa2 p1 A2 VDD VDD pmos_slvt l=20n nfin={fins}
Npb p2 B p1 VDD pmos_slvt l=20n nfin={fins}
Npc p3 C p2 VDD pmos_slvt l=20n nfin={fins}
Npk X CK p3 VDD pmos_slvt l=20n nfin={fins}
Nna1 X A1 na VSS nmos_slvt l=20n nfin={fins}
Nna2 na A2 VSS VSS nmos_slvt l=20n nfin={fins}
Nnb X B VSS VSS nmos_slvt l=20n nfin={fins}
Nnc X C VSS VSS nmos_slvt l=20n nfin={fins}
Cw_x X VSS {0.15f*wire}
Cw_p1 p1 VSS {0.15f*wire}
Cw_p2 p2 VSS {0.15f*wire}
Cw_p3 p3 VSS {0.15f*wire}
Cw_na na VSS {0.15f*wire}
.ends sadring_div_front_aoi211

* X = !(A1 A2 + B1 B2 B3)
.subckt sadring_div_front_aoi32 VDD VSS CK A1 A2 B1 B2 B3 X fins=2
Npa1 p1 A1 VDD VDD pmos_slvt l=20n nfin={fins}
Npa2 p1 A2 VDD VDD pmos_slvt l=20n nfin={fins}
Npb1 p2 B1 p1 VDD pmos_slvt l=20n nfin={fins}
Npb2 p2 B2 p1 VDD pmos_slvt l=20n nfin={fins}
Npb3 p2 B3 p1 VDD pmos_slvt l=20n nfin={fins}
Npk X CK p2 VDD pmos_slvt l=20n nfin={fins}
Nna1 X A1 na VSS nmos_slvt l=20n nfin={fins}
Nna2 na A2 VSS VSS nmos_slvt l=20n nfin={fins}
Nnb1 X B1 nb1 VSS nmos_slvt l=20n nfin={fins}
Nnb2 nb1 B2 nb2 VSS nmos_slvt l=20n nfin={fins}
Nnb3 nb2 B3 VSS VSS nmos_slvt l=20n nfin={fins}
Cw_x X VSS {0.15f*wire}
Cw_p1 p1 VSS {0.15f*wire}
Cw_p2 p2 VSS {0.15f*wire}
Cw_na na VSS {0.15f*wire}
Cw_nb1 nb1 VSS {0.15f*wire}
Cw_nb2 nb2 VSS {0.15f*wire}
.ends sadring_div_front_aoi32

* X = !((A1 + A2) B + C1 C2): a count bit loads or steps, else holds
.subckt sadring_div_front_mux VDD VSS CK A1 A2 B C1 C2 X fins=2
Npa1 pa A1 VDD VDD pmos_slvt l=20n nfin={fins}
Npa2 p1 A2 pa VDD pmos_slvt l=20n nfin={fins}
Npb p1 B VDD VDD pmos_slvt l=20n nfin={fins}
Npc1 p2 C1 p1 VDD pmos_slvt l=20n nfin={fins}
Npc2 p2 C2 p1 VDD pmos_slvt l=20n nfin={fins}
Npk X CK p2 VDD pmos_slvt l=20n nfin={fins}
Nna1 na A1 VSS VSS nmos_slvt l=20n nfin={fins}
Nna2 na A2 VSS VSS nmos_slvt l=20n nfin={fins}
Nnb X B na VSS nmos_slvt l=20n nfin={fins}
Nnc1 X C1 nc VSS nmos_slvt l=20n nfin={fins}
Nnc2 nc C2 VSS VSS nmos_slvt l=20n nfin={fins}
Cw_x X VSS {0.15f*wire}
Cw_pa pa VSS {0.15f*wire}
Cw_p1 p1 VSS {0.15f*wire}
Cw_p2 p2 VSS {0.15f*wire}
Cw_na na VSS {0.15f*wire}
Cw_nc nc VSS {0.15f*wire}
.ends sadring_div_front_mux

* X = !(A1 A2 + B)
.subckt sadring_div_front_aoi21 VDD VSS CK A1 A2 B X fins=2
Npa1 p1 A1 VDD VDD pmos_slvt l=20n nfin={fins}
Npa2 p1 A2 VDD VDD pmos_slvt l=20n nfin={fins}
Npb p2 B p1 VDD pmos_slvt l=20n nfin={fins}
Npk X CK p2 VDD pmos_slvt l=20n nfin={fins}
Nna1 X A1 na VSS nmos_slvt l=20n nfin={fins}
Nna2 na A2 VSS VSS nmos_slvt l=20n nfin={fins}
Nnb X B VSS VSS nmos_slvt l=20n nfin={fins}
Cw_x X VSS {0.15f*wire}
Cw_p1 p1 VSS {0.15f*wire}
Cw_p2 p2 VSS {0.15f*wire}
Cw_na na VSS {0.15f*wire}
.ends sadring_div_front_aoi21

* X = !(A + B)
.subckt sadring_div_front_nor2 VDD VSS CK A B X fins=2
Npa p1 A VDD VDD pmos_slvt l=20n nfin={fins}
Npb p2 B p1 VDD pmos_slvt l=20n nfin={fins}
Npk X CK p2 VDD pmos_slvt l=20n nfin={fins}
Nna X A VSS VSS nmos_slvt l=20n nfin={fins}
Nnb X B VSS VSS nmos_slvt l=20n nfin={fins}
Cw_x X VSS {0.15f*wire}
Cw_p1 p1 VSS {0.15f*wire}
Cw_p2 p2 VSS {0.15f*wire}
.ends sadring_div_front_nor2

.subckt sadring_div VDD VSS CK REF SYNC P0 P1 P2 FB

* The 2/3 prescaler (step, extra) and the count of its cycles (count1, count0)
* form one state machine with FB, every flip-flop on the same clock. The count
* loads (P + 1)/2 - 1 and the prescaler takes its third state at the load edge
* when P is even, so P is sampled at that one edge in each FB cycle.

* clock buffer
* 3 fins: light load on the buffer's divider tap
xclock1 VDD VSS CK clock_b sadring_div_inv fins=3
* 5 fins: 24 clocked gates with 10 ps edges at ss
xclock2 VDD VSS clock_b clock sadring_div_inv fins=5 load=0.5f

* ratio decode
xp0 VDD VSS P0 p0_b sadring_div_inv
xp1 VDD VSS P1 p1_b sadring_div_inv
xload0 VDD VSS P0 P1 p0_b p1_b load0 sadring_div_aoi22
xload1_b VDD VSS P1 P0 P2 load1_b sadring_div_aoi21
xload1 VDD VSS load1_b load1 sadring_div_inv

* count decode
xterminal VDD VSS count1 count0 terminal sadring_div_nor2
xstretch VDD VSS count1 count0 P0 stretch sadring_div_nor3
xfb_step_b VDD VSS count1 count0 terminal fb_step_b sadring_div_aoi21
xfb_step VDD VSS fb_step_b fb_step sadring_div_inv
xdown0_part VDD VSS count1 load0 down0_part sadring_div_nor2
xdown0 VDD VSS count0 down0_part down0 sadring_div_nor2
xdown1_b VDD VSS count1 count0 terminal load1 down1_b sadring_div_aoi22
xdown1 VDD VSS down1_b down1 sadring_div_inv

* next count: the load value while parked
xpark_b VDD VSS park park_b sadring_div_inv
xnext0_b VDD VSS park load0 park_b down0 next0_b sadring_div_aoi22
xnext0 VDD VSS next0_b next0 sadring_div_inv
xnext1_b VDD VSS park load1 park_b down1 next1_b sadring_div_aoi22
xnext1 VDD VSS next1_b next1 sadring_div_inv
xkeep VDD VSS step park keep sadring_div_nor2

* FB next state
xfb_keep VDD VSS extra terminal step fb_keep sadring_div_aoi21
* 3 fins: three-high pull-up stack on the FB path
xfb_next_b VDD VSS park fb_state_b step fb_step fb_state fb_keep fb_next_b sadring_div_aoi222 fins=3

* 2/3 prescaler
xstep_front VDD VSS clock park fb_state_b step extra step_front sadring_div_front_aoi211
xstep_back VDD VSS clock step_front step sadring_div_tspc_back
xextra_front VDD VSS clock step stretch park fb_state_b p0_b extra_front sadring_div_front_aoi32
xextra_back VDD VSS clock extra_front extra_b sadring_div_tspc_back
xextra VDD VSS extra_b extra sadring_div_inv

* count of prescaler cycles
xcount0_front VDD VSS clock step park next0 keep count0 count0_front sadring_div_front_mux
xcount0_back VDD VSS clock count0_front count0_b sadring_div_tspc_back
xcount0 VDD VSS count0_b count0 sadring_div_inv
xcount1_front VDD VSS clock step park next1 keep count1 count1_front sadring_div_front_mux
xcount1_back VDD VSS clock count1_front count1_b sadring_div_tspc_back
xcount1 VDD VSS count1_b count1 sadring_div_inv

* FB flip-flop
xfb_front VDD VSS clock restart fb_next_b fb_front sadring_div_front_nor2
xfb_back VDD VSS clock fb_front fb_state sadring_div_tspc_back
xfb_state_b VDD VSS fb_state fb_state_b sadring_div_inv
* 4 fins: 1 fF of wire and the PFD's clock pin
xfb VDD VSS fb_state_b FB sadring_div_inv fins=4 load=1f

* restart, held from SYNC until the next REF rising edge
xsync VSS VDD REF SYNC sync_seen_b DFFHQNx1_ASAP7_75t_R
Cw_sync_seen_b sync_seen_b VSS {0.15f*wire}
xrestart_b VDD VSS SYNC sync_seen_b restart_b sadring_div_nand2
xrestart VDD VSS restart_b restart sadring_div_inv

* Only the FB flip-flop samples the asynchronous restart. While parked the
* others are held in the state that follows a load edge, and leave it one
* clock after FB rises, so a late release can shift FB by a clock but never
* split the state.
xpark_front VDD VSS clock park fb_state_b restart park_front sadring_div_front_aoi21
xpark_back VDD VSS clock park_front park_latch_b sadring_div_tspc_back
xpark VDD VSS park_latch_b park sadring_div_inv

.ends sadring_div
