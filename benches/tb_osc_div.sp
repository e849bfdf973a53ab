tb_osc_div: phase-domain oscillator and dividers against their formula
* ============================================================================
* tb_osc_div.sp           divided-edge times and drift of osc_div
* ============================================================================

.include $ROOT/models/osc_div.spice

* ---- channel and oscillator curve, f(v0) = nratio * fref exactly ----------------
.param fref   = 150e6
.param nratio = 30.25
.param frac   = 0.25
.param acc1   = 0.125
.param tfirst = 10n
.param c1     = 150e6
.param c2     = -20e6
.param v0     = 0.6
.param c0     = {nratio * fref - c1 * v0 - c2 * v0 * v0}

.csparam cs_fref   = {fref}
.csparam cs_nratio = {nratio}
.csparam cs_frac   = {frac}
.csparam cs_acc1   = {acc1}
.csparam cs_tfirst = {tfirst}
.csparam cs_c0     = {c0}
.csparam cs_c1     = {c1}
.csparam cs_c2     = {c2}
.csparam cs_v0     = {v0}
.csparam cs_vdd    = {vdd}

* ---- model, loaded by a kit inverter ----------------------------------------------
Vdd   vdd   0 {vdd}
Vctrl vctrl 0 {v0}

Xosc  vctrl div vdd 0 osc_div fref={fref} nratio={nratio} frac={frac}
+     c0={c0} c1={c1} c2={c2} phi0=0 tfirst={tfirst} acc1={acc1}
Xload div_load div vdd 0 sg13g2_inv_1

.options method=trap

* ============================================================================
* runs: 400 reference cycles at v0, then 60 cycles at v0 +10 mV and -10 mV
* ============================================================================
.control
let vth     = cs_vdd / 2
let fch     = cs_nratio * cs_fref
let worst   = 0
let ideal   = 0
let drift   = 0
let failed  = 0
let run     = 0

foreach offset 0 0.01 -0.01 
  let run   = run + 1
  let vc    = cs_v0 + $offset
  let f     = cs_c0 + cs_c1 * vc + cs_c2 * vc * vc
  let rel   = (f - fch) / fch
  let cycles = 60
  if run eq 1
    let cycles = 400
  end
  let tstop = cs_tfirst + cycles / cs_fref
  alter vctrl dc = $&vc
  tran 50p $&tstop

  if run eq 1
    let steps = length(time)
    echo "osc_div_steps = $&steps"
    rusage trantime
  end

  * cell delay, from the model's own edge at edge 1
  let ttrigger = -1
  let tdiv     = -1
  meas tran ttrigger when v(xosc.trigger_n)=$&vth fall=1
  meas tran tdiv when v(div)=$&vth rise=1
  if (ttrigger lt 0) | (tdiv lt 0)
    let failed = failed + 1
  end
  let delay = tdiv - ttrigger
  if run eq 1
    let delay_ps = delay * 1e12
    echo "osc_div_delay_ps = $&delay_ps"
  end

  * every edge against its formula, and the drift by a straight-line fit
  let edges = cycles - 2
  let runworst = 0
  let sx  = 0
  let sy  = 0
  let sxx = 0
  let sxy = 0
  let k   = 1
  while k le edges
    let total   = cs_acc1 + (k - 1) * cs_frac
    let acc     = total - floor(total)
    let nominal = cs_tfirst + (k - 1) / cs_fref - acc / fch
    let tdiv    = -1
    meas tran tdiv when v(div)=$&vth rise=$&k
    if tdiv lt 0
      let failed = failed + 1
    end
    let error = abs(tdiv - delay - nominal / (1 + rel)) * 1e12
    let ttrigger = -1
    meas tran ttrigger when v(xosc.trigger_n)=$&vth fall=$&k
    if ttrigger lt 0
      let failed = failed + 1
    end
    let offset = abs(ttrigger - nominal / (1 + rel)) * 1e12
    if offset gt ideal
      let ideal = offset
    end
    if error gt runworst
      let runworst = error
      let worstedge = k
    end
    let x   = nominal * 1e9
    let y   = (tdiv - delay - nominal) * 1e9
    let sx  = sx + x
    let sy  = sy + y
    let sxx = sxx + x * x
    let sxy = sxy + x * y
    let k   = k + 1
  end
  let slope  = (edges * sxy - sx * sy) / (edges * sxx - sx * sx)
  let offby  = abs(slope + rel / (1 + rel)) * 1e6
  let rate   = slope * 1e6
  echo "run $&run  vctrl $&vc V  drift $&rate ppm (error $&offby)  worst edge $&worstedge at $&runworst ps"
  if runworst gt worst
    let worst = runworst
  end
  if offby gt drift
    let drift = offby
  end
end

echo "osc_div_max_error_ps = $&worst"
echo "osc_div_model_error_ps = $&ideal"
echo "osc_div_drift_error_ppm = $&drift"
echo "osc_div_failed_measures = $&failed"
.endc

.end
