sadring regulator: bandwidth, phase margin, PSRR and dropout

.param vsup={vdd} vr=0.44 rl=1.47k il=0 acref=1 acvdd=0

Vdd VDD 0 {vsup} ac {acvdd}
Vdd_bias VDD_B 0 {vdd}
Vref VREF 0 {vr} ac {acref}
Cw_vref VREF 0 {1f*wire}

* real bias for NB, with a resistor standing in for the DAC string
xbias VDD_B 0 VDD_B NB VREFL VREFH sadring_bias
Rstring VREFH VREFL {19.2k*rfac}

xldo VDD 0 VDD NB VREF VREG sadring_ldo

* Ring load: 0.3 mA at 0.44 V and 3 mA at 0.555 V. It stands for transistors, so it is not
* scaled by rfac.
Rload VREG 0 {rl}
Iload VREG 0 {il}

.option method=trap

.control
* the bias must have started in the operating point
op
let nb = v(NB)
set nb = "$&nb"

* load 0: reference to output, closed loop
alterparam vr=0.44
alterparam rl=1.47k
alterparam acref=1
alterparam acvdd=0
reset
ac dec 20 1e4 1e10
let g = mag(v(VREG))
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
  let bw = 0
end
set bw0 = "$&bw"

* Loop gain from the closed-loop response, T = H/(1-H). The error amplifier sees
* VREF minus VREG through matched paths, so this stands for the broken loop.
let t = v(VREG)/(1 - v(VREG))
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
while (tm[k] gt 1) and (k lt kmax)
  let k = k + 1
end
let pm = 180 + tp[k]
if (k ge kmax) or (k lt 1)
  let pm = 0
end
set pm0 = "$&pm"

* load 0: supply to output
alterparam acref=0
alterparam acvdd=1
reset
ac dec 20 1e6 2e8
let r = -db(v(VREG))
let ps = vecmin(r)
if length(frequency) lt 40
  let ps = 0
end
set ps0 = "$&ps"

* load 1: reference to output, closed loop
alterparam vr=0.555
alterparam rl=185
alterparam acref=1
alterparam acvdd=0
reset
ac dec 20 1e4 1e10
let g = mag(v(VREG))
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
  let bw = 0
end
set bw1 = "$&bw"

* Loop gain from the closed-loop response, T = H/(1-H). The error amplifier sees
* VREF minus VREG through matched paths, so this stands for the broken loop.
let t = v(VREG)/(1 - v(VREG))
let tm = mag(t)
let tp = 180/pi*cph(t)
let k = 0
while (tm[k] gt 1) and (k lt kmax)
  let k = k + 1
end
let pm = 180 + tp[k]
if (k ge kmax) or (k lt 1)
  let pm = 0
end
set pm1 = "$&pm"

* load 1: supply to output
alterparam acref=0
alterparam acvdd=1
reset
ac dec 20 1e6 2e8
let r = -db(v(VREG))
let ps = vecmin(r)
if length(frequency) lt 40
  let ps = 0
end
set ps1 = "$&ps"

* dropout at 3 mA with the reference at the supply
alterparam acvdd=0
alterparam acref=0
alterparam rl=1e9
alterparam il=3m
alterparam vsup=0.615
alterparam vr=0.615
reset
op
let d = (0.615 - v(VREG))*1e3
set drop615 = "$&d"
alterparam vsup=0.655
alterparam vr=0.655
reset
op
let d = (0.655 - v(VREG))*1e3
set drop655 = "$&d"

* regulation at the ss 4 GHz point in the droop
alterparam vsup=0.615
alterparam vr=0.555
reset
op
let d = (0.555 - v(VREG))*1e3
set regerr = "$&d"

let nb = $nb
let bw_light_mhz = $bw0/1e6
let bw_heavy_mhz = $bw1/1e6
let pm_light = $pm0
let pm_heavy = $pm1
let psrr_light_db = $ps0
let psrr_heavy_db = $ps1
if (nb lt 0.2) or (bw_light_mhz le 0) or (bw_heavy_mhz le 0) or (pm_light le 0) or (pm_heavy le 0)
  echo "error: bias not started, or a sweep found no crossing"
else
  let bw_mhz = bw_light_mhz
  if bw_heavy_mhz lt bw_mhz
    let bw_mhz = bw_heavy_mhz
  end
  let pm_deg = pm_light
  if pm_heavy lt pm_deg
    let pm_deg = pm_heavy
  end
  let psrr_db_min = psrr_light_db
  if psrr_heavy_db lt psrr_db_min
    let psrr_db_min = psrr_heavy_db
  end
  let dropout_mv = $drop615
  let dropout_655_mv = $drop655
  let reg_err_615_mv = $regerr
  print bw_mhz bw_light_mhz bw_heavy_mhz pm_deg psrr_db_min psrr_light_db psrr_heavy_db
  print dropout_mv dropout_655_mv reg_err_615_mv
end
.endc

.end
