* ============================================================================
* osc_div.spice           phase-domain oscillator and dividers
* ============================================================================

* Only the divided edge is produced, so a run never resolves the 4.5 GHz
* oscillator. Behavioural sources are allowed here because this is a model
* of the oscillator and dividers for the loop's settling run, not a block.

.subckt osc_div vctrl div vdd vss
+ fref=150e6 nratio=30.25 frac=0.25
+ c0=4.4475e9 c1=150e6 c2=0
+ phi0=0 tfirst=10n acc1=0
+ cport=0 iport=0

* ---- edge shape and time-step guide, in reference cycles -----------------------
.param fch     = {nratio * fref}
.param rise    = {2e-12 * fref / 2}
.param fall    = {40e-12 * fref / 2}
.param reach   = 0.3
.param plateau = {12e-12 * fref}
.param linger  = {150e-12 * fref}

.func smooth(x)    {0.5 * (1 + tanh(x))}
.func index(w)     {floor(w + 0.5)}
.func total(w)     {acc1 + (index(w) - 1) * frac}
.func residue(w)   {total(w) - floor(total(w) + 1e-9)}
.func edge(w)      {w - index(w) + residue(w) / nratio}
.func window(w)    {smooth(edge(w) / rise)
+                   * smooth((index(w) + 0.45 - w) / fall)
+                   * smooth((w - 0.5) / rise)}
.func chirp(s)     {s < 0 ? -6 * ln(1 - s / rise)
+                   : s < plateau - rise ? 6 * ln(1 + s / rise)
+                   : s < linger ? 6 * ln(plateau / rise) + 6 * (s - plateau + rise) / plateau
+                   : 6 * ln(plateau / rise) + 6 * (linger - plateau + rise) / plateau
+                     + 6 * ln(1 + (s - linger) / plateau)}
.func guide(w)     {smooth((w - 0.5) / rise)
+                   * max(0, 1 - (edge(w) / reach) ** 2) ** 2 * sin(chirp(edge(w)))}

* ---- excess phase, in ps -------------------------------------------------------
* 1 A into 1 pF is 1 ps per ps. The source is off at time 0 so that the
* operating point leaves the integrator empty.
Bdrift vss drift I = (time > 0) * ((c0 + c1 * v(vctrl,vss) + c2 * v(vctrl,vss) ** 2) - fch) / fch
Cdrift drift vss 1p
Rdrift drift vss 1e15
Bphase phi vss V = {phi0 * 1e12} + v(drift,vss)

* ---- oscillator phase in reference cycles, and the divided edge ------------------
* Edge m fires where the cycle count crosses m - r_m/nratio, which is early by
* r_m oscillator periods as the accumulator makes it. The window is already
* near zero wherever index() steps, so the output never jumps.
Bcycle cycle vss V = {fref} * (time - {tfirst} + v(phi,vss) * 1e-12) + 1
Bedge trigger_n vss V = v(vdd,vss) * (1 - window(v(cycle,vss)))

* ---- time-step guide ----------------------------------------------------------
* ngspice's default truncation control steps straight over a 2 ps edge, so
* a chirp whose period shrinks towards each rising edge and stays near 12 ps
* for 150 ps after it is put across a capacitor. Its own truncation error
* then walks the step down to 0.2 ps at the edge and holds it near 1 ps
* while the kit cells switch. The series resistor damps the trapezoidal
* ringing of the capacitor current, which would otherwise loosen the
* control after the first edge.
Bguide guide_source vss V = guide(v(cycle,vss))
Rguide guide_source guide 0.1
Cguide guide vss 1n

* ---- control port --------------------------------------------------------------
* The oscillator's vctrl port as the loop bench measured it on the rf part:
* capacitance (varactors, XCV, isolation well) and the DC current it draws.
Cport vctrl vss {cport}
Iport vctrl vss dc {iport}

* ---- kit cells, so that the next stage sees a real edge --------------------------
Xinv rising trigger_n vdd vss sg13g2_inv_1
Xbuf div rising vdd vss sg13g2_buf_1
.ends osc_div
