tb_bhv_outbuf: output buffer model against the cell on the tank swing
* ============================================================================
* tb_bhv_outbuf.sp        outbuf model against the cell at typical
* ============================================================================

* ---- model under its own name ------------------------------------------------
.subckt outbuf_bhv vdd vss inp inn outp outn ibias
.include $ROOT/models/bhv/outbuf.spice
x1 vdd vss inp inn outp outn ibias outbuf
.ends

.csparam vddc={vdd}
.options method=trap

vdd  vdd  0 {vdd}
vcell vcellsup 0 {vdd}
vbhv  vddm 0 {vdd}

* ---- bias cells, their buffer output only ------------------------------------
xbias  vdd 0 vdd 0 0 ibcp ibvco ibcml ibdtc ibias vmid bias
xbiasm vdd 0 vdd 0 0 ibcpm ibvcom ibcmlm ibdtcm ibiasm vmidm bias

* ---- tank, 1.2 V peak differential at a common mode of 0.8 V -----------------
vtp tankp 0 sin(0.8 0.6 4.5g) ac 1
vtn tankn 0 sin(0.8 -0.6 4.5g)
rtp tankp inp 100
rtn tankn inn 100
rtpm tankp inpm 100
rtnm tankn innm 100

* ---- buffers and the ADC clock inputs ----------------------------------------
xbuf  vcellsup 0 inp  inn  outp  outn  ibias  outbuf
xbufm vddm 0 inpm innm outpm outnm ibiasm outbuf_bhv
xlp  outp  0 cap_cmim w=11.5e-6 l=11.5e-6
xln  outn  0 cap_cmim w=11.5e-6 l=11.5e-6
xlpm outpm 0 cap_cmim w=11.5e-6 l=11.5e-6
xlnm outnm 0 cap_cmim w=11.5e-6 l=11.5e-6

.control
  tran 2p 7.2n 0
  let vh = vddc/2
  let vlo = 0.2*vddc
  let vhi = 0.8*vddc
  let vin = v(tankp) - v(tankn)
  meas tran tz when vin=0 rise=1 td=4n
  foreach side c m
    if $side = c
      set name = cell
      set p = outp
      set n = outn
      set source = vcell
    else
      set name = model
      set p = outpm
      set n = outnm
      set source = vbhv
    end
    meas tran tp1 when v($p)=vh rise=1 td=$&tz
    meas tran tpf when v($p)=vh fall=1 td=$&tp1
    meas tran tp2 when v($p)=vh rise=2 td=$&tz
    meas tran tp11 when v($p)=vh rise=11 td=$&tz
    meas tran tnf when v($n)=vh fall=1 td=$&tz
    meas tran t20 when v($p)=vlo rise=1 td=$&tz
    meas tran t80 when v($p)=vhi rise=1 td=$&t20
    meas tran t80f when v($p)=vhi fall=1 td=$&t80
    meas tran t20f when v($p)=vlo fall=1 td=$&t80f
    meas tran isup avg i($source) from=$&tp1 to=$&tp11
    let delay = (tp1 - tz)*1e12
    let duty = 100*(tpf - tp1)/(tp2 - tp1)
    let skew = (tnf - tp1)*1e12
    let rise = (t80 - t20)*1e12
    let fall = (t20f - t80f)*1e12
    let power = -isup*vddc*1e3
    echo "delay_ps_$name = $&delay"
    echo "duty_pct_$name = $&duty"
    echo "skew_ps_$name = $&skew"
    echo "rise_ps_$name = $&rise"
    echo "fall_ps_$name = $&fall"
    echo "power_mw_$name = $&power"
  end
.endc
.end
