* div bench: sadring_div over input frequency, ratios 3 to 9, one-cycle jumps and restart

.param fck=4e9
.param tck={1/fck}
* first load edge after the restart, taken half a clock after REF
.param t0={2.575n+0.5*tck}

Vsupply VDD 0 {vdd}
Vdivider VDDDIV 0 {vdd}
Vground VSS 0 0

* input clock as the buffer's divider tap delivers it
Vck cks 0 pulse(0 {vdd} 0 20p 20p {0.5*tck-20p} {tck})
xck1 VSS VDD cks ckm INVx2_ASAP7_75t_R
xck2 VSS VDD ckm CK INVx4_ASAP7_75t_SL
Cw_ckm ckm VSS {0.15f*wire}
Cw_ck CK VSS {1f*wire}

* 500 MHz reference, rising at 0.5 ns, 2.5 ns, ...
Vref refs 0 pulse({vdd} 0 0.5n 20p 20p 980p 2n)
xref VSS VDD refs REF INVx2_ASAP7_75t_R
Cw_ref REF VSS {1f*wire}

* SYNC from the logic: one reference period from the falling REF edge at 1.5 ns,
* so the restart edge of REF is the one at 2.5 ns
Vsync syncs 0 pwl(0 {vdd} 1.5n {vdd} 1.52n 0 3.5n 0 3.52n {vdd})
xsync VSS VDD syncs SYNC INVx2_ASAP7_75t_R
Cw_sync SYNC VSS {1f*wire}

* ratio plan after the restart, one value per FB cycle:
* 4 4 3 4 4 5 4 3 3 5 5 6 6 7 7 8 8 9 8 8 7 8 9 9
* Each change lands mid-cycle, so it takes effect at the next load edge.
* The sources are inverted by the drivers.
Vp0 p0s 0 pwl(0 0
+ {t0+6*tck} 0 {t0+6*tck+20p} {vdd}
+ {t0+9.5*tck} {vdd} {t0+9.5*tck+20p} 0
+ {t0+17*tck} 0 {t0+17*tck+20p} {vdd}
+ {t0+21.5*tck} {vdd} {t0+21.5*tck+20p} 0
+ {t0+26*tck} 0 {t0+26*tck+20p} {vdd}
+ {t0+41.5*tck} {vdd} {t0+41.5*tck+20p} 0
+ {t0+53*tck} 0 {t0+53*tck+20p} {vdd}
+ {t0+66.5*tck} {vdd} {t0+66.5*tck+20p} 0
+ {t0+82*tck} 0 {t0+82*tck+20p} {vdd}
+ {t0+90.5*tck} {vdd} {t0+90.5*tck+20p} 0
+ {t0+107*tck} 0 {t0+107*tck+20p} {vdd}
+ {t0+114.5*tck} {vdd} {t0+114.5*tck+20p} 0
+ {t0+122*tck} 0 {t0+122*tck+20p} {vdd})
Vp1 p1s 0 pwl(0 {vdd}
+ {t0+17*tck} {vdd} {t0+17*tck+20p} 0
+ {t0+21.5*tck} 0 {t0+21.5*tck+20p} {vdd}
+ {t0+32.5*tck} {vdd} {t0+32.5*tck+20p} 0
+ {t0+53*tck} 0 {t0+53*tck+20p} {vdd}
+ {t0+82*tck} {vdd} {t0+82*tck+20p} 0
+ {t0+90.5*tck} 0 {t0+90.5*tck+20p} {vdd}
+ {t0+122*tck} {vdd} {t0+122*tck+20p} 0)
Vp2 p2s 0 pwl(0 {vdd}
+ {t0+53*tck} {vdd} {t0+53*tck+20p} 0)
xp0 VSS VDD p0s P0 INVx2_ASAP7_75t_R
xp1 VSS VDD p1s P1 INVx2_ASAP7_75t_R
xp2 VSS VDD p2s P2 INVx2_ASAP7_75t_R
Cw_p0 P0 VSS {1f*wire}
Cw_p1 P1 VSS {1f*wire}
Cw_p2 P2 VSS {1f*wire}

xdut VDDDIV VSS CK REF SYNC P0 P1 P2 FB sadring_div

* FB loads: the PFD's flip-flop clock and the TDC's sign sampler
xpfd VSS VDD FB VSS pfd_qn DFFHQNx1_ASAP7_75t_R
xsgn VSS VDD FB sgn_n INVx1_ASAP7_75t_SL
Cw_pfd_qn pfd_qn VSS {0.15f*wire}
Cw_sgn_n sgn_n VSS {0.15f*wire}

.option method=trap klu

.control
set frequencies = ( 2 4 7 8 10 )
set reached = 1
set fmax = 0
set passing = 1
set jumps = 0
set syncs = 0
set pulse4 = 0
set pulse_fmax = 0
set operating = 1
set power4 = -1
set duty4 = -1
set delay_low = 1e9
set delay_high = 0

save v(REF) v(CK) v(FB) v(VDD) i(Vdivider)
foreach f $frequencies
  let hertz = $f*1e9
  alterparam fck = $&hertz
  reset
  let tck = 1e-9/$f
  * 2 GHz runs only as far as the ratios 3 to 5 that the bottom band uses
  set cycles = 24
  if $f lt 3
    set cycles = 11
  end
  compose plancycles values 0 4 8 11 15 19 24 28 31 34 39 44 50 56 63 70 78 86 95 103 111 118 126 135 144
  let tstop = 2.575e-9 + (plancycles[$cycles] + 3)*tck
  * steps above 3 ps stall the kit's extracted inverters at ff
  let tstep = tck/40
  if tstep gt 3e-12
    let tstep = 3e-12
  end
  tran $&tstep $&tstop uic

  * the run must reach its stop time
  let tend = time[length(time)-1]
  if tend lt tstop*0.999
    set reached = 0
    echo div at $f GHz: stopped at $&tend s
  end

  compose ratio values 4 4 3 4 4 5 4 3 3 5 5 6 6 7 7 8 8 9 8 8 7 8 9 9
  compose jump values 0 0 1 1 0 1 1 0 0 0 0 0 0 0 0 0 0 1 1 0 1 1 0 0
  let vth = v(VDD)[0]/2

  * restart edge of REF, and a rising edge of CK next to it as the grid origin
  let refup = -1
  meas tran refup when v(REF)=$&vth rise=1 td=2n
  let grid = -1
  let gridstart = refup - 3*tck
  meas tran grid when v(CK)=$&vth rise=1 td=$&gridstart

  * FB edges from the restart on, -1 where a measure finds none
  let k = 0
  while k le $cycles
    let fbup$&k = -1
    meas tran fbup$&k when v(FB)=$&vth rise=$&k+1 td=$&refup
    let k = k + 1
  end
  let k = 0
  while k lt $cycles
    let fbdown$&k = -1
    meas tran fbdown$&k when v(FB)=$&vth fall=$&k+1 td=$&fbup0
    let k = k + 1
  end

  * each cycle must last its ratio in input periods
  let errors = 0
  let jumperrors = 0
  let shortest = 1
  let k = 0
  while k lt $cycles
    let next = k + 1
    let up = fbup$&k
    let down = fbdown$&k
    let upnext = fbup$&next
    let periods = (upnext - up)/tck
    let bad = (up lt 0) | (down lt 0) | (upnext lt 0) | (abs(periods - ratio[k]) gt 0.25)
    let errors = errors + bad
    let jumperrors = jumperrors + bad*jump[k]
    if bad eq 0
      if (down - up) lt shortest
        let shortest = down - up
      end
      if (upnext - down) lt shortest
        let shortest = upnext - down
      end
      * the loop's own operating points: ratio N at N x 0.5 GHz and its one-cycle jumps
      if abs(ratio[k] - 2*$f) le 1
        let level = down - up
        if (upnext - down) lt level
          let level = upnext - down
        end
        if level lt $operating
          set operating = "$&level"
        end
      end
    end
    let k = k + 1
  end

  * FB must rise on the first CK edge after the restart edge of REF, or on the
  * next one when REF comes within 100 ps of it
  let syncbad = 1
  let delay = -1
  let latency = -1
  if (fbup0 gt 0) & (fbup1 gt 0) & (grid gt 0)
    let latency = fbup1 - grid - floor((fbup1 - grid - 5e-12)/tck)*tck
    let launch = (fbup0 - latency - grid)/tck
    let edge = floor(launch + 0.5)
    let first = ceil((refup - grid)/tck)
    let lead = grid + first*tck - refup
    let offgrid = abs(launch - edge)*tck gt 8e-12
    let late = (edge - first gt 1) | (edge lt first) | ((edge - first eq 1) & (lead ge 100e-12))
    let syncbad = offgrid | late
    let delay = fbup0 - refup
    if delay lt $delay_low
      set delay_low = "$&delay"
    end
    if delay gt $delay_high
      set delay_high = "$&delay"
    end
  end

  if $f le 7
    let total = $jumps + jumperrors
    set jumps = "$&total"
    let total = $syncs + syncbad
    set syncs = "$&total"
  end
  if (errors gt 0) | (tend lt tstop*0.999)
    set passing = 0
  end
  if $passing eq 1
    set fmax = $f
    let pulse = shortest*1e12
    set pulse_fmax = "$&pulse"
  end

  * power and duty at 4 GHz over the two cycles of 8
  if $f eq 4
    let pulse = shortest*1e12
    set pulse4 = "$&pulse"
    if (fbup15 gt 0) & (fbup17 gt 0) & (fbdown15 gt 0)
      meas tran divcurrent avg i(Vdivider) from=$&fbup15 to=$&fbup17
      let power = -divcurrent*v(VDD)[0]*1e6
      set power4 = "$&power"
      let duty = 100*(fbdown15 - fbup15)/(fbup16 - fbup15)
      set duty4 = "$&duty"
    end
  end

  echo div at $f GHz: $&errors cycle errors, $&jumperrors in jumps, restart error $&syncbad, shortest FB level $&shortest s, REF to FB $&delay s, CK to FB $&latency s
  destroy all
end

echo restart delay from REF to FB: $delay_low to $delay_high s
if $reached = 1
  echo fmax_ghz = $fmax
  * FB's shortest level at the operating points; at fmax a ratio of 3 is one input period
  let shortest = $operating*1e12
  echo fb_min_pulse_ps = $&shortest
  let shortest = $pulse4
  if $pulse_fmax lt $pulse4
    let shortest = $pulse_fmax
  end
  echo fb_shortest_any_ps = $&shortest
  echo jump_errors = $jumps
  echo sync_errors = $syncs
  if $power4 gt 0
    echo power_uw = $power4
    echo fb_duty_pct = $duty4
  end
else
  echo div: a run stopped early, no figures
end
.endc

.end
