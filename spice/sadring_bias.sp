* sadring_bias: beta-multiplier bias and the DAC reference regulator

* The DAC string is the upper leg of the reference divider: VREFL = VREFH * R2 / (R2 + string),
* with the 19.2 kohm string of sadring_dac. Both scale with rfac, so the ratio holds.
.subckt sadring_bias VDD VSS EN NB VREFL VREFH
Nenn enb EN VSS VSS nmos_rvt l=20n nfin=1  $ minimum: drives two gates
Nenp enb EN VDD VDD pmos_rvt l=20n nfin=1
Cw_enb enb VSS {0.15f*wire}

* beta multiplier, 2.4 uA a branch at tt 25 C
Nn1 NB NB VSS VSS nmos_rvt l=20n nfin=2  $ NB near 0.33 V, the LDO tails copy it
Nn2 PB NB rb VSS nmos_rvt l=20n nfin=8  $ 4:1 density ratio
Rb rb VSS {20k*rfac}
Np1a NB PB p1 VDD pmos_lvt l=20n nfin=2  $ stacked pairs for output resistance
Np1b p1 PB VDD VDD pmos_lvt l=20n nfin=2
Np2a PB PB p2 VDD pmos_lvt l=20n nfin=2  $ matched to Np1a/Np1b
Np2b p2 PB VDD VDD pmos_lvt l=20n nfin=2
Cw_rb rb VSS {0.15f*wire}
Cw_p1 p1 VSS {0.15f*wire}
Cw_p2 p2 VSS {0.15f*wire}
Cw_pb PB VSS {0.15f*wire}
Cw_nb NB VSS {1f*wire}

* disable
Npoff PB EN VDD VDD pmos_rvt l=20n nfin=1  $ disable: core PMOS off
Nnoff NB enb VSS VSS nmos_rvt l=20n nfin=1  $ disable: NB to VSS for the LDO tails

* start-up: two diodes from PB to NB conduct only while the core is off
Nsu1 PB PB su1 VSS nmos_lvt l=20n nfin=1  $ lvt diodes: conduct from 0.5 V, off at the 50 mV of normal operation
Nsu2 su1 su1 su2 VSS nmos_lvt l=20n nfin=1
Nsu3 su2 EN NB VSS nmos_rvt l=20n nfin=1  $ no start-up current while disabled
Cw_su1 su1 VSS {0.15f*wire}
Cw_su2 su2 VSS {0.15f*wire}

* Reference voltage VX: the falling VGS of Nxd offsets the rising core current in Rx,
* so VX stays within 1 mV over 0 to 105 C.
Npxa VX PB px VDD pmos_lvt l=20n nfin=2  $ same as the core branch, 2.4 uA
Npxb px PB VDD VDD pmos_lvt l=20n nfin=2
Rx VX xd {21.5k*rfac}
Nxd xd xd VSS VSS nmos_rvt l=20n nfin=2  $ rvt, 2 fins: about -0.2 mV/K at the PTAT current
Cw_px px VSS {0.15f*wire}
Cw_vx VX VSS {0.15f*wire}
Cw_xd xd VSS {0.15f*wire}

* 35 kHz filter, shorted until the timer runs out
* The reference branch charges Cf through the short, so Cf is kept small and Rf large.
Rf VX vxf {4.5Meg*rfac}
Cf vxf VSS {1p*cfac}
Nsh VX short vxf VSS nmos_slvt l=20n nfin=4  $ slvt: with rvt the filter node was still 10 mV short at release
Nshp VX ready vxf VDD pmos_slvt l=20n nfin=4
Cw_vxf vxf VSS {0.15f*wire}

* Start-up timer: a copy of the core current charges Ct, so the short is released about
* 1 us after the core is up, long after the core and VX have settled.
Npta tm PB pt VDD pmos_lvt l=20n nfin=1  $ 1 fin, half the core current
Nptb pt PB VDD VDD pmos_lvt l=20n nfin=1
Ct tm VSS {3p*cfac}
Ntr tm enb VSS VSS nmos_rvt l=20n nfin=1  $ timer reset while disabled
Ntin short tm VSS VSS nmos_rvt l=20n nfin=1  $ minimum inverters, threshold near VDD/2
Ntip short tm VDD VDD pmos_rvt l=20n nfin=1
Nton ready short VSS VSS nmos_rvt l=20n nfin=1
Ntop ready short VDD VDD pmos_rvt l=20n nfin=1
Cw_pt pt VSS {0.15f*wire}
Cw_tm tm VSS {0.15f*wire}
Cw_short short VSS {0.15f*wire}
Cw_ready ready VSS {0.15f*wire}

* Reference regulator: VREFH = 1.295 VX. Its supply rejection at 1 to 10 MHz comes from
* matching: stacked pair and loads raise the amplifier's gain, and the pass device runs at the
* loads' current density, so pgr sits near ota_m and the pair's drain currents cancel.
Nota ota_t NB VSS VSS nmos_rvt l=20n nfin=1  $ about 1 uA
Noia ota_m vfb oia VSS nmos_lvt l=20n nfin=4  $ lvt: tail headroom at the 0.38 V input
Noia2 oia vfb ota_t VSS nmos_lvt l=20n nfin=4  $ stacked for output resistance
Noib pgr vxf oib VSS nmos_lvt l=20n nfin=4
Noib2 oib vxf ota_t VSS nmos_lvt l=20n nfin=4
Nola ota_m ota_m ola VDD pmos_lvt l=20n nfin=2  $ stacked loads, about 0.5 uA a side
Nola2 ola ota_m VDD VDD pmos_lvt l=20n nfin=2
Nolb pgr ota_m olb VDD pmos_lvt l=20n nfin=2
Nolb2 olb ota_m VDD VDD pmos_lvt l=20n nfin=2
Npgoff pgr EN VDD VDD pmos_rvt l=20n nfin=1  $ disable: regulator pass device off
Npr VREFH pgr VDD VDD pmos_lvt l=20n nfin=20  $ 7 uA at the loads' density per fin
R4 VREFH vfb {228k*rfac}  $ top code 0.508 V at ss 105 C, 107 mV under VDD in a 50 mV droop
R5 vfb VSS {772k*rfac}
R2 VREFL VSS {60k*rfac}  $ code 0 at 0.388 V at ss: 22 % band overlap there
Ch VREFH VSS {20p*cfac}
Cl VREFL VSS {10p*cfac}
Cw_ota_t ota_t VSS {0.15f*wire}
Cw_ota_m ota_m VSS {0.15f*wire}
Cw_oia oia VSS {0.15f*wire}
Cw_oib oib VSS {0.15f*wire}
Cw_ola ola VSS {0.15f*wire}
Cw_olb olb VSS {0.15f*wire}
Cw_pgr pgr VSS {0.15f*wire}
Cw_vfb vfb VSS {0.15f*wire}
Cw_vrefh VREFH VSS {1f*wire}
Cw_vrefl VREFL VSS {1f*wire}
.ends sadring_bias
