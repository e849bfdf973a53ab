tb_bhv_dtc: DTC model against the cell, delay against code
* ============================================================================
* tb_bhv_dtc.sp           dtc model against the cell at typical
* ============================================================================

* ---- model under its own name ------------------------------------------------
.subckt dtc_bhv vdd vss in c8 c7 c6 c5 c4 c3 c2 c1 c0 out ibias
.include $ROOT/models/bhv/dtc.spice
x1 vdd vss in c8 c7 c6 c5 c4 c3 c2 c1 c0 out ibias dtc
.ends

* ---- supplies and bias, one bias cell per DTC --------------------------------
vsup  vdd   0  {vdd}
vcell vddc  0  {vdd}
vbhv  vddm  0  {vdd}
xbiasc vdd 0 vdd 0 0 bcp1 bvco1 bcml1 ibc bbuf1 vmid1 bias
xbiasm vdd 0 vdd 0 0 bcp2 bvco2 bcml2 ibm bbuf2 vmid2 bias
vcp1 bcp1 0 0
vvco1 bvco1 0 0
vcml1 bcml1 0 0
vbuf1 bbuf1 0 0
vcp2 bcp2 0 0
vvco2 bvco2 0 0
vcml2 bcml2 0 0
vbuf2 bbuf2 0 0

* ---- input clock through 50 ohm into a kit buffer, 5 ns period ---------------
vin  in_s  0  pulse(0 {vdd} 1n 50p 50p 1.75n 5n)
rin  in_s  in_a  50
xbin in  in_a  vdd 0 sg13g2_buf_1

* ---- codes 0, 0, 0, 1, 255, 256, 511, 128 on edges 1 to 8 --------------------
* Each bit steps 2 ns after the edge before the one that uses it.
vc0 c0_s 0 pwl(0 0 13.00n 0 13.05n {vdd} 23.00n {vdd} 23.05n 0 28.00n 0 28.05n {vdd} 33.00n {vdd} 33.05n 0)
vc1 c1_s 0 pwl(0 0 18.00n 0 18.05n {vdd} 23.00n {vdd} 23.05n 0 28.00n 0 28.05n {vdd} 33.00n {vdd} 33.05n 0)
vc2 c2_s 0 pwl(0 0 18.00n 0 18.05n {vdd} 23.00n {vdd} 23.05n 0 28.00n 0 28.05n {vdd} 33.00n {vdd} 33.05n 0)
vc3 c3_s 0 pwl(0 0 18.00n 0 18.05n {vdd} 23.00n {vdd} 23.05n 0 28.00n 0 28.05n {vdd} 33.00n {vdd} 33.05n 0)
vc4 c4_s 0 pwl(0 0 18.00n 0 18.05n {vdd} 23.00n {vdd} 23.05n 0 28.00n 0 28.05n {vdd} 33.00n {vdd} 33.05n 0)
vc5 c5_s 0 pwl(0 0 18.00n 0 18.05n {vdd} 23.00n {vdd} 23.05n 0 28.00n 0 28.05n {vdd} 33.00n {vdd} 33.05n 0)
vc6 c6_s 0 pwl(0 0 18.00n 0 18.05n {vdd} 23.00n {vdd} 23.05n 0 28.00n 0 28.05n {vdd} 33.00n {vdd} 33.05n 0)
vc7 c7_s 0 pwl(0 0 18.00n 0 18.05n {vdd} 23.00n {vdd} 23.05n 0 28.00n 0 28.05n {vdd})
vc8 c8_s 0 pwl(0 0 23.00n 0 23.05n {vdd} 33.00n {vdd} 33.05n 0)
rc0 c0_s c0 1k
rc1 c1_s c1 1k
rc2 c2_s c2 1k
rc3 c3_s c3 1k
rc4 c4_s c4 1k
rc5 c5_s c5 1k
rc6 c6_s c6 1k
rc7 c7_s c7 1k
rc8 c8_s c8 1k

* ---- cell and model, each with the loads of benches/dtc.sp -------------------
xdtcc vddc 0 in c8 c7 c6 c5 c4 c3 c2 c1 c0 outc ibc dtc
xdtcm vddm 0 in c8 c7 c6 c5 c4 c3 c2 c1 c0 outm ibm dtc_bhv
xpfdc qc qc_n outc vdd vdd vdd 0 sg13g2_dfrbp_1
xbbdc dc_b outc vdd 0 sg13g2_buf_1
xpfdm qm qm_n outm vdd vdd vdd 0 sg13g2_dfrbp_1
xbbdm dm_b outm vdd 0 sg13g2_buf_1

* A 1 ps maximum step resolves the comparator of the cell without the marks
* of benches/dtc.sp.
.options method=trap
.control
  tran 1p 40n 0 1p
  let half = v(vdd)[0]/2
  foreach side c m
    if $side = c
      set name = cell
      set source = vcell
    else
      set name = model
      set source = vbhv
    end
    let delays = vector(8)
    let k = 0
    while k < 8
      let edge = k + 1
      meas tran t_in when v(in)=half rise=$&edge
      meas tran delay trig v(in) val=half rise=$&edge targ v(out$side) val=half rise=1 td=$&t_in
      let delays[k] = delay
      let k = k + 1
    end
    meas tran width trig v(out$side) val=half rise=3 targ v(out$side) val=half fall=3
    meas tran idtc avg i($source) from=6n to=36n
    let offset_ps = delays[2]*1e12
    let lsb_ps = (delays[6] - delays[2])/511*1e12
    let code1_ps = (delays[3] - delays[2])*1e12
    let step256_ps = (delays[5] - delays[4])*1e12
    let inl128_ps = (delays[7] - delays[2])*1e12 - 128*lsb_ps
    let width_ns = width*1e9
    let power = -idtc*v(vdd)[0]*1e3
    echo "dtc_offset_ps_$name = $&offset_ps"
    echo "dtc_lsb_ps_$name = $&lsb_ps"
    echo "dtc_code1_ps_$name = $&code1_ps"
    echo "dtc_step256_ps_$name = $&step256_ps"
    echo "dtc_inl128_ps_$name = $&inl128_ps"
    echo "dtc_out_high_ns_$name = $&width_ns"
    echo "dtc_power_mw_$name = $&power"
  end
.endc
.end
