* ripple bench: sadring_dco frequency deviation under 10 mV of VDD ripple, open loop

.option method=trap itl1=500 klu rshunt=1e12

* The figure dev_max_pct is read by benches/ripple.py from the periods of the buffers'
* drive nodes, the outputs of their VREG-domain input stages, between rising edges and
* between falling edges through half of VREG. For each segment it fits offset, drift and a
* sine at the ripple frequency to those per-period frequencies after the settling time, and
* the deviation is the sine's amplitude over the offset. dev_max_pct is the largest of the
* twelve. CKOUT is read the same way (through half of VDD) for ckout_dev_max_pct. The fit
* separates the ripple from the simulator's own period noise, whose rms is printed as
* noise_pct beside the largest raw deviation raw_max_pct. A segment whose amplitude has a
* standard error above 0.0083 % gives no figure.

* Two regulated rings run side by side, one in the lowest band (B0) and one in the highest
* (B0 to B7), both at DAC code 128. They share one bias and one DAC, because the DAC takes
* most of every time point and would otherwise be paid for over twice the run. So the DAC
* drives two regulator inputs here where the product has one. At tt the second input raised
* VREF's ripple at 200 MHz by about 5 % and the figure by about 4 %, so the figure errs high.
* vref_*_mv prints VREF's ripple.

* Schedule
* The ripple frequencies run downward from 200 MHz. Every segment holds whole ripple
* periods, so the frequency changes at a rising zero crossing and the ripple stays
* continuous. The first settle_time of each segment is not measured, since it covers the
* regulator's response to the change. The 10 and 20 MHz segments hold one period each,
* the least the fit takes.
.param amplitude=10m settle_time=3n ripple_start=3n twopi=6.283185307179586
.param f1=200e6 n1=3 f2=150e6 n2=2 f3=100e6 n3=2 f4=50e6 n4=1 f5=20e6 n5=1 f6=10e6 n6=1
.param b0={ripple_start}
.param b1={b0+n1/f1}
.param b2={b1+n2/f2}
.param b3={b2+n3/f3}
.param b4={b3+n4/f4}
.param b5={b4+n5/f5}
.param b6={b5+n6/f6}
.param c1={n1} c2={c1+n2} c3={c2+n3} c4={c3+n4} c5={c4+n5} c6={c5+n6}
.param largest_step={vdd > 0.72 ? 2p : 3p}
.csparam settle_time={settle_time} amplitude={amplitude} largest_step={largest_step}
.csparam b0={b0} b1={b1} b2={b2} b3={b3} b4={b4} b5={b5} b6={b6}
.csparam f1={f1} f2={f2} f3={f3} f4={f4} f5={f5} f6={f6}

* Supply with ripple
* The ripple phase is a ramp whose slope is the ripple frequency of the segment.
Vphase phase 0 pwl(0 0 {b0} 0 {b1} {twopi*c1} {b2} {twopi*c2} {b3} {twopi*c3} {b4} {twopi*c4}
+ {b5} {twopi*c5} {b6} {twopi*c6})
Bsupply VDD 0 V = {vdd} + {amplitude}*sin(v(phase))

* Band and code drivers
* Kit inverters on the rippled VDD drive the band and code inputs, as the logic does. A
* bit is high where its inverter's input is grounded. EN is tied to VDD, because a kit
* inverter there stopped the run at tt and ff (timestep too small at its drain node).

* lowest band
Xl0 0 VDD 0 L0 INVx1_ASAP7_75t_R
Xl1 0 VDD VDD L1 INVx1_ASAP7_75t_R
Xl2 0 VDD VDD L2 INVx1_ASAP7_75t_R
Xl3 0 VDD VDD L3 INVx1_ASAP7_75t_R
Xl4 0 VDD VDD L4 INVx1_ASAP7_75t_R
Xl5 0 VDD VDD L5 INVx1_ASAP7_75t_R
Xl6 0 VDD VDD L6 INVx1_ASAP7_75t_R
Xl7 0 VDD VDD L7 INVx1_ASAP7_75t_R
Cw_l0 L0 0 {1f*wire}
Cw_l1 L1 0 {1f*wire}
Cw_l2 L2 0 {1f*wire}
Cw_l3 L3 0 {1f*wire}
Cw_l4 L4 0 {1f*wire}
Cw_l5 L5 0 {1f*wire}
Cw_l6 L6 0 {1f*wire}
Cw_l7 L7 0 {1f*wire}

* highest band
Xh0 0 VDD 0 H0 INVx1_ASAP7_75t_R
Xh1 0 VDD 0 H1 INVx1_ASAP7_75t_R
Xh2 0 VDD 0 H2 INVx1_ASAP7_75t_R
Xh3 0 VDD 0 H3 INVx1_ASAP7_75t_R
Xh4 0 VDD 0 H4 INVx1_ASAP7_75t_R
Xh5 0 VDD 0 H5 INVx1_ASAP7_75t_R
Xh6 0 VDD 0 H6 INVx1_ASAP7_75t_R
Xh7 0 VDD 0 H7 INVx1_ASAP7_75t_R
Cw_h0 H0 0 {1f*wire}
Cw_h1 H1 0 {1f*wire}
Cw_h2 H2 0 {1f*wire}
Cw_h3 H3 0 {1f*wire}
Cw_h4 H4 0 {1f*wire}
Cw_h5 H5 0 {1f*wire}
Cw_h6 H6 0 {1f*wire}
Cw_h7 H7 0 {1f*wire}

* code 128
Xd0 0 VDD VDD D0 INVx1_ASAP7_75t_R
Xd1 0 VDD VDD D1 INVx1_ASAP7_75t_R
Xd2 0 VDD VDD D2 INVx1_ASAP7_75t_R
Xd3 0 VDD VDD D3 INVx1_ASAP7_75t_R
Xd4 0 VDD VDD D4 INVx1_ASAP7_75t_R
Xd5 0 VDD VDD D5 INVx1_ASAP7_75t_R
Xd6 0 VDD VDD D6 INVx1_ASAP7_75t_R
Xd7 0 VDD 0 D7 INVx1_ASAP7_75t_R
Cw_d0 D0 0 {1f*wire}
Cw_d1 D1 0 {1f*wire}
Cw_d2 D2 0 {1f*wire}
Cw_d3 D3 0 {1f*wire}
Cw_d4 D4 0 {1f*wire}
Cw_d5 D5 0 {1f*wire}
Cw_d6 D6 0 {1f*wire}
Cw_d7 D7 0 {1f*wire}

* Shared bias and DAC
xbias VDD 0 VDD NB VREFL VREFH sadring_bias
xdac VDD 0 VREFL VREFH D0 D1 D2 D3 D4 D5 D6 D7 VREF sadring_dac

* Lowest band ring and regulator
xldo_low VDD 0 VDD NB VREF VREG_LOW sadring_ldo
xdco_low VREG_LOW 0 L0 L1 L2 L3 L4 L5 L6 L7 OSC_LOW sadring_dco
xbuf_low VDD VREG_LOW 0 OSC_LOW CKOUT_LOW CKDIV_LOW sadring_buf

* fabric load; the buffer carries the 1 fF wire on CKOUT
Cfabric_low CKOUT_LOW 0 {50f*cfac}

* divider input: a copy of the divider's clock inverter
Nload_low_p ckload_low CKDIV_LOW VDD VDD pmos_slvt l=20n nfin=3
Nload_low_n ckload_low CKDIV_LOW 0 0 nmos_slvt l=20n nfin=3
Cw_ckload_low ckload_low 0 {0.15f*wire}

* Highest band ring and regulator
xldo_high VDD 0 VDD NB VREF VREG_HIGH sadring_ldo
xdco_high VREG_HIGH 0 H0 H1 H2 H3 H4 H5 H6 H7 OSC_HIGH sadring_dco
xbuf_high VDD VREG_HIGH 0 OSC_HIGH CKOUT_HIGH CKDIV_HIGH sadring_buf
Cfabric_high CKOUT_HIGH 0 {50f*cfac}
Nload_high_p ckload_high CKDIV_HIGH VDD VDD pmos_slvt l=20n nfin=3
Nload_high_n ckload_high CKDIV_HIGH 0 0 nmos_slvt l=20n nfin=3
Cw_ckload_high ckload_high 0 {0.15f*wire}

* Ring start
* No node hints. With two regulators the operating point failed with the ring bench's
* hints and converges without them.
* With the release 0.3 regulator and bias the operating point failed at tt and ss, 0 C,
* without these hints, and at ss 0 C even with them until every node got a 1 Tohm shunt,
* as the jitter decks have; the shunt's current is far below every device's.
.nodeset v(NB)=0.33 v(VREFL)=0.38 v(VREFH)=0.50 v(VREF)=0.44 v(VREG_LOW)=0.44 v(VREG_HIGH)=0.44 v(xbias.vxf)=0.385
.nodeset v(xbuf_low.bias)=0.35 v(xbuf_low.shifted)=0.35 v(xbuf_high.bias)=0.35 v(xbuf_high.shifted)=0.35
.ic v(xdco_low.ring0)=0 v(xdco_low.ring1)=0.15 v(xdco_low.ring2)=0.3 v(xbuf_low.drive)=0.26
.ic v(xdco_high.ring0)=0 v(xdco_high.ring1)=0.15 v(xdco_high.ring2)=0.3 v(xbuf_high.drive)=0.26

.control
save v(xbuf_low.drive) v(CKOUT_LOW) v(VREG_LOW) v(xbuf_high.drive) v(CKOUT_HIGH) v(VREG_HIGH) v(VREF) v(VDD)

* The largest step is 3 ps, and 2 ps at ff, which is told apart by its 0.735 V supply. At
* 4 ps the run stopped at tt and ff with "timestep too small" at a kit driver's drain node,
* as the closed-loop decks do at 3 ps at ff. So the stop time is checked.
tran $&largest_step $&b6 0 $&largest_step
rusage time

let tlast = time[length(time)-1]
if tlast lt b6 - 1p
  echo "error: run stopped at $&tlast s, before $&b6 s"
else
  wrdata ripple_waves.txt v(xbuf_low.drive) v(CKOUT_LOW) v(VREG_LOW) v(xbuf_high.drive) v(CKOUT_HIGH) v(VREG_HIGH) v(VREF) v(VDD)
  echo "ripple stop $&b6"
  echo "ripple settle $&settle_time"
  echo "ripple amplitude $&amplitude"
  echo "ripple segment low $&f1 $&b0 $&b1"
  echo "ripple segment low $&f2 $&b1 $&b2"
  echo "ripple segment low $&f3 $&b2 $&b3"
  echo "ripple segment low $&f4 $&b3 $&b4"
  echo "ripple segment low $&f5 $&b4 $&b5"
  echo "ripple segment low $&f6 $&b5 $&b6"
  echo "ripple segment high $&f1 $&b0 $&b1"
  echo "ripple segment high $&f2 $&b1 $&b2"
  echo "ripple segment high $&f3 $&b2 $&b3"
  echo "ripple segment high $&f4 $&b3 $&b4"
  echo "ripple segment high $&f5 $&b4 $&b5"
  echo "ripple segment high $&f6 $&b5 $&b6"
end
.endc

.end
