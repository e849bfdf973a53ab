pump_dc: DC currents of the pump's copy at vmid, up alone and dn alone
* ============================================================================
* pump_dc.sp              pump DC currents at vmid
* ============================================================================

.options method=trap

* ---- supplies and bias ------------------------------------------------------
vsup     vdd       0   {vdd}
vgnd     vss       0   0
xtiehi   hi        vdd vss sg13g2_tiehi
xtielo   lo        vdd vss sg13g2_tielo
xbiasdc  vdd vss hi lo lo ibias_dc c_vco c_cml c_dtc c_buf vmid_dc bias
xcvco    c_vco c_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xccml    c_cml c_cml vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xcdtc    c_dtc c_dtc vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xcbuf    c_buf c_buf vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1

* ---- pump with static up and dn ---------------------------------------------
* Up and dn come from static sources through kit gates, and the output sits
* on a source set to vmid. The copy has its own deck, because in the cycle
* run its devices were evaluated at every 5 ps step for nothing.
vdcup    dcup_src  0   0
vdcdn    dcdn_src  0   0
rdcup    dcup_src  dcup_in 50
rdcdn    dcdn_src  dcdn_in 50
xdcup    dcup      dcup_in vdd vss sg13g2_buf_1
xdcupb   dcupb     dcup_in vdd vss sg13g2_inv_1
xdcdn    dcdn      dcdn_in vdd vss sg13g2_buf_1
xdcdnb   dcdnb     dcdn_in vdd vss sg13g2_inv_1
xcpdc    vdd vss ibias_dc hi lo lo lo vmid_dc dcup dcupb dcdn dcdnb dcout cp
vdcout   dcout     0   0.575

.control
set num_threads=1
set numdgt=12

* ---- DC currents at vmid, up alone and dn alone -----------------------------
op
let vm = v(vmid_dc)
let high = v(vdd)
set vm = "$&vm"
set high = "$&high"
alter vdcout dc = $vm
alter vdcup dc = $high
op
let current = i(vdcout)
set up_dc = "$&current"
alter vdcup dc = 0
alter vdcdn dc = $high
op
let current = -i(vdcout)
set dn_dc = "$&current"
let up_dc_ua = $up_dc*1e6
let dn_dc_ua = $dn_dc*1e6
echo "vmid_v = $vm"
echo "up_dc_ua = $&up_dc_ua"
echo "dn_dc_ua = $&dn_dc_ua"
echo "up_dc_a $up_dc" > pump_dc.txt
echo "dn_dc_a $dn_dc" >> pump_dc.txt
rusage totcputime
.endc
.end
