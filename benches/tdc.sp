* tdc bench: sadring_pfd into sadring_tdc, lead sweep and the small-lead sequence

* supplies ramp up over the first 200 ps
Vpfd VDDP 0 pwl(0 0 200p {vdd})
Vtdc VDDT 0 pwl(0 0 200p {vdd})
Vdrive VDDD 0 pwl(0 0 200p {vdd})
Vground VSS 0 0

* 500 MHz reference, rising at 1 ns, 3 ns, ... after the inverting driver
* A 4 ps RC rounds the source's corners, where the kit's extracted drivers
* stall Newton.
Vref ref_source 0 pulse({vdd} 0 990p 20p 20p 980p 2n)
Rref ref_source refs {1k*rfac}
Cref refs VSS {4f*cfac}
Xref VSS VDDD refs REF INVx2_ASAP7_75t_R
Cw_ref REF VSS {1f*wire}

* FB, one lead a cycle (ps, positive when FB leads)
* +100 +800 -800 -347 +143 -3 +3 -67 +6
* -6 +9 -9 +15 -15 0 +2 -2 +41
* FB is high 1000 ps in the first 15 cycles and 450 ps, the divider's
* shortest, in the last 3. Cycles 1 and 2 run past the end of the line.
Vfb fb_source 0 pwl(0 {vdd}
+ 890p {vdd} 910p 0 1890p 0 1910p {vdd}
+ 2190p {vdd} 2210p 0 3190p 0 3210p {vdd}
+ 5790p {vdd} 5810p 0 6790p 0 6810p {vdd}
+ 7337p {vdd} 7357p 0 8337p 0 8357p {vdd}
+ 8847p {vdd} 8867p 0 9847p 0 9867p {vdd}
+ 10993p {vdd} 11013p 0 11993p 0 12013p {vdd}
+ 12987p {vdd} 13007p 0 13987p 0 14007p {vdd}
+ 15057p {vdd} 15077p 0 16057p 0 16077p {vdd}
+ 16984p {vdd} 17004p 0 17984p 0 18004p {vdd}
+ 18996p {vdd} 19016p 0 19996p 0 20016p {vdd}
+ 20981p {vdd} 21001p 0 21981p 0 22001p {vdd}
+ 22999p {vdd} 23019p 0 23999p 0 24019p {vdd}
+ 24975p {vdd} 24995p 0 25975p 0 25995p {vdd}
+ 27005p {vdd} 27025p 0 28005p 0 28025p {vdd}
+ 28990p {vdd} 29010p 0 29990p 0 30010p {vdd}
+ 30988p {vdd} 31008p 0 31438p 0 31458p {vdd}
+ 32992p {vdd} 33012p 0 33442p 0 33462p {vdd}
+ 34949p {vdd} 34969p 0 35399p 0 35419p {vdd}
+ )
Rfb fb_source fbs {1k*rfac}
Cfb fbs VSS {4f*cfac}
Xfb VSS VDDD fbs FB INVx2_ASAP7_75t_R
Cw_fb FB VSS {1f*wire}

Xpfd VDDP VSS REF FB up dn upd start stop upq dnq sadring_pfd
Xtdc VDDT VSS upq dnq start stop
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55
+ sgn sadring_tdc

.param tstop=36600p
.csparam tstop={tstop}
.csparam vhalf={vdd/2}
.csparam cycles=18
* A 10 Gohm shunt and a 0.01 fF capacitor on every node also help Newton. The
* ceiling sets the timing accuracy: at ss a 5 ps ceiling read the step 0.8 ps
* larger than this 2 ps one.
.option method=trap klu rshunt=1e10 cshunt=1e-17
.save v(REF) v(FB) v(start) v(stop) v(upd) v(sgn) i(Vpfd) i(Vtdc)
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55)
.save v(xtdc.tap0) v(xtdc.tap1) v(xtdc.tap2) v(xtdc.tap3) v(xtdc.tap4) v(xtdc.tap5) v(xtdc.tap6) v(xtdc.tap7) v(xtdc.tap8) v(xtdc.tap9) v(xtdc.tap10) v(xtdc.tap11) v(xtdc.tap12) v(xtdc.tap13) v(xtdc.tap14) v(xtdc.tap15) v(xtdc.tap16) v(xtdc.tap17) v(xtdc.tap18) v(xtdc.tap19) v(xtdc.tap20) v(xtdc.tap21) v(xtdc.tap22) v(xtdc.tap23) v(xtdc.tap24) v(xtdc.tap25) v(xtdc.tap26) v(xtdc.tap27) v(xtdc.tap28) v(xtdc.tap29) v(xtdc.tap30) v(xtdc.tap31) v(xtdc.tap32) v(xtdc.tap33) v(xtdc.tap34) v(xtdc.tap35) v(xtdc.tap36) v(xtdc.tap37) v(xtdc.tap38) v(xtdc.tap39) v(xtdc.tap40) v(xtdc.tap41) v(xtdc.tap42) v(xtdc.tap43) v(xtdc.tap44) v(xtdc.tap45) v(xtdc.tap46) v(xtdc.tap47) v(xtdc.tap48) v(xtdc.tap49) v(xtdc.tap50) v(xtdc.tap51) v(xtdc.tap52) v(xtdc.tap53) v(xtdc.tap54) v(xtdc.tap55)
* The PFD and TDC together give ngspice no operating point, so the run starts
* from zero and the first cycles are left out of every figure.
.tran 1p {tstop} 0 2p uic

.control
set noaskquit
run

* the run must reach its stop time
let last = 0
let last = time[length(time)-1]
if last < tstop - 1e-12
  echo "tdc: transient stopped at $&last s, before $&tstop s"
  quit 1
end

compose nominal values 100 800 (-800) (-347) 143 (-3) 3 (-67) 6 (-6) 9 (-9) 15 (-15) 0 2 (-2) 41
let first_checked = 3
let lead = vector(cycles)
let tref = vector(cycles)
let code = vector(cycles)
let bubble = vector(cycles)
let polarity = vector(cycles)
let missing = 0

* lead at the PFD inputs, code and sign as the logic reads them at REF falling
* A failed measure keeps its old value, so each one starts from -99.
let n = 0
while n < cycles
  let m = n + 1
  let tr = -99
  let tf = -99
  meas tran tr when v(REF)=$&vhalf rise=$&m
  meas tran tf when v(FB)=$&vhalf rise=$&m
  if tr < 0 or tf < 0
    let missing = missing + 1
  end
  let tref[n] = tr
  let lead[n] = (tr - tf) * 1e12
  let tread = tr + 1e-9
  let ones = 0
  let seen_zero = 0
  let bad = 0
  let k = 0
  while k < 56
    let qv = -99
    meas tran qv find v(q$&k) at=$&tread
    if qv < -1
      let missing = missing + 1
    end
    if qv > vhalf
      let ones = ones + 1
      if seen_zero > 0
        let bad = 1
      end
    else
      let seen_zero = 1
    end
    let k = k + 1
  end
  let sv = -99
  meas tran sv find v(sgn) at=$&tread
  if sv < -1
    let missing = missing + 1
  end
  let code[n] = ones
  let bubble[n] = bad
  if sv > vhalf
    let polarity[n] = 1
  else
    let polarity[n] = 0
  end
  let n = n + 1
end

* tap delays from the two cycles that run past the end of the line
let early = vector(56)
let late = vector(56)
let k = 0
while k < 56
  let tfirst = tref[1] - lead[1] * 1e-12
  let tk = -99
  meas tran tk when v(xtdc.tap$&k)=$&vhalf rise=1 td=$&tfirst
  let early[k] = (tk - tfirst) * 1e12
  if tk < 0
    let missing = missing + 1
  end
  let tfirst = tref[2]
  let tk = -99
  meas tran tk when v(xtdc.tap$&k)=$&vhalf rise=1 td=$&tfirst
  let late[k] = (tk - tfirst) * 1e12
  if tk < 0
    let missing = missing + 1
  end
  let k = k + 1
end
if missing > 0
  echo "tdc: $&missing measurements failed"
  quit 1
end

* steps along the line, for FB first and for REF first
let step_max_ps = 0
let k = 0
while k < 55
  let step = early[k+1] - early[k]
  if step > step_max_ps
    let step_max_ps = step
  end
  let step = late[k+1] - late[k]
  if step > step_max_ps
    let step_max_ps = step
  end
  let k = k + 1
end
let step_mean_ps = (early[55] - early[0] + late[55] - late[0]) / 110

* Sampling point after the second edge, bracketed by every cycle with a lead
* of 30 ps or more: a code q says tap q-1 was passed and tap q was not.
let low_fb = -1e6
let high_fb = 1e6
let low_ref = -1e6
let high_ref = 1e6
let n = first_checked
while n < cycles
  let size = abs(lead[n])
  let q = code[n]
  if size >= 30 and bubble[n] = 0
    if lead[n] > 0
      if q > 0
        if early[q-1] - size > low_fb
          let low_fb = early[q-1] - size
        end
      end
      if q < 56
        if early[q] - size < high_fb
          let high_fb = early[q] - size
        end
      end
    else
      if q > 0
        if late[q-1] - size > low_ref
          let low_ref = late[q-1] - size
        end
      end
      if q < 56
        if late[q] - size < high_ref
          let high_ref = late[q] - size
        end
      end
    end
  end
  let n = n + 1
end
echo "sampling bracket: FB first $&low_fb to $&high_fb ps, REF first $&low_ref to $&high_ref ps"
* The tap delays and the codes come from different cycles, so the bracket can
* cross by a fraction of a ps. Beyond 2 ps the codes are wrong.
if low_fb > high_fb + 2 or low_ref > high_ref + 2
  echo "tdc: codes disagree with the tap delays ($&low_fb $&high_fb, $&low_ref $&high_ref ps)"
  quit 1
end
if low_fb < -1e5 or high_fb > 1e5 or low_ref < -1e5 or high_ref > 1e5
  echo "tdc: sampling point not bracketed ($&low_fb $&high_fb, $&low_ref $&high_ref ps)"
  quit 1
end
let sample_fb = (low_fb + high_fb) / 2
let sample_ref = (low_ref + high_ref) / 2
let range_ps = early[55] - sample_fb
if late[55] - sample_ref < range_ps
  let range_ps = late[55] - sample_ref
end
* lead at which the code leaves 0, for each sign
let zero_bin_fb_ps = early[0] - sample_fb
let zero_bin_ref_ps = late[0] - sample_ref

* Small-lead sequence. A code is wrong when it is bubbled, has the wrong sign,
* falls outside the codes that the tap delays allow with the sampling point
* bracket widened by 2 ps (which also catches a stale code), or is not 0 at a
* lead of 3 ps or less. At a nominal lead of exactly 0 the edges meet within
* the drivers' skew, so either sign is right.
let seq_errors = 0
let n = first_checked
while n < cycles
  let size = abs(lead[n])
  let wrong = bubble[n]
  if nominal[n] > 0 and polarity[n] = 0
    let wrong = 1
  end
  if nominal[n] < 0 and polarity[n] = 1
    let wrong = 1
  end
  if abs(nominal[n]) <= 3 and code[n] > 0
    let wrong = 1
  end
  if lead[n] > 0
    let lowest = size + low_fb - 2
    let highest = size + high_fb + 2
  else
    let lowest = size + low_ref - 2
    let highest = size + high_ref + 2
  end
  let fewest = 0
  let most = 0
  let k = 0
  while k < 56
    if lead[n] > 0
      let delay = early[k]
    else
      let delay = late[k]
    end
    if delay <= lowest
      let fewest = fewest + 1
    end
    if delay <= highest
      let most = most + 1
    end
    let k = k + 1
  end
  if code[n] < fewest or code[n] > most
    let wrong = 1
  end
  if wrong > 0
    let shown_lead = nominal[n]
    let shown_sign = polarity[n]
    let shown_code = code[n]
    echo "tdc: cycle $&n, lead $&shown_lead ps, sign $&shown_sign, code $&shown_code is wrong"
  end
  let seq_errors = seq_errors + wrong
  let n = n + 1
end

* supply power of each block over the sequence
let settled = tref[first_checked] - 1e-9
meas tran pfd_current avg i(Vpfd) from=$&settled to=$&tstop
meas tran tdc_current avg i(Vtdc) from=$&settled to=$&tstop
let pfd_uw = -pfd_current * vhalf * 2e6
let tdc_uw = -tdc_current * vhalf * 2e6

* PFD delays in a cycle where FB leads by 143 ps
let fb_edge = tref[4] - lead[4] * 1e-12
let look = fb_edge - 5e-11
meas tran start_edge when v(start)=$&vhalf rise=1 td=$&look
meas tran stop_edge when v(stop)=$&vhalf rise=1 td=$&look
meas tran stop_end when v(stop)=$&vhalf fall=1 td=$&look
meas tran upd_edge when v(upd)=$&vhalf rise=1 td=$&look
let start_delay_ps = (start_edge - fb_edge) * 1e12
let stop_delay_ps = (stop_edge - tref[4]) * 1e12
let stop_width_ps = (stop_end - stop_edge) * 1e12
let upd_delay_ps = (upd_edge - tref[4]) * 1e12

echo "leads: $&lead"
echo "codes: $&code"
echo "signs: $&polarity"
echo "step_max_ps = $&step_max_ps"
echo "step_mean_ps = $&step_mean_ps"
echo "range_ps = $&range_ps"
echo "zero_bin_fb_ps = $&zero_bin_fb_ps"
echo "zero_bin_ref_ps = $&zero_bin_ref_ps"
echo "seq_errors = $&seq_errors"
echo "start_delay_ps = $&start_delay_ps"
echo "stop_delay_ps = $&stop_delay_ps"
echo "stop_width_ps = $&stop_width_ps"
echo "upd_delay_ps = $&upd_delay_ps"
echo "pfd_uw = $&pfd_uw"
echo "tdc_uw = $&tdc_uw"
.endc

.end
