sadring regulator: bandwidth, phase margin, supply rejection with and without the VREF path, dropout

.param vsup={vdd} vr=0.44 acref=0 acvdd=0 rl=1k il=0
.csparam vdd_v={vdd}
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0
* The ring copies start off, so the first operating points skip their metastable state.
.param vl=0 vh=0 vstep=0 tstep=3.3n vload=0

* Path copy: the real bias and DAC feed the regulator, and every part of it sits on the
* rippled supply. The code comes through kit inverters on VDD, as the logic's drivers do.
Vdd VDD 0 {vsup} ac {acvdd}
xbias VDD 0 VDD NB VREFL VREFH sadring_bias
Vdn0 dn0 0 {(1-c0)*vsup}
Vdn1 dn1 0 {(1-c1)*vsup}
Vdn2 dn2 0 {(1-c2)*vsup}
Vdn3 dn3 0 {(1-c3)*vsup}
Vdn4 dn4 0 {(1-c4)*vsup}
Vdn5 dn5 0 {(1-c5)*vsup}
Vdn6 dn6 0 {(1-c6)*vsup}
Vdn7 dn7 0 {(1-c7)*vsup}
xd0 0 VDD dn0 D0 INVx1_ASAP7_75t_R
xd1 0 VDD dn1 D1 INVx1_ASAP7_75t_R
xd2 0 VDD dn2 D2 INVx1_ASAP7_75t_R
xd3 0 VDD dn3 D3 INVx1_ASAP7_75t_R
xd4 0 VDD dn4 D4 INVx1_ASAP7_75t_R
xd5 0 VDD dn5 D5 INVx1_ASAP7_75t_R
xd6 0 VDD dn6 D6 INVx1_ASAP7_75t_R
xd7 0 VDD dn7 D7 INVx1_ASAP7_75t_R
Cw_d0 D0 0 {1f*wire}
Cw_d1 D1 0 {1f*wire}
Cw_d2 D2 0 {1f*wire}
Cw_d3 D3 0 {1f*wire}
Cw_d4 D4 0 {1f*wire}
Cw_d5 D5 0 {1f*wire}
Cw_d6 D6 0 {1f*wire}
Cw_d7 D7 0 {1f*wire}
xdac VDD 0 VREFL VREFH D0 D1 D2 D3 D4 D5 D6 D7 VREF sadring_dac
xldo VDD 0 VDD NB VREF VREG sadring_ldo
Rload VREG LOAD {rl}
Vload LOAD 0 {vload}

* Regulator copy: its own bias on the rippled supply, and a clean reference at the
* path copy's level. The string of the DAC is the bias's only DC load.
xbias_r VDD 0 VDD NB_R VREFL_R VREFH_R sadring_bias
Rstring_r VREFH_R VREFL_R {19.2k*rfac}
Vref_r VREF_R 0 {vr} ac {acref}
Cw_vref_r VREF_R 0 {1f*wire}
xldo_r VDD 0 VDD NB_R VREF_R VREG_R sadring_ldo
Rload_r VREG_R LOAD_R {rl}
Vload_r LOAD_R 0 {vload}
Iload_r VREG_R 0 {il}

* The ring as the load: a ring at each load's band runs from a source at that load's VREG
* level, stepped by vstep at tstep, and its cycle means give the current and the incremental
* resistance. The regulators then see that line as a resistor to a level.
Vdd_q VDDQ 0 {vdd}
Vring_l RING_L 0 pwl(0 {vl} {tstep} {vl} {tstep+20p} {vl+vstep})
Vring_h RING_H 0 pwl(0 {vh} {tstep} {vh} {tstep+20p} {vh+vstep})
Vlow BLOW 0 0
Vhigh BHIGH 0 {vdd}
Cw_blow BLOW 0 {1f*wire}
Cw_bhigh BHIGH 0 {1f*wire}
xdco_l RING_L 0 BHIGH BLOW BLOW BLOW BLOW BLOW BLOW BLOW OSC_L sadring_dco
xbuf_l VDDQ RING_L 0 OSC_L CKOUT_L CKDIV_L sadring_buf
Cfabric_l CKOUT_L 0 {50f*cfac}
Nload_lp ckload_l CKDIV_L VDDQ VDDQ pmos_slvt l=20n nfin=3
Nload_ln ckload_l CKDIV_L 0 0 nmos_slvt l=20n nfin=3
Cw_ckload_l ckload_l 0 {0.15f*wire}
xdco_h RING_H 0 BHIGH BHIGH BHIGH BHIGH BHIGH BHIGH BHIGH BHIGH OSC_H sadring_dco
xbuf_h VDDQ RING_H 0 OSC_H CKOUT_H CKDIV_H sadring_buf
Cfabric_h CKOUT_H 0 {50f*cfac}
Nload_hp ckload_h CKDIV_H VDDQ VDDQ pmos_slvt l=20n nfin=3
Nload_hn ckload_h CKDIV_H 0 0 nmos_slvt l=20n nfin=3
Cw_ckload_h ckload_h 0 {0.15f*wire}

.nodeset v(NB)=0.32 v(NB_R)=0.32 v(xbias.vxf)=0.385 v(xbias_r.vxf)=0.385
.ic v(xdco_l.ring0)=0 v(xdco_l.ring1)=0.2 v(xdco_l.ring2)=0.4 v(xdco_h.ring0)=0 v(xdco_h.ring1)=0.2 v(xdco_h.ring2)=0.4
.option method=trap itl1=500

.control
set fail = 0

* reference levels: code 0 for the light load, code 255 for the heavy load
foreach index 0 1
  if $index eq 0
    set load = light
    set bit = 0
  else
    set load = heavy
    set bit = 1
  end
  alterparam c0=$bit
  alterparam c1=$bit
  alterparam c2=$bit
  alterparam c3=$bit
  alterparam c4=$bit
  alterparam c5=$bit
  alterparam c6=$bit
  alterparam c7=$bit
  reset
  op
  let nb = v(NB)
  if nb lt 0.2
    echo "error: bias not started at the $load load"
    set fail = 1
  end
  let level = v(VREF)
  set vref_$load = "$&level"
end

* The lowest band at code 0 and the top band at code 255, stepped 10 mV at 3.3 ns. Each
* window holds whole cycles, from the first rising edge in it to the last.
alterparam vl=$vref_light
alterparam vh=$vref_heavy
alterparam vstep=10m
reset
tran 1p 6.3n 0 3p uic
let tlast = time[length(time) - 1]
if tlast lt 6.3n - 1p
  echo "error: ring transient stopped at $&tlast s"
  set fail = 1
end
let times = time
foreach index 0 1
  if $index eq 0
    set load = light
    let osc = v(OSC_L)
    let supply = v(RING_L)
    let drawn = -i(Vring_l)
    let half = $vref_light/2
  else
    set load = heavy
    let osc = v(OSC_H)
    let supply = v(RING_H)
    let drawn = -i(Vring_h)
    let half = $vref_heavy/2
  end
  let n = length(osc)
  let before = osc[0,n-2]
  let after = osc[1,n-1]
  let t_before = times[0,n-2]
  let t_after = times[1,n-1]
  let up = (before lt half) and (after ge half)
  let tx = t_before + (half - before)/(after - before + 1 - up)*(t_after - t_before)
  let first = unitvec(2)*0
  let last = unitvec(2)*0
  let count = unitvec(2)*0
  let inw = up and (tx ge 0.6n) and (tx le 3.2n)
  let count[0] = mean(inw)*length(inw)
  let first[0] = vecmin(tx + 1 - inw)
  let last[0] = vecmax(tx*inw)
  let inw = up and (tx ge 3.5n) and (tx le 6.2n)
  let count[1] = mean(inw)*length(inw)
  let first[1] = vecmin(tx + 1 - inw)
  let last[1] = vecmax(tx*inw)
  if (count[0] lt 3) or (count[1] lt 3)
    echo "error: the $load ring made fewer than two whole cycles in a window"
    set fail = 1
    let first[0] = 0.6n
    let last[0] = 3.2n
    let first[1] = 3.5n
    let last[1] = 6.2n
  end
  let mean_i = unitvec(2)*0
  let mean_v = unitvec(2)*0
  foreach w 0 1
    let inside = (times ge first[$w]) and (times le last[$w])
    let span = last[$w] - first[$w]
    let qi = integ(drawn*inside)
    let qv = integ(supply*inside)
    let mean_i[$w] = qi[length(qi) - 1]/span
    let mean_v[$w] = qv[length(qv) - 1]/span
  end
  let rinc = (mean_v[1] - mean_v[0])/(mean_i[1] - mean_i[0])
  if (mean_i[0] le 0) or (rinc le 0)
    echo "error: no incremental resistance from the $load ring"
    set fail = 1
    let rinc = 1e3
  end
  let hz = (count[0] - 1)/(last[0] - first[0])
  let offset = mean_v[0] - mean_i[0]*rinc
  set ghz_$load = "$&hz"
  let amps = mean_i[0]
  set amps_$load = "$&amps"
  set rinc_$load = "$&rinc"
  set offset_$load = "$&offset"
end

* the ring copies stop here, so later operating points skip their metastable state
alterparam vl=0
alterparam vh=0
foreach index 0 1
  if $index eq 0
    set load = light
    set bit = 0
    set level = $vref_light
    set resistance = $rinc_light
    set offset = $offset_light
  else
    set load = heavy
    set bit = 1
    set level = $vref_heavy
    set resistance = $rinc_heavy
    set offset = $offset_heavy
  end
  alterparam c0=$bit
  alterparam c1=$bit
  alterparam c2=$bit
  alterparam c3=$bit
  alterparam c4=$bit
  alterparam c5=$bit
  alterparam c6=$bit
  alterparam c7=$bit
  alterparam vr=$level
  alterparam rl=$resistance
  alterparam vload=$offset
  alterparam vstep=0

  * reference to output, closed loop, on the regulator copy
  alterparam acref=1
  alterparam acvdd=0
  reset
  ac dec 20 1e4 1e10
  let g = mag(v(VREG_R))
  let half = g[0]/sqrt(2)
  let k = 0
  let kmax = length(g) - 1
  while (g[k] gt half) and (k lt kmax)
    let k = k + 1
  end
  let kp = k - 1
  let x = (g[kp] - half)/(g[kp] - g[k])
  let f1 = real(frequency[kp])
  let f2 = real(frequency[k])
  let bw = f1*(f2/f1)^x
  if (k ge kmax) or (k lt 1)
    echo "error: no -3 dB point at the $load load"
    set fail = 1
    let bw = 0
  end
  set bw_$load = "$&bw"

  * Loop gain from the closed-loop response, T = H/(1-H). The error amplifier sees
  * VREF minus VREG through matched paths, so this stands for the broken loop.
  let t = v(VREG_R)/(1 - v(VREG_R))
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  let k = 0
  while (tm[k] gt 1) and (k lt kmax)
    let k = k + 1
  end
  let pm = 180 + tp[k]
  if (k ge kmax) or (k lt 1)
    echo "error: no unity loop gain at the $load load"
    set fail = 1
    let pm = 0
  end
  set pm_$load = "$&pm"

  * supply to output: the path copy (bias, DAC and regulator) and the regulator copy
  alterparam acref=0
  alterparam acvdd=1
  reset
  ac dec 20 1e6 2e8
  if (length(frequency) lt 47) or (abs(frequency[0] - 1e6) gt 1)
    echo "error: supply sweep at the $load load stopped early"
    set fail = 1
  end
  let path = -db(v(VREG))
  let alone = -db(v(VREG_R))
  let ref = -db(v(VREF))
  * at 1, 3 and 10 MHz, interpolated in log frequency
  let f = real(frequency)
  let at = vector(3)
  let at[0] = 1e6
  let at[1] = 3e6
  let at[2] = 1e7
  let pa = vector(3)
  let ra = vector(3)
  foreach j 0 1 2
    let k = 0
    while (f[k+1] lt at[$j]) and (k lt length(f) - 2)
      let k = k + 1
    end
    let share = log(at[$j]/f[k])/log(f[k+1]/f[k])
    let pa[$j] = path[k] + share*(path[k+1] - path[k])
    let ra[$j] = alone[k] + share*(alone[k+1] - alone[k])
  end
  let p1 = pa[0]
  let p3 = pa[1]
  let p10 = pa[2]
  let r1 = ra[0]
  let r3 = ra[1]
  let r10 = ra[2]
  let q1 = ref[0]
  let pmin = vecmin(path)
  let rmin = vecmin(alone)
  let qmin = vecmin(ref)
  set p1_$load = "$&p1"
  set p3_$load = "$&p3"
  set p10_$load = "$&p10"
  set pmin_$load = "$&pmin"
  set r1_$load = "$&r1"
  set r3_$load = "$&r3"
  set r10_$load = "$&r10"
  set rmin_$load = "$&rmin"
  set q1_$load = "$&q1"
  set qmin_$load = "$&qmin"
end

* Dropout at 3 mA with the reference at the supply, on the regulator copy. The supply is
* swept down from the corner's value, because a plain operating point of the path copy at
* 0.615 V does not converge at ss, 0 C. Nothing is reset here, so each sweep starts from the
* last solution.
alter Vdd acmag = 0
alter Rload_r = 1e9
alter Vload_r dc = 0
alter Iload_r dc = 3m
foreach index 2 0 1
  if $index eq 0
    alter Vref_r dc = 0.615
    set bottom = 0.615
  end
  if $index eq 1
    alter Vref_r dc = 0.655
    set bottom = 0.655
  end
  if $index eq 2
    alter Vref_r dc = 0.515
    set bottom = 0.615
  end
  dc Vdd $&vdd_v $bottom -2.5m
  let supply = v(VDD)
  let out = v(VREG_R)
  let k = length(supply) - 1
  if abs(supply[k] - $bottom) gt 1e-6
    echo "error: the supply sweep toward $bottom V stopped early"
    set fail = 1
  end
  if $index eq 0
    let d = (0.615 - out[k])*1e3
    set drop615 = "$&d"
  end
  if $index eq 1
    let d = (0.655 - out[k])*1e3
    set drop655 = "$&d"
  end
  if $index eq 2
    let d = (0.515 - out[k])*1e3
    set regerr = "$&d"
  end
end

if $fail gt 0
  echo "error: a measurement above failed, no figures"
else
  let bw_light_mhz = $bw_light/1e6
  let bw_heavy_mhz = $bw_heavy/1e6
  let bw_mhz = bw_light_mhz
  if bw_heavy_mhz lt bw_mhz
    let bw_mhz = bw_heavy_mhz
  end
  let pm_light = $pm_light
  let pm_heavy = $pm_heavy
  let pm_deg = pm_light
  if pm_heavy lt pm_deg
    let pm_deg = pm_heavy
  end
  let psrr_1mhz_db = $p1_light
  if $p1_heavy lt psrr_1mhz_db
    let psrr_1mhz_db = $p1_heavy
  end
  let psrr_3mhz_db = $p3_light
  if $p3_heavy lt psrr_3mhz_db
    let psrr_3mhz_db = $p3_heavy
  end
  let psrr_10mhz_db = $p10_light
  if $p10_heavy lt psrr_10mhz_db
    let psrr_10mhz_db = $p10_heavy
  end
  let psrr_light_db = $pmin_light
  let psrr_heavy_db = $pmin_heavy
  let psrr_db_min = psrr_light_db
  if psrr_heavy_db lt psrr_db_min
    let psrr_db_min = psrr_heavy_db
  end
  let ldo_psrr_1mhz_db = $r1_light
  if $r1_heavy lt ldo_psrr_1mhz_db
    let ldo_psrr_1mhz_db = $r1_heavy
  end
  let ldo_psrr_3mhz_db = $r3_light
  if $r3_heavy lt ldo_psrr_3mhz_db
    let ldo_psrr_3mhz_db = $r3_heavy
  end
  let ldo_psrr_10mhz_db = $r10_light
  if $r10_heavy lt ldo_psrr_10mhz_db
    let ldo_psrr_10mhz_db = $r10_heavy
  end
  let ldo_psrr_light_db = $rmin_light
  let ldo_psrr_heavy_db = $rmin_heavy
  let ldo_psrr_db_min = ldo_psrr_light_db
  if ldo_psrr_heavy_db lt ldo_psrr_db_min
    let ldo_psrr_db_min = ldo_psrr_heavy_db
  end
  let vref_psrr_1mhz_db = $q1_light
  if $q1_heavy lt vref_psrr_1mhz_db
    let vref_psrr_1mhz_db = $q1_heavy
  end
  let vref_psrr_db_min = $qmin_light
  if $qmin_heavy lt vref_psrr_db_min
    let vref_psrr_db_min = $qmin_heavy
  end
  let vref_light_v = $vref_light
  let vref_heavy_v = $vref_heavy
  let ring_light_ma = $amps_light*1e3
  let ring_heavy_ma = $amps_heavy*1e3
  let ring_light_ohm = $rinc_light
  let ring_heavy_ohm = $rinc_heavy
  let ring_light_ghz = $ghz_light/1e9
  let ring_heavy_ghz = $ghz_heavy/1e9
  let dropout_mv = $drop615
  let dropout_655_mv = $drop655
  let reg_err_615_mv = $regerr
  print bw_mhz bw_light_mhz bw_heavy_mhz pm_deg pm_light pm_heavy
  print psrr_db_min psrr_1mhz_db psrr_3mhz_db psrr_10mhz_db psrr_light_db psrr_heavy_db
  print ldo_psrr_db_min ldo_psrr_1mhz_db ldo_psrr_3mhz_db ldo_psrr_10mhz_db ldo_psrr_light_db ldo_psrr_heavy_db
  print vref_psrr_1mhz_db vref_psrr_db_min vref_light_v vref_heavy_v
  print ring_light_ma ring_light_ohm ring_light_ghz ring_heavy_ma ring_heavy_ohm ring_heavy_ghz
  print dropout_mv dropout_655_mv reg_err_615_mv
end
.endc

.end
