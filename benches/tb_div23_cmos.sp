* tb_div23_cmos: CMOS 2/3 cell dividing by 3 at fclk
* ============================================================================
* tb_div23_cmos.sp        CMOS 2/3 cell, divide by 3 at fclk
* ============================================================================

.param fclk=3.3e9
.csparam fclk=3.3e9

* ---- supplies -----------------------------------------------------------------
vchain vdd  0 {vdd}
vgnd   vss  0 0

* ---- clock: pulse through 50 ohm into a kit inverter ----------------------------
vck ck_s 0 pulse(0 {vdd} 0 30p 30p {0.5/fclk-30p} {1/fclk})
rck ck_s ck_a 50
xck clk ck_a vdd vss sg13g2_inv_4

* ---- cell dividing by 3, next cell as its load ------------------------------------
xd2 vdd vss clk vdd vdd mod2 clk3 div23_cmos
xd3 vdd vss clk3 vss vdd mod3 clk4 div23_cmos

.options method=trap
.tran 2p 8n

.control
run
meas tran first when v(clk3)=0.6 rise=3
meas tran last  when v(clk3)=0.6 rise=7
let cmos_ratio = (last - first) * fclk / 4
echo "cmos_ratio = $&cmos_ratio"
.endc
.end
