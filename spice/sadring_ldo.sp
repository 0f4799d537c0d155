* sadring_ldo: ring regulator, two-stage error amplifier and PMOS pass device

* The second stage drives the pass gate through a diode-connected PMOS, so the gate follows
* VDD and the pass device mirrors the driver current (40:1). The loop is dominated by the
* decap on VREG.
.subckt sadring_ldo VDD VSS EN NB VREF VREG
* first stage
Ntail tail NB tsw VSS nmos_rvt l=20n nfin=40  $ 20 times the bias diode, about 25 uA
Ntsw tsw EN VSS VSS nmos_rvt l=20n nfin=8  $ 8 fins: a small drop under the tail
Nina mir VREG tail VSS nmos_rvt l=20n nfin=8  $ rvt keeps the tail above 80 mV at VREF 0.44 V
Ninb out1 VREF tail VSS nmos_rvt l=20n nfin=8
Nlda mir mir VDD VDD pmos_lvt l=20n nfin=8  $ 8 lvt fins: mir near 0.42 V, headroom for the pair at VREF 0.6 V
Nldb out1 mir VDD VDD pmos_lvt l=20n nfin=8
Noff1 out1 EN VDD VDD pmos_rvt l=20n nfin=1  $ disable: second stage off
Cw_tsw tsw VSS {0.15f*wire}
Cw_tail tail VSS {0.15f*wire}
Cw_mir mir VSS {0.15f*wire}
Cw_out1 out1 VSS {0.15f*wire}

* second stage, referred to VDD like the first stage's output
Np2 nd out1 VDD VDD pmos_lvt l=20n nfin=4  $ sized so out1 sits near mir at mid load
Nnd nd nd VSS VSS nmos_lvt l=20n nfin=2  $ 2 fins against 20 in Nn3
Nn3 pg nd VSS VSS nmos_lvt l=20n nfin=20  $ 10:1 mirror, room to pull the pass gate low in dropout
Cw_nd nd VSS {0.15f*wire}

* pass gate driver and pass device
Ndio pg pg VDD VDD pmos_lvt l=20n nfin=60  $ 40:1 with the pass device
Noffg pg EN VDD VDD pmos_rvt l=20n nfin=2  $ disable: pass gate to VDD
Npass VREG pg VDD VDD pmos_lvt l=20n nfin=2400  $ 3 mA at about 60 mV dropout, ss 105 C
Cw_pg pg VSS {0.15f*wire}

* Bleeder: holds the pass current above 0.5 mA so the light-load bandwidth stays above
* 200 MHz. It also discharges VREG when EN is low.
Rbleed VREG VSS {850*rfac}
Cdec VREG VSS {145p*cfac}
Cw_vreg VREG VSS {1f*wire}
.ends sadring_ldo
