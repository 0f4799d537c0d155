* sadring_dco: three-stage ring of tri-state inverter banks on VREG

* One tri-state unit. Enable devices sit at the rails, so the data pair switches the output.
* Each position is a stack of two 20 nm fins, the kit's only drawn gate, standing in for
* a 40 nm channel to keep the flicker down.
.subckt sadring_dco_unit VREG VSS IN OUT EN ENB fins=1
Npe1 pe ENB VREG VREG pmos_slvt l=20n nfin={fins}  $ slvt enables: four in series must still switch at 0.38 V
Npe2 pm ENB pe VREG pmos_slvt l=20n nfin={fins}
Npd1 pd IN pm VREG pmos_slvt l=20n nfin={fins}  $ slvt data: LVT would need the old 0.45 to 0.58 V window
Npd2 OUT IN pd VREG pmos_slvt l=20n nfin={fins}
Nnd2 OUT IN nd VSS nmos_slvt l=20n nfin={fins}
Nnd1 nd IN nm VSS nmos_slvt l=20n nfin={fins}
Nne2 nm EN ne VSS nmos_slvt l=20n nfin={fins}
Nne1 ne EN VSS VSS nmos_slvt l=20n nfin={fins}
Cw_pe pe VSS {0.15f*wire}
Cw_pm pm VSS {0.15f*wire}
Cw_pd pd VSS {0.15f*wire}
Cw_nd nd VSS {0.15f*wire}
Cw_nm nm VSS {0.15f*wire}
Cw_ne ne VSS {0.15f*wire}
.ends sadring_dco_unit

* Stage of eight units, with the node's MOS load
.subckt sadring_dco_stage VREG VSS IN OUT E0 E1 E2 E3 E4 E5 E6 E7 EB0 EB1 EB2 EB3 EB4 EB5 EB6 EB7
x0 VREG VSS IN OUT E0 EB0 sadring_dco_unit fins=100  $ band 0 alone: 1.44 GHz at 0.39 V, ss 105 C, wire 2
x1 VREG VSS IN OUT E1 EB1 sadring_dco_unit fins=12  $ each unit adds about 12 % drive
x2 VREG VSS IN OUT E2 EB2 sadring_dco_unit fins=14
x3 VREG VSS IN OUT E3 EB3 sadring_dco_unit fins=15
x4 VREG VSS IN OUT E4 EB4 sadring_dco_unit fins=17
x5 VREG VSS IN OUT E5 EB5 sadring_dco_unit fins=20
x6 VREG VSS IN OUT E6 EB6 sadring_dco_unit fins=21
x7 VREG VSS IN OUT E7 EB7 sadring_dco_unit fins=25

* The load is MOS gate capacitance, not an ideal capacitor, so it tracks the devices over
* corners. RVT, whose inverted share of the swing grows across the window, holds the
* tuning gain at tt to 3.28 /V where an LVT load gives 3.35 /V. The pair gives 46 fF at
* 0.38 V and 56 fF at 0.50 V (charge over a full swing at tt).
Ncn VSS OUT VSS VSS nmos_rvt l=20n nfin=800  $ band 7 at 4.0 GHz from 0.47 V, ss 105 C, wire 2
Ncp VREG OUT VREG VREG pmos_rvt l=20n nfin=800  $ symmetric C(V) keeps the duty near 50 %
Cw_out OUT VSS {0.5f*wire}
.ends sadring_dco_stage

* Band enables from VDD levels to VREG levels
.subckt sadring_dco_enable VREG VSS B EN ENB
Npb ENB B VREG VREG pmos_slvt l=20n nfin=2  $ static, drives 6 enable gates
Nnb ENB B VSS VSS nmos_slvt l=20n nfin=2
Npe EN ENB VREG VREG pmos_slvt l=20n nfin=2
Nne EN ENB VSS VSS nmos_slvt l=20n nfin=2
Cw_en EN VSS {0.5f*wire}
Cw_enb ENB VSS {0.5f*wire}
.ends sadring_dco_enable

.subckt sadring_dco VREG VSS B0 B1 B2 B3 B4 B5 B6 B7 OUT

* band enables
xe0 VREG VSS B0 e0 eb0 sadring_dco_enable
xe1 VREG VSS B1 e1 eb1 sadring_dco_enable
xe2 VREG VSS B2 e2 eb2 sadring_dco_enable
xe3 VREG VSS B3 e3 eb3 sadring_dco_enable
xe4 VREG VSS B4 e4 eb4 sadring_dco_enable
xe5 VREG VSS B5 e5 eb5 sadring_dco_enable
xe6 VREG VSS B6 e6 eb6 sadring_dco_enable
xe7 VREG VSS B7 e7 eb7 sadring_dco_enable

* ring
xs0 VREG VSS ring2 ring0 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 sadring_dco_stage
xs1 VREG VSS ring0 ring1 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 sadring_dco_stage
xs2 VREG VSS ring1 ring2 e0 e1 e2 e3 e4 e5 e6 e7 eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 sadring_dco_stage

* output tap
Npo OUT ring2 VREG VREG pmos_slvt l=20n nfin=6  $ drives the buffer input and 1 fF at 7 GHz
Nno OUT ring2 VSS VSS nmos_slvt l=20n nfin=6
Cw_out OUT VSS {1f*wire}

.ends sadring_dco
