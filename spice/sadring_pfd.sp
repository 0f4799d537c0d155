* sadring_pfd: three-state PFD of hand-written set-reset flip-flops

* Edge-set flip-flop: Q rises on CK rising and falls on RST. The arm node A goes
* high while CK is low, and RST pulls it low, so one CK rise sets Q once.
.subckt sadring_pfd_flop VDD VSS CK RST RSTN Q
* arm node
* 2 fins on the series pull-up: it must beat the keeper within a half period
Nap1 arm_s RST VDD VDD pmos_slvt l=20n nfin=2
Nap2 A CK arm_s VDD pmos_slvt l=20n nfin=2
* 2 fins: RST clears A ahead of the latch
Nan1 A RST VSS VSS nmos_slvt l=20n nfin=2
* RVT, 1 fin: weak keeper that holds A low while CK stays high after a reset
Nkp An A VDD VDD pmos_rvt l=20n nfin=1
Nkn An A VSS VSS nmos_rvt l=20n nfin=1
Nkeep A An VSS VSS nmos_rvt l=20n nfin=1

* set, NAND of CK and A
* 2 fins: CK rise to Q is the PFD's delay, two gates
Nsp1 Sn CK VDD VDD pmos_slvt l=20n nfin=2
Nsp2 Sn A VDD VDD pmos_slvt l=20n nfin=2
Nsn1 Sn CK set_s VSS nmos_slvt l=20n nfin=2
Nsn2 set_s A VSS VSS nmos_slvt l=20n nfin=2

* latch, Q = NAND(Sn, Qb) and Qb = NAND(Q, RSTN)
* 2 fins on Q's gate, 1 on the feedback gate
Nqp1 Q Sn VDD VDD pmos_slvt l=20n nfin=2
Nqp2 Q Qb VDD VDD pmos_slvt l=20n nfin=2
Nqn1 Q Sn q_s VSS nmos_slvt l=20n nfin=2
Nqn2 q_s Qb VSS VSS nmos_slvt l=20n nfin=2
Nbp1 Qb Q VDD VDD pmos_slvt l=20n nfin=1
Nbp2 Qb RSTN VDD VDD pmos_slvt l=20n nfin=1
Nbn1 Qb Q b_s VSS nmos_slvt l=20n nfin=1
Nbn2 b_s RSTN VSS VSS nmos_slvt l=20n nfin=1

Cw_arm_s arm_s VSS {0.15f*wire}
Cw_A A VSS {0.15f*wire}
Cw_An An VSS {0.15f*wire}
Cw_Sn Sn VSS {0.15f*wire}
Cw_set_s set_s VSS {0.15f*wire}
Cw_q_s q_s VSS {0.15f*wire}
Cw_Qb Qb VSS {0.15f*wire}
Cw_b_s b_s VSS {0.15f*wire}
Cw_Q Q VSS {0.15f*wire}
.ends sadring_pfd_flop

* inverter with the fins given
.subckt sadring_pfd_inv VDD VSS IN OUT fins=1
Np OUT IN VDD VDD pmos_slvt l=20n nfin={fins}
Nn OUT IN VSS VSS nmos_slvt l=20n nfin={fins}
.ends sadring_pfd_inv

.subckt sadring_pfd VDD VSS REF FB UP DN UPD START STOP UPQ DNQ

* flip-flops
Xup VDD VSS REF rst rstn q_up sadring_pfd_flop
Xdown VDD VSS FB rst rstn q_dn sadring_pfd_flop

* raw outputs, the same on both sides
* 2 fins: each inverted output feeds four gates
Xupn VDD VSS q_up upn sadring_pfd_inv fins=2
Xdnn VDD VSS q_dn dnn sadring_pfd_inv fins=2
* 2 fins: the mutex, a gate here and 1 fF of wire
Xupq VDD VSS upn UPQ sadring_pfd_inv fins=2
Xdnq VDD VSS dnn DNQ sadring_pfd_inv fins=2
Cw_upn upn VSS {0.15f*wire}
Cw_dnn dnn VSS {0.15f*wire}

* first edge, NAND of the inverted outputs
* The series stack is split as in the NOR below: with one order START came
* 3 ps later after a DN edge than after an UP edge.
* 4 fins into a 2-fin inverter: the faster the gate, the less START moves
* when both inputs fall together
Nfp1 first upn VDD VDD pmos_slvt l=20n nfin=4
Nfp2 first dnn VDD VDD pmos_slvt l=20n nfin=4
Nfn1 first upn first_a VSS nmos_slvt l=20n nfin=2
Nfn2 first_a dnn VSS VSS nmos_slvt l=20n nfin=2
Nfn3 first dnn first_b VSS nmos_slvt l=20n nfin=2
Nfn4 first_b upn VSS VSS nmos_slvt l=20n nfin=2
Xstart1 VDD VSS first start_bar sadring_pfd_inv fins=2
Xstart2 VDD VSS start_bar START sadring_pfd_inv fins=4
Cw_first first VSS {0.15f*wire}
Cw_first_a first_a VSS {0.15f*wire}
Cw_first_b first_b VSS {0.15f*wire}
Cw_start_bar start_bar VSS {0.15f*wire}

* second edge, NOR of the inverted outputs
* The series pull-up is split in two with the inputs in opposite order, so
* STOP comes as fast after an UP edge as after a DN edge.
* 4 fins for the same reason as the NAND
Nsp1 second_a upn VDD VDD pmos_slvt l=20n nfin=4
Nsp2 second dnn second_a VDD pmos_slvt l=20n nfin=4
Nsp3 second_b dnn VDD VDD pmos_slvt l=20n nfin=4
Nsp4 second upn second_b VDD pmos_slvt l=20n nfin=4
Nsn1 second upn VSS VSS nmos_slvt l=20n nfin=2
Nsn2 second dnn VSS VSS nmos_slvt l=20n nfin=2
Xstop1 VDD VSS second stop_bar sadring_pfd_inv fins=2
Xstop2 VDD VSS stop_bar STOP sadring_pfd_inv fins=4
Cw_second second VSS {0.15f*wire}
Cw_second_a second_a VSS {0.15f*wire}
Cw_second_b second_b VSS {0.15f*wire}
Cw_stop_bar stop_bar VSS {0.15f*wire}

* reset delay
* Three inverters hold STOP high long enough for the TDC to sample its taps
* and its sign before the flip-flops clear.
Xdelay1 VDD VSS stop_bar delay1 sadring_pfd_inv fins=1
Xdelay2 VDD VSS delay1 delay2 sadring_pfd_inv fins=1
Xdelay3 VDD VSS delay2 rst sadring_pfd_inv fins=2
Xdelay4 VDD VSS rst rstn sadring_pfd_inv fins=2
Xupd VDD VSS rstn UPD sadring_pfd_inv fins=2
Cw_delay1 delay1 VSS {0.15f*wire}
Cw_delay2 delay2 VSS {0.15f*wire}
Cw_rst rst VSS {0.3f*wire}
Cw_rstn rstn VSS {0.3f*wire}

* gated outputs
* Each gate sees its own side one inverter after the flip-flop and the other
* side two, so at the reset UP falls before DNQ does and cannot glitch.
Xupgate VDD VSS upn DNQ UP sadring_pfd_nor
Xdngate VDD VSS dnn UPQ DN sadring_pfd_nor

* ports
Cw_UP UP VSS {1f*wire}
Cw_DN DN VSS {1f*wire}
Cw_UPD UPD VSS {1f*wire}
Cw_START START VSS {1f*wire}
Cw_STOP STOP VSS {1f*wire}
Cw_UPQ UPQ VSS {1f*wire}
Cw_DNQ DNQ VSS {1f*wire}
.ends sadring_pfd

* 1-fin NOR for the gated outputs, which go only to the logic's bridges
.subckt sadring_pfd_nor VDD VSS A B Y
Np1 mid A VDD VDD pmos_slvt l=20n nfin=1
Np2 Y B mid VDD pmos_slvt l=20n nfin=1
Nn1 Y A VSS VSS nmos_slvt l=20n nfin=1
Nn2 Y B VSS VSS nmos_slvt l=20n nfin=1
Cw_mid mid VSS {0.15f*wire}
.ends sadring_pfd_nor
