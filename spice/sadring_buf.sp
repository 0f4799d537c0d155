* sadring_buf: ring output to VDD levels, fabric and divider taps

.subckt sadring_buf_inv VDD VSS A Y nfins=2 pfins=2
Np Y A VDD VDD pmos_slvt l=20n nfin={pfins}
Nn Y A VSS VSS nmos_slvt l=20n nfin={nfins}
Cw_y Y VSS {0.15f*wire}
.ends sadring_buf_inv

.subckt sadring_buf VDD VREG VSS IN CKOUT CKDIV

* ring domain input stage
xin VREG VSS IN drive sadring_buf_inv nfins=4 pfins=4  $ charges the coupling capacitor at 7 GHz

* Level shift by AC coupling into an inverter held at its own trip point, so the
* crossing stays centred on the swing and the duty cycle follows the ring's at any VREG.
Cc drive bias {6f*cfac}  $ 6x the input gate, loses under 10 % of the swing
Rf bias shifted {300k*rfac}  $ 2 ns with Cc, well below 2 GHz
Cw_bias bias VSS {0.15f*wire}
xls VDD VSS bias shifted sadring_buf_inv nfins=2 pfins=2  $ small, it idles at its trip point
xmid VDD VSS shifted split sadring_buf_inv nfins=3 pfins=3  $ fans out to both taps

* fabric tap
xf1 VDD VSS split fabric sadring_buf_inv nfins=8 pfins=10  $ fanout 3.5 toward the 51 fF load
xf2 VDD VSS fabric CKOUT sadring_buf_inv nfins=28 pfins=36  $ 51 fF with 40 ps edges at ss; PMOS wider for duty
Cw_ckout CKOUT VSS {1f*wire}

* divider tap
xd1 VDD VSS split divider sadring_buf_inv nfins=2 pfins=2
xd2 VDD VSS divider CKDIV sadring_buf_inv nfins=4 pfins=4  $ divider clock input and 1 fF
Cw_ckdiv CKDIV VSS {1f*wire}

.ends sadring_buf
