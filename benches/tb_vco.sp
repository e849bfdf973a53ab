vco testbench: start-up from a small kick, band 0 at 0.30 V
* ============================================================================
* tb_vco.sp               oscillator start-up margin and amplitude
* ============================================================================

.include $ROOT/models/coil_pi.spice
.options method=trap

* ---- supplies and bias -----------------------------------------------------
Vdd        vdd         0           {vdd}
Vss        vss         0           0
Vddvco     vddvco      0           {vdd}
Xbias      vdd vss enable vstep1 vstep0 ibias_cp ibias_vco ibias_cml ibias_dtc
+          ibias_buf vmid bias
Xenable    enable vdd vss sg13g2_tiehi
Xvstep1    vstep1 vdd vss sg13g2_tielo
Xvstep0    vstep0 vdd vss sg13g2_tielo
XMcp       ibias_cp  ibias_cp  vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMdtc      ibias_dtc ibias_dtc vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* ---- control voltage and band bits ------------------------------------------
Vtune      vtune_src   0           0.30
Rtune      vtune_src   vctrl       1k
Vband4     band_src4   0           {vdd}
Vband3     band_src3   0           {vdd}
Vband2     band_src2   0           {vdd}
Vband1     band_src1   0           {vdd}
Vband0     band_src0   0           {vdd}
Xband4     band4 band_src4 vdd vss sg13g2_inv_1
Xband3     band3 band_src3 vdd vss sg13g2_inv_1
Xband2     band2 band_src2 vdd vss sg13g2_inv_1
Xband1     band1 band_src1 vdd vss sg13g2_inv_1
Xband0     band0 band_src0 vdd vss sg13g2_inv_1

* ---- oscillator and coil ----------------------------------------------------
Xvco       vddvco vss tankp tankn ct ibias_vco vctrl band4 band3 band2 band1 band0 vco
Xcoil      tankp tankn ct vss coil_pi

* ---- loads: prescaler into CML-to-CMOS input caps, buffer into 200 fF ----
Xdiv       vdd vss tankp tankn div_p div_modin div_modout div_outp div_outn
+          ibias_cml div23_cml
Xdivp      div_p vdd vss sg13g2_tielo
Xdivmod    div_modin vdd vss sg13g2_tielo
Xmodload   div_modout_b div_modout vdd vss sg13g2_inv_1
XCdivp     div_outp    vss         cap_cmim w=7e-6 l=7e-6 m=1
XCdivn     div_outn    vss         cap_cmim w=7e-6 l=7e-6 m=1
Xbuf       vdd vss tankp tankn clk_outp clk_outn ibias_buf outbuf
XCadcp     clk_outp    vss         cap_cmim w=11.55e-6 l=11.55e-6 m=1
XCadcn     clk_outn    vss         cap_cmim w=11.55e-6 l=11.55e-6 m=1

* 4 mV across the coil starts the tank at about 40 mV, well inside the
* small-signal range, so that the growth rate shows the loop gain.
.ic v(tankp)=0.602 v(tankn)=0.598

.control
set num_threads=1
tran 5e-12 10n 0 5e-12
let vdiff = v(tankp) - v(tankn)

* ---- growth of the envelope while small ------------------------------------
meas tran early max vdiff from=0.5n to=1.0n
meas tran later max vdiff from=1.5n to=2.0n
let startup_growth_per_ns = ln(later/early)/1.0
echo "startup_growth_per_ns = $&startup_growth_per_ns"

* ---- settled amplitude and the time to reach 90 % of it --------------------
meas tran amplitude_v max vdiff from=8n to=10n
let target = 0.9*amplitude_v
meas tran startup_time_ns when vdiff=target rise=1
let startup_time_ns = startup_time_ns*1e9
echo "startup_time_ns = $&startup_time_ns"
echo "amplitude_v = $&amplitude_v"
meas tran centre_tap_v avg v(ct) from=8n to=10n
meas tran ibias_v avg v(ibias_vco) from=8n to=10n
let vco_current = -1e3*i(vddvco)
meas tran vco_current_ma avg vco_current from=8n to=10n
rusage totcputime
.endc
.end
