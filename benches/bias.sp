sadring bias start-up from the zero-current state

* supplies, separate for the bias so its power can be read
Vdd VDD 0 {vdd}
Vdd_bias VDD_B 0 {vdd}

* enable from a kit inverter, 20 ps input edge at 100 ns
Ven_in en_in 0 PWL(0 {vdd} 100n {vdd} 100.02n 0)
xen 0 VDD en_in EN INVx2_ASAP7_75t_R
Cw_en EN 0 {1f*wire}

xbias VDD_B 0 EN NB VREFL VREFH sadring_bias

* Next stages: the LDO tail on NB with the LDO disabled, and the DAC's string as a resistor.
* The string is all the DC load the DAC puts on the references; the whole DAC gives the same
* start time within 2 ns but costs 5 CPU-minutes a run at these steps.
Rstring VREFH VREFL {19.2k*rfac}
Vref VREF 0 0.5
Cw_vref VREF 0 {1f*wire}
xldo VDD 0 0 NB VREF VREG sadring_ldo

.ic v(VREFL)=0 v(VREFH)=0 v(NB)=0 v(xbias.vxf)=0 v(xbias.tm)=0
* Disabled-state hints: the regulators' internal nodes float on leakage when off, and
* without them the operating point does not converge at ss 0 C.
.ic v(xbias.PB)={vdd} v(xbias.p1)={vdd} v(xbias.p2)={vdd} v(xbias.px)={vdd} v(xbias.VX)=0
.ic v(xbias.xd)=0 v(xbias.short)={vdd} v(xbias.ready)=0 v(xbias.pgr)={vdd} v(xbias.vfb)=0
.ic v(xbias.ota_t)=0 v(xbias.ota_m)={vdd} v(xbias.ola)={vdd} v(xbias.olb)={vdd}
.ic v(xbias.oia)=0 v(xbias.oib)=0
.ic v(xldo.nbf)=0 v(xldo.tail)=0.5 v(xldo.tsw)=0.07 v(xldo.ia)=0.24 v(xldo.ib)=0.52
.ic v(xldo.mir)={vdd} v(xldo.out1)={vdd} v(xldo.la)={vdd} v(xldo.lb)={vdd} v(xldo.nd)=0.08
.ic v(xldo.n3c)=0.41 v(xldo.pg)={vdd} v(xldo.x)={vdd} v(xldo.cas)=0.48 v(xldo.casm)=0.24
.ic v(VREG)=0 v(xldo.dec)=0
.option method=trap

.control
let tstop = 6u
let ten = 100n
save v(NB) v(VREFL) v(VREFH) v(VDD_B) i(Vdd_bias)
* The step is capped at 0.1 ns: with longer steps the run stalls on the enable edge.
tran 2n 6u 0 0.1n
let tlast = time[length(time)-1]
let k = length(time) - 1
let fnb = v(NB)[k]
let fl = v(VREFL)[k]
let fh = v(VREFH)[k]

* A bias that stays in the zero-current state ends with its nodes near 0 V, where the relative tests
* below mean nothing. Every node works above 0.3 V, so 0.1 V marks a bias that never started.
let started = (fnb gt 0.1) & (fl gt 0.1) & (fh gt 0.1)

* A start-up not complete at the end of the run (not started, or references still moving) is
* given the run's length after enable as its time, a lower bound, so it reads as a miss.
let unfinished = (tlast - ten)*1e9
if tlast < tstop - 1n
  echo "error: run stopped at $&tlast s, before $&tstop s"
else
  if started eq 0
    echo "bias not started by the end of the run"
    let start_ns = unfinished
    print start_ns
  else
    let bad = abs(v(NB) - fnb) gt 0.01*fnb
    let bad = bad + (abs(v(VREFL) - fl) gt 0.01*fl)
    let bad = bad + (abs(v(VREFH) - fh) gt 0.01*fh)
    let j = k
    while j gt 0
      if bad[j] gt 0
        break
      end
      let j = j - 1
    end
    let settle = time[j] - ten
    let start_ns = settle*1e9
    let charge = integ(i(Vdd_bias))
    let m = k
    while time[m] gt 5u
      let m = m - 1
    end

    * A slow tail would move the end value itself: the last microsecond must be flat.
    let drift = abs(v(NB)[k] - v(NB)[m])/fnb
    let drift = drift + abs(v(VREFL)[k] - v(VREFL)[m])/fl
    let drift = drift + abs(v(VREFH)[k] - v(VREFH)[m])/fh
    let power_uw = -(charge[k] - charge[m])/(time[k] - time[m])*v(VDD_B)[k]*1e6
    let vrefl_v = fl
    let vrefh_v = fh
    let nb_v = fnb
    if drift gt 1e-3
      echo "references still moving at the end, drift $&drift over the last microsecond"
      let start_ns = unfinished
      print start_ns
    else
      print start_ns vrefl_v vrefh_v nb_v power_uw
    end
  end
end
.endc

.end
