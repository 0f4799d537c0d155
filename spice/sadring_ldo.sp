* sadring_ldo: ring regulator, two-stage error amplifier and PMOS pass device

* The second stage drives the pass gate through a PMOS mirror from VDD, so the gate follows
* VDD and the pass device copies the driver current (40:1). The loop is dominated by the
* decap on VREG, so its supply rejection is flat up to the loop bandwidth and is set by how
* well each VDD-facing device cancels its own supply current. Those are matched in pairs:
* the first stage's output sits near its mirror node, the driver's drain sits near VREG
* like the pass device's, and the currents into the VSS-referred nodes are cascoded.
.subckt sadring_ldo VDD VSS EN NB VREF VREG
* NB drives only gates here, so it is filtered at 300 kHz against the bias's own ripple.
* The resistor is large and the capacitor small because the filter's charging current
* comes out of the bias diode and slowed the bias start-up past 2 us at ss 0 C.
Rnb NB nbf {4Meg*rfac}
Cnb nbf VSS {0.125p*cfac}
Cw_nbf nbf VSS {0.15f*wire}

* first stage
Ntail tail nbf tsw VSS nmos_rvt l=20n nfin=40  $ 20 times the bias diode, about 25 uA
Ntsw tsw EN VSS VSS nmos_rvt l=20n nfin=8  $ 8 fins: a small drop under the tail
Nina mir VREG ia VSS nmos_rvt l=20n nfin=16  $ stacked pair: twice the output resistance of one device
Nina2 ia VREG tail VSS nmos_rvt l=20n nfin=16  $ rvt keeps the tail above 50 mV at VREF 0.38 V
Ninb out1 VREF ib VSS nmos_rvt l=20n nfin=16
Ninb2 ib VREF tail VSS nmos_rvt l=20n nfin=16
Nlda mir mir la VDD pmos_lvt l=20n nfin=16  $ stacked load, matched to Nldb
Nlda2 la mir VDD VDD pmos_lvt l=20n nfin=16
Nldb out1 mir lb VDD pmos_lvt l=20n nfin=16
Nldb2 lb mir VDD VDD pmos_lvt l=20n nfin=16
Noff1 out1 EN VDD VDD pmos_rvt l=20n nfin=1  $ disable: second stage off
Rsh out1 mir {1.5Meg*rfac}
Cw_tsw tsw VSS {0.15f*wire}
Cw_tail tail VSS {0.15f*wire}
Cw_ia ia VSS {0.15f*wire}
Cw_ib ib VSS {0.15f*wire}
Cw_la la VSS {0.15f*wire}
Cw_lb lb VSS {0.15f*wire}
Cw_mir mir VSS {0.15f*wire}
Cw_out1 out1 VSS {0.15f*wire}

* Second stage. Np2 is sized so that out1 sits at mir at the heaviest ring load, where the
* pair's drain voltages then match and the first stage's supply currents cancel.
Np2 nd out1 VDD VDD pmos_lvt l=20n nfin=6  $ out1 at mir with the heavy load
Nnd nd nd VSS VSS nmos_lvt l=20n nfin=2  $ 2 fins against 20 in Nn3
Nn3 n3c nd VSS VSS nmos_lvt l=20n nfin=20  $ 10:1 mirror, room to pull the pass gate low in dropout
Nn3c pg cas n3c VSS nmos_lvt l=20n nfin=40  $ cascode: the pass gate's ripple stays off Nn3's drain
Cw_nd nd VSS {0.15f*wire}
Cw_n3c n3c VSS {0.15f*wire}

* Cascode bias, two NMOS diodes fed from VDD through a resistor, near 0.45 V. The diodes
* take out most of the supply ripple, and the level does not depend on VREG, so the
* regulator starts from VREG at zero.
Rcas VDD cas {200k*rfac}
Ncas1 cas cas casm VSS nmos_lvt l=20n nfin=1  $ 1 uA: two VGS near 0.45 V
Ncas2 casm casm VSS VSS nmos_lvt l=20n nfin=1
Cw_cas cas VSS {0.15f*wire}
Cw_casm casm VSS {0.15f*wire}

* Pass gate driver and pass device. Ndio's drain is held near VREG by Nx, so that it
* sees the pass device's drain-source voltage and its supply current cancels the pass
* device's (both are mostly DIBL, in proportion to the current).
Ndio x pg VDD VDD pmos_lvt l=20n nfin=60  $ 40:1 with the pass device
Nx pg nbf x VDD pmos_slvt l=20n nfin=60  $ slvt: x near 0.54 V at ss, in triode at light load
Noffg pg EN VDD VDD pmos_rvt l=20n nfin=2  $ disable: pass gate to VDD
Npass VREG pg VDD VDD pmos_lvt l=20n nfin=2400  $ 3 mA at about 60 mV dropout, ss 105 C
Cw_x x VSS {0.15f*wire}
Cw_pg pg VSS {0.15f*wire}

* Bleeder: holds the pass current above 0.5 mA so the light-load bandwidth stays above
* 200 MHz. It also discharges VREG when EN is low.
Rbleed VREG VSS {600*rfac}
* The decap's series resistance puts a zero near 1 GHz, which holds the phase margin where
* the loop is fastest (ff, cold, heavy load).
Cdec VREG dec {145p*cfac}
Resr dec VSS {1.5*rfac}
Cw_dec dec VSS {0.15f*wire}
Cw_vreg VREG VSS {1f*wire}
.ends sadring_ldo
