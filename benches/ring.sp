* ring bench: band coverage of sadring_dco through the real bias, DAC and regulator

.option method=trap itl1=500 klu

* One transient walks the bands up at code 0, takes the top band at codes 120 and 136,
* then walks the bands down at code 255. Every code step goes up, where the regulator
* settles fastest, and the operating point is solved only once.
* Each window holds five cycles at 1.3 GHz (code 0) or 1.6 GHz (code 255) in band 0,
* 12 % more a band, after the settling time that opens it.
* A band step settles to 0.01 % in 0.75 ns and the start in 1.5 ns. A code step needs 2 to
* 3 ns, because VREG follows the DAC through the regulator, and at ss the top band is still
* rising by about 0.05 % a cycle when it is read, so f_high reads slightly low there.
.param slow=1.3e9 fast=1.6e9 grow=1.12 cycles=5
.param first_settle=1.5n band_settle=0.75n
.param t0=0
.param t1={t0+first_settle+cycles/slow}
.param t2={t1+band_settle+cycles/(slow*grow)}
.param t3={t2+band_settle+cycles/(slow*pow(grow,2))}
.param t4={t3+band_settle+cycles/(slow*pow(grow,3))}
.param t5={t4+band_settle+cycles/(slow*pow(grow,4))}
.param t6={t5+band_settle+cycles/(slow*pow(grow,5))}
.param t7={t6+band_settle+cycles/(slow*pow(grow,6))}
.param t8={t7+band_settle+cycles/(slow*pow(grow,7))}
.param t9={t8+3n+cycles/(slow*pow(grow,7))}
.param t10={t9+2n+cycles/(slow*pow(grow,7))}
.param t11={t10+3n+cycles/(fast*pow(grow,7))}
.param t12={t11+band_settle+cycles/(fast*pow(grow,6))}
.param t13={t12+band_settle+cycles/(fast*pow(grow,5))}
.param t14={t13+band_settle+cycles/(fast*pow(grow,4))}
.param t15={t14+band_settle+cycles/(fast*pow(grow,3))}
.param t16={t15+band_settle+cycles/(fast*pow(grow,2))}
.param t17={t16+band_settle+cycles/(fast*grow)}
.param t18={t17+band_settle+cycles/fast}
.csparam vdd_v={vdd} first_settle={first_settle} band_settle={band_settle}
.csparam t0={t0} t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6} t7={t7} t8={t8} t9={t9}
.csparam t10={t10} t11={t11} t12={t12} t13={t13} t14={t14} t15={t15} t16={t16} t17={t17} t18={t18}

Vsupply VDD 0 {vdd}
Ven EN 0 {vdd}

* band select, thermometer: B1..B7 rise on the way up and fall on the way down
Vb0 B0 0 {vdd}
Vb1 B1 0 pwl(0 0 {t1} 0 {t1+20p} {vdd} {t17} {vdd} {t17+20p} 0)
Vb2 B2 0 pwl(0 0 {t2} 0 {t2+20p} {vdd} {t16} {vdd} {t16+20p} 0)
Vb3 B3 0 pwl(0 0 {t3} 0 {t3+20p} {vdd} {t15} {vdd} {t15+20p} 0)
Vb4 B4 0 pwl(0 0 {t4} 0 {t4+20p} {vdd} {t14} {vdd} {t14+20p} 0)
Vb5 B5 0 pwl(0 0 {t5} 0 {t5+20p} {vdd} {t13} {vdd} {t13+20p} 0)
Vb6 B6 0 pwl(0 0 {t6} 0 {t6+20p} {vdd} {t12} {vdd} {t12+20p} 0)
Vb7 B7 0 pwl(0 0 {t7} 0 {t7+20p} {vdd} {t11} {vdd} {t11+20p} 0)

* DAC code: 0, then 120 from t8, 136 from t9, 255 from t10
Vd0 D0 0 pwl(0 0 {t10} 0 {t10+20p} {vdd})
Vd1 D1 0 pwl(0 0 {t10} 0 {t10+20p} {vdd})
Vd2 D2 0 pwl(0 0 {t10} 0 {t10+20p} {vdd})
Vd3 D3 0 pwl(0 0 {t8} 0 {t8+20p} {vdd})
Vd4 D4 0 pwl(0 0 {t8} 0 {t8+20p} {vdd} {t9} {vdd} {t9+20p} 0 {t10} 0 {t10+20p} {vdd})
Vd5 D5 0 pwl(0 0 {t8} 0 {t8+20p} {vdd} {t9} {vdd} {t9+20p} 0 {t10} 0 {t10+20p} {vdd})
Vd6 D6 0 pwl(0 0 {t8} 0 {t8+20p} {vdd} {t9} {vdd} {t9+20p} 0 {t10} 0 {t10+20p} {vdd})
Vd7 D7 0 pwl(0 0 {t9} 0 {t9+20p} {vdd})

xbias VDD 0 EN NB VREFL VREFH sadring_bias
xdac VDD 0 VREFL VREFH D0 D1 D2 D3 D4 D5 D6 D7 VREF sadring_dac
xldo VDD 0 EN NB VREF VREG sadring_ldo
xdco VREG 0 B0 B1 B2 B3 B4 B5 B6 B7 OSC sadring_dco
xbuf VDD VREG 0 OSC CKOUT CKDIV sadring_buf

* fabric load; the buffer carries the 1 fF wire on CKOUT
Cfabric CKOUT 0 {50f*cfac}

* divider input: a copy of the divider's clock inverter
Nload_p ckload CKDIV VDD VDD pmos_slvt l=20n nfin=3
Nload_n ckload CKDIV 0 0 nmos_slvt l=20n nfin=3
Cw_ckload ckload 0 {0.15f*wire}

* The operating point leaves the bias filters and VREG settled. Without the node hints it
* fails to converge at 0 C. The ring starts from unequal nodes below VREG, and the
* buffer's coupling capacitor holds the middle of the ring swing, so the level shifter
* starts at its trip point.
.nodeset v(NB)=0.32 v(VREFL)=0.45 v(VREFH)=0.58 v(VREF)=0.45 v(VREG)=0.457
.nodeset v(xbias.vxf)=0.385 v(xbuf.bias)=0.333 v(xbuf.shifted)=0.333
.ic v(xdco.ring0)=0 v(xdco.ring1)=0.15 v(xdco.ring2)=0.3 v(xbuf.drive)=0.26

.control
save v(CKOUT) v(VREG) i(Vsupply)
tran 3p $&t18
let vh = vdd_v/2
let ok = 1

let tlast = 0
let tlast = time[length(time)-1]
if tlast lt t18 - 1p
  echo "error: run stopped at $&tlast s, before $&t18 s"
  let ok = 0
end

* window starts, settling times and results, in schedule order
let start = vector(19)
let start[0] = t0
let start[1] = t1
let start[2] = t2
let start[3] = t3
let start[4] = t4
let start[5] = t5
let start[6] = t6
let start[7] = t7
let start[8] = t8
let start[9] = t9
let start[10] = t10
let start[11] = t11
let start[12] = t12
let start[13] = t13
let start[14] = t14
let start[15] = t15
let start[16] = t16
let start[17] = t17
let start[18] = t18
let settle = band_settle + 0*vector(18)
let settle[0] = first_settle
let settle[8] = 3n
let settle[9] = 2n
let settle[10] = 3n
let freq = 0*vector(18)
let vreg_window = 0*vector(18)
let current = 0*vector(18)

let index = 0
while index lt 18
  let from = start[index] + settle[index]
  let until = start[index + 1]
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(CKOUT)=$&vh rise=1 td=$&from
  meas tran t_last when v(CKOUT)=$&vh rise=5 td=$&from
  if t_first lt 0 or t_last lt 0 or t_last gt until
    echo "error: window $&index has no four CKOUT cycles between $&from s and $&until s"
    let ok = 0
  else
    let freq[index] = 4/(t_last - t_first)
    let vreg_avg = -1
    let i_avg = 1
    meas tran vreg_avg avg v(VREG) from=$&t_first to=$&t_last
    meas tran i_avg avg i(Vsupply) from=$&t_first to=$&t_last
    if vreg_avg lt 0 or i_avg gt 0
      echo "error: window $&index has no VREG or supply average"
      let ok = 0
    end
    let vreg_window[index] = vreg_avg
    let current[index] = -i_avg
  end
  let index = index + 1
end

if ok eq 0
  echo "error: band sweep incomplete, no figures"
else
  * band b sits in window b at code 0 and in window 17 - b at code 255
  let f_lo = freq[0,7]
  let f_hi = 0*vector(8)
  let band = 0
  while band lt 8
    let f_hi[band] = freq[17 - band]
    let band = band + 1
  end

  let overlap = (f_hi[0] - f_lo[1])/f_lo[1]
  let step = f_lo[1]/f_lo[0]
  let band = 1
  while band lt 7
    let overlap = min(overlap, (f_hi[band] - f_lo[band + 1])/f_lo[band + 1])
    let step = max(step, f_lo[band + 1]/f_lo[band])
    let band = band + 1
  end

  let f_low_ghz = f_lo[0]/1e9
  let f_high_ghz = f_hi[7]/1e9
  let f_max_ghz = f_hi[7]/1e9
  let overlap_min_pct = 100*overlap
  let band_step_max_pct = 100*(step - 1)
  let kdco_mhz_per_code = (freq[9] - freq[8])/16/1e6
  let vreg_low_v = vreg_window[0]
  let vreg_high_v = vreg_window[10]
  let vdd_top_ma = current[10]*1e3
  print f_low_ghz f_high_ghz f_max_ghz overlap_min_pct band_step_max_pct kdco_mhz_per_code
  print vreg_low_v vreg_high_v vdd_top_ma

  * VREG where the top band crosses 4.0 GHz, log-linear between its measured codes
  let points = vector(4)
  let points[0] = 7
  let points[1] = 8
  let points[2] = 9
  let points[3] = 10
  let found = 0
  let segment = 0
  while segment lt 3
    let lower = points[segment]
    let upper = points[segment + 1]
    if found eq 0 and freq[lower] le 4e9 and freq[upper] ge 4e9
      let share = ln(4e9/freq[lower])/ln(freq[upper]/freq[lower])
      let vreg_4ghz_v = vreg_window[lower] + share*(vreg_window[upper] - vreg_window[lower])
      print vreg_4ghz_v
      let found = 1
    end
    let segment = segment + 1
  end
  if found eq 0
    echo "note: the top band does not cross 4.0 GHz inside the code range"
  end

  let f_b0_lo_ghz = f_lo[0]/1e9
  let f_b0_hi_ghz = f_hi[0]/1e9
  let f_b1_lo_ghz = f_lo[1]/1e9
  let f_b1_hi_ghz = f_hi[1]/1e9
  let f_b2_lo_ghz = f_lo[2]/1e9
  let f_b2_hi_ghz = f_hi[2]/1e9
  let f_b3_lo_ghz = f_lo[3]/1e9
  let f_b3_hi_ghz = f_hi[3]/1e9
  let f_b4_lo_ghz = f_lo[4]/1e9
  let f_b4_hi_ghz = f_hi[4]/1e9
  let f_b5_lo_ghz = f_lo[5]/1e9
  let f_b5_hi_ghz = f_hi[5]/1e9
  let f_b6_lo_ghz = f_lo[6]/1e9
  let f_b6_hi_ghz = f_hi[6]/1e9
  let f_b7_lo_ghz = f_lo[7]/1e9
  let f_b7_hi_ghz = f_hi[7]/1e9
  print f_b0_lo_ghz f_b0_hi_ghz f_b1_lo_ghz f_b1_hi_ghz f_b2_lo_ghz f_b2_hi_ghz f_b3_lo_ghz f_b3_hi_ghz
  print f_b4_lo_ghz f_b4_hi_ghz f_b5_lo_ghz f_b5_hi_ghz f_b6_lo_ghz f_b6_hi_ghz f_b7_lo_ghz f_b7_hi_ghz
end
.endc

.end
