* ripple bench: sadring_dco frequency deviation under 10 mV of VDD ripple, open loop

.option method=trap itl1=500 klu

* The figure dev_max_pct is read by benches/ripple.py from the periods of xbuf.drive, the
* output of the buffer's VREG-domain input stage, between rising edges and between falling
* edges through half of VREG. For each segment it fits offset, drift and a sine at the
* ripple frequency to those per-period frequencies after the settling time, and the
* deviation is the sine's amplitude over the offset. dev_max_pct is the largest of the
* twelve. CKOUT is read the same way (through half of VDD) for ckout_dev_max_pct. The fit
* separates the ripple from the simulator's own period noise, whose rms is printed as
* noise_pct beside the largest raw deviation raw_max_pct. A segment whose amplitude has a
* standard error above 0.0083 % gives no figure.

* Schedule
* The lowest band (B0) runs the ripple frequencies downward, then the highest band
* (B0 to B7) runs them upward, all at DAC code 128. Every segment holds whole ripple
* periods, so the frequency changes at a rising zero crossing and the ripple stays
* continuous. The first settle_time of each segment is not measured: it covers the
* regulator's response to the change and, at the band step, the ring's new load.
.param amplitude=10m settle_time=3n ripple_start=3n twopi=6.283185307179586
.param f1=200e6 n1=3 f2=150e6 n2=2 f3=100e6 n3=2 f4=50e6 n4=1 f5=20e6 n5=1 f6=10e6 n6=1
.param f7=10e6 n7=1 f8=20e6 n8=1 f9=50e6 n9=1 f10=100e6 n10=2 f11=150e6 n11=2 f12=200e6 n12=3
.param b0={ripple_start}
.param b1={b0+n1/f1}
.param b2={b1+n2/f2}
.param b3={b2+n3/f3}
.param b4={b3+n4/f4}
.param b5={b4+n5/f5}
.param b6={b5+n6/f6}
.param b7={b6+n7/f7}
.param b8={b7+n8/f8}
.param b9={b8+n9/f9}
.param b10={b9+n10/f10}
.param b11={b10+n11/f11}
.param b12={b11+n12/f12}
.param c1={n1} c2={c1+n2} c3={c2+n3} c4={c3+n4} c5={c4+n5} c6={c5+n6}
.param c7={c6+n7} c8={c7+n8} c9={c8+n9} c10={c9+n10} c11={c10+n11} c12={c11+n12}
.csparam settle_time={settle_time} amplitude={amplitude}
.csparam b0={b0} b1={b1} b2={b2} b3={b3} b4={b4} b5={b5} b6={b6}
.csparam b7={b7} b8={b8} b9={b9} b10={b10} b11={b11} b12={b12}
.csparam f1={f1} f2={f2} f3={f3} f4={f4} f5={f5} f6={f6}
.csparam f7={f7} f8={f8} f9={f9} f10={f10} f11={f11} f12={f12}

* Supply with ripple
* The ripple phase is a ramp whose slope is the ripple frequency of the segment.
Vphase phase 0 pwl(0 0 {b0} 0 {b1} {twopi*c1} {b2} {twopi*c2} {b3} {twopi*c3} {b4} {twopi*c4}
+ {b5} {twopi*c5} {b6} {twopi*c6} {b7} {twopi*c7} {b8} {twopi*c8} {b9} {twopi*c9}
+ {b10} {twopi*c10} {b11} {twopi*c11} {b12} {twopi*c12})
Bsupply VDD 0 V = {vdd} + {amplitude}*sin(v(phase))

* Band and code drivers
* Kit inverters on the rippled VDD drive the band and code inputs, as the logic does. A
* bit is high where its inverter's input is grounded. EN is tied to VDD, because a kit
* inverter there stopped the run at tt and ff (timestep too small at its drain node).

Vband band_low 0 pwl(0 {vdd} {b6} {vdd} {b6+20p} 0)
Xb0 0 VDD 0 B0 INVx1_ASAP7_75t_R
Xb1 0 VDD band_low B1 INVx1_ASAP7_75t_R
Xb2 0 VDD band_low B2 INVx1_ASAP7_75t_R
Xb3 0 VDD band_low B3 INVx1_ASAP7_75t_R
Xb4 0 VDD band_low B4 INVx1_ASAP7_75t_R
Xb5 0 VDD band_low B5 INVx1_ASAP7_75t_R
Xb6 0 VDD band_low B6 INVx1_ASAP7_75t_R
Xb7 0 VDD band_low B7 INVx1_ASAP7_75t_R
Cw_band band_low 0 {1f*wire}
Cw_b0 B0 0 {1f*wire}
Cw_b1 B1 0 {1f*wire}
Cw_b2 B2 0 {1f*wire}
Cw_b3 B3 0 {1f*wire}
Cw_b4 B4 0 {1f*wire}
Cw_b5 B5 0 {1f*wire}
Cw_b6 B6 0 {1f*wire}
Cw_b7 B7 0 {1f*wire}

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

* Ring and regulator
xbias VDD 0 VDD NB VREFL VREFH sadring_bias
xdac VDD 0 VREFL VREFH D0 D1 D2 D3 D4 D5 D6 D7 VREF sadring_dac
xldo VDD 0 VDD NB VREF VREG sadring_ldo
xdco VREG 0 B0 B1 B2 B3 B4 B5 B6 B7 OSC sadring_dco
xbuf VDD VREG 0 OSC CKOUT CKDIV sadring_buf

* fabric load; the buffer carries the 1 fF wire on CKOUT
Cfabric CKOUT 0 {50f*cfac}

* divider input: a copy of the divider's clock inverter
Nload_p ckload CKDIV VDD VDD pmos_slvt l=20n nfin=3
Nload_n ckload CKDIV 0 0 nmos_slvt l=20n nfin=3
Cw_ckload ckload 0 {0.15f*wire}

* Operating point hints as in the ring bench, with VREF and VREG at code 128
.nodeset v(NB)=0.32 v(VREFL)=0.45 v(VREFH)=0.58 v(VREF)=0.515 v(VREG)=0.52
.nodeset v(xbias.vxf)=0.385 v(xbuf.bias)=0.333 v(xbuf.shifted)=0.333
.ic v(xdco.ring0)=0 v(xdco.ring1)=0.2 v(xdco.ring2)=0.4 v(xbuf.drive)=0.26

.control
save v(xbuf.drive) v(CKOUT) v(VREG) v(VDD)

* A 3 ps step. Larger steps stopped the run: 5 to 8 ps within the first 4 ns, some
* without any message, and 4 ps at tt and ff with "timestep too small" at the drain node
* of a kit driver held high. So the stop time is checked.
tran 3p $&b12
rusage time

let tlast = time[length(time)-1]
if tlast lt b12 - 1p
  echo "error: run stopped at $&tlast s, before $&b12 s"
else
  wrdata ripple_waves.txt v(xbuf.drive) v(CKOUT) v(VREG) v(VDD)
  echo "ripple stop $&b12"
  echo "ripple settle $&settle_time"
  echo "ripple amplitude $&amplitude"
  echo "ripple segment low $&f1 $&b0 $&b1"
  echo "ripple segment low $&f2 $&b1 $&b2"
  echo "ripple segment low $&f3 $&b2 $&b3"
  echo "ripple segment low $&f4 $&b3 $&b4"
  echo "ripple segment low $&f5 $&b4 $&b5"
  echo "ripple segment low $&f6 $&b5 $&b6"
  echo "ripple segment high $&f7 $&b6 $&b7"
  echo "ripple segment high $&f8 $&b7 $&b8"
  echo "ripple segment high $&f9 $&b8 $&b9"
  echo "ripple segment high $&f10 $&b9 $&b10"
  echo "ripple segment high $&f11 $&b10 $&b11"
  echo "ripple segment high $&f12 $&b11 $&b12"
end
.endc

.end
