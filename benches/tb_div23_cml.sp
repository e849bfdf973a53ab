* tb_div23_cml: prescaler toggle at fin, input capacitance
* ============================================================================
* tb_div23_cml.sp         prescaler, converter and first CMOS cell at fin
* ============================================================================

.param fin=5.5e9
.csparam fin=5.5e9

* ---- supplies -----------------------------------------------------------------
vchain vdd  0 {vdd}
vgnd   vss  0 0

* ---- tank: 1.0 V peak differential at 0.8 V through 100 ohm -----------------
vtp src_p 0 dc 0.8 ac 1 sin(0.8  0.5 {fin})
vtn src_n 0 dc 0.8 sin(0.8 -0.5 {fin})
rtp src_p tank_s 100
vprobe tank_s tankp 0
rtn src_n tankn 100
iib vdd ibias 50u

* ---- prescaler dividing by 2, first CMOS cell as its load ---------------------
xcml vdd vss tankp tankn vss vss mod1 cml_p cml_n ibias div23_cml
xc2c vdd vss cml_p cml_n clk2 cml2cmos
xd2  vdd vss clk2 vss vdd mod2 clk3 div23_cmos
xl3  clk3_load clk3 vdd vss sg13g2_inv_1

.options method=trap
.tran 2p 8n

.control
run

* ---- ratio of input to prescaler cycles ------------------------------------------
meas tran first when v(clk2)=0.6 rise=4
meas tran last  when v(clk2)=0.6 rise=9
let cml_ratio = (last - first) * fin / 5
echo "cml_ratio = $&cml_ratio"
meas tran first3 when v(clk3)=0.6 rise=3
meas tran last3  when v(clk3)=0.6 rise=5
let cmos_ratio = (last3 - first3) * fin / 2
echo "cmos_ratio = $&cmos_ratio"
meas tran up4 when v(clk2)=0.6 rise=5
meas tran down4 when v(clk2)=0.6 fall=1 from=$&up4
let clk2_duty_pct = (down4 - up4) * fin / 2 * 100
echo "clk2_duty_pct = $&clk2_duty_pct"

* ---- input capacitance, one side, at the operating point ------------------------
ac lin 1 4.5g 4.5g
let cin_ff = imag(i(vprobe) / v(tankp)) / (2 * pi * 4.5e9) * 1e15
print cin_ff
let cin = cin_ff
echo "cin_ff = $&cin"
.endc
.end
