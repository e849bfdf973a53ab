* tb_divider: prescaler chain counts, divided edge delay, current
* ============================================================================
* tb_divider.sp           divider chain at 4.5 GHz over a modulus pattern
* ============================================================================

.param fin=4.5e9
.csparam fin=4.5e9
.csparam edges=12
.csparam contract=1.5e-9

* ---- supplies -----------------------------------------------------------------
vchain vdd  0 {vdd}
vlogic vddl 0 {vdd}
vgnd   vss  0 0

* ---- tank: 1.2 V peak differential at 0.8 V through 100 ohm -----------------
vtp src_p 0 sin(0.8  0.6 {fin})
vtn src_n 0 sin(0.8 -0.6 {fin})
rtp src_p tankp 100
rtn src_n tankn 100
ctp tankp 0 30f
ctn tankn 0 30f

* ---- bias cell, unused outputs into diode loads -------------------------------
ren  en_s vddl 50
xben en en_s vddl vss sg13g2_buf_1
xbias vdd vss en vss vss pin_cp pin_vco ibias pin_dtc pin_buf vmid bias
xdcp  pin_cp  pin_cp  vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdvco pin_vco pin_vco vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xddtc pin_dtc pin_dtc vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdbuf pin_buf pin_buf vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1

* ---- divider chain, wired as in the loop ----------------------------------------
xpre  vdd vss tankp tankn p0 mod1 mod0 prep pren ibias div23_cml
xconv vdd vss prep pren clk1 cml2cmos
xdiv1 vdd vss clk1 p1 mod2 mod1 out1 div23_cmos
xdiv2 vdd vss out1 p2 mod3 mod2 out2 div23_cmos
xdiv3 vdd vss out2 p3 vdd mod3 out3 div23_cmos
xlm0  mod0_load mod0 vddl vss sg13g2_inv_1
xdivbuf dtc_in out3 vddl vss sg13g2_buf_2
cdtc dtc_in 0 5f

* ---- programming: flops on the divided clock, as the accumulator -------------
* Data moves mid-period and is taken at the divided edge, so p moves about
* 0.7 ns after that edge. The expected counts are read back from p itself, so
* the pattern holds even where the first edge lands elsewhere at a corner.
vd0 d0_s 0 pwl(0 {vdd} 6.8n {vdd} 6.9n 0 13.3n 0 13.4n {vdd} 27n {vdd} 27.1n 0 40.5n 0 40.6n {vdd} 66.8n {vdd} 66.9n 0)
vd1 d1_s 0 pwl(0 0 6.8n 0 6.9n {vdd} 40.5n {vdd} 40.6n 0 53.5n 0 53.6n {vdd} 60.1n {vdd} 60.2n 0 66.8n 0 66.9n {vdd})
vrs rst_s 0 pwl(0 0 1n 0 1.1n {vdd})
rd0 d0_s d0 50
rd1 d1_s d1 50
rrs rst_s rst 50
xf0 q0 q0_n dtc_in d0 rst vddl vss sg13g2_dfrbp_1
xf1 q1 q1_n dtc_in d1 rst vddl vss sg13g2_dfrbp_1
xw0 w0 q0 vddl vss sg13g2_dlygate4sd3_1
xw1 w1 q1 vddl vss sg13g2_dlygate4sd3_1
xb0 p0 w0 vddl vss sg13g2_buf_1
xb1 p1 w1 vddl vss sg13g2_buf_1
xb2 p2 vddl vddl vss sg13g2_buf_1
xb3 p3 vddl vddl vss sg13g2_buf_1

* With the 1.5/3 um a_n inverters the operating point of the three CMOS cells
* fails from a balanced start, so each cell's a node starts low.
.ic v(xdiv1.a)=0 v(xdiv2.a)=0 v(xdiv3.a)=0

.options method=trap
.tran 2p 78n

.control
run
let vin = v(tankp) - v(tankn)
let period = 1 / fin

* ---- divided rising edges ---------------------------------------------------------
* A failed meas keeps its old value, so a missing edge or crossing shows as a
* time that does not advance and is counted as an error.
let invalid = 0
let edge = vector(edges)
let rising = 0
let k = 0
while k < edges
  let rank = k + 1
  meas tran rising when v(out3)=0.6 rise=$&rank
  let edge[k] = rising
  if k > 0
    if edge[k] <= edge[k - 1]
      let invalid = invalid + 1
    end
  end
  let k = k + 1
end

* ---- rising zero crossings of the tank ------------------------------------------
let total = floor(edge[edges - 1] * fin) + 2
let zero = vector(total)
let j = 0
while j < total
  let rank = j + 1
  meas tran crossing when vin=0 rise=$&rank
  let zero[j] = crossing
  if j > 0
    if zero[j] <= zero[j - 1]
      let invalid = invalid + 1
    end
  end
  let j = j + 1
end

* ---- crossing count and lag at each edge ------------------------------------
let index = vector(edges)
let lag = vector(edges)
let i = 0
let k = 0
while k < edges
  while zero[i + 1] < edge[k]
    let i = i + 1
    if i > total - 2
      break
    end
  end
  let index[k] = i
  let lag[k] = edge[k] - zero[i]
  let k = k + 1
end

* ---- counts against 16 + p, p read back mid-count ---------------------------------
* The first edge ends the count from reset, so counting starts there.
let errors = invalid
let shortest = 99
let longest = 0
let k = 1
while k < edges
  let middle = (edge[k - 1] + edge[k]) / 2
  meas tran p0_level find v(p0) at=$&middle
  meas tran p1_level find v(p1) at=$&middle
  let expected = 28 + (p0_level gt 0.6) + 2 * (p1_level gt 0.6)
  let count = index[k] - index[k - 1]
  if count ne expected
    let errors = errors + 1
  end
  if count < shortest
    let shortest = count
  end
  if count > longest
    let longest = count
  end
  let k = k + 1
end
echo "count_errors = $&errors"
echo "count_min = $&shortest"
echo "count_max = $&longest"

* ---- spread of the lag, wrapped about the first ----------------------------------
let early = 0
let late = 0
let k = 2
while k < edges
  let offset = lag[k] - lag[1]
  if offset > period / 2
    let offset = offset - period
  end
  if offset < -period / 2
    let offset = offset + period
  end
  if offset < early
    let early = offset
  end
  if offset > late
    let late = offset
  end
  let k = k + 1
end
let spread_ps = (late - early) * 1e12
let lag_ps = lag[1] * 1e12
echo "div_delay_spread_ps = $&spread_ps"
echo "div_lag_ps = $&lag_ps"

* ---- divided clock shape and p timing ---------------------------------------------
let second = edge[1]
let third = edge[2]
let last = edge[edges - 1]
meas tran falling when v(out3)=0.6 fall=1 from=$&second
let high_ns = (falling - second) * 1e9
echo "divided_high_ns = $&high_ns"
meas tran p0_move when v(p0)=0.6 cross=1 from=$&second
meas tran p1_move when v(p1)=0.6 cross=1 from=$&third
let p_delay_ns = (max(p0_move - second, p1_move - third)) * 1e9
echo "p_delay_ns = $&p_delay_ns"

* ---- programming margins against the contract -------------------------------------
* Each bit is taken at the first clock edge of its cell that follows the rise of
* that cell's modin after a divided edge (p0 at the rise of mod1, as the CML cell
* samples on every tank edge). Margin is that lead less the contract.
let lead0 = 99
let lead1 = 99
let lead2 = 99
let lead3 = 99
let k = 1
while k < edges - 1
  let start = edge[k]
  meas tran open1 when v(mod1)=0.6 rise=1 from=$&start
  meas tran open2 when v(mod2)=0.6 rise=1 from=$&start
  meas tran take1 when v(clk1)=0.6 rise=1 from=$&open2
  meas tran open3 when v(mod3)=0.6 rise=1 from=$&start
  meas tran take2 when v(out1)=0.6 rise=1 from=$&open3
  meas tran take3 when v(out2)=0.6 rise=1 from=$&start
  if open1 - start < lead0
    let lead0 = open1 - start
  end
  if take1 - start < lead1
    let lead1 = take1 - start
  end
  if take2 - start < lead2
    let lead2 = take2 - start
  end
  if take3 - start < lead3
    let lead3 = take3 - start
  end
  let k = k + 1
end
let margin_p0_ns = (lead0 - contract) * 1e9
let margin_p1_ns = (lead1 - contract) * 1e9
let margin_p2_ns = (lead2 - contract) * 1e9
let margin_p3_ns = (lead3 - contract) * 1e9
echo "margin_p0_ns = $&margin_p0_ns"
echo "margin_p1_ns = $&margin_p1_ns"
echo "margin_p2_ns = $&margin_p2_ns"
echo "margin_p3_ns = $&margin_p3_ns"

* ---- chain current, bias and divider cells only --------------------------------------
meas tran chain_avg avg i(vchain) from=$&second to=$&last
let chain_ma = -chain_avg * 1e3
echo "chain_current_ma = $&chain_ma"
.endc
.end
