* ============================================================================
* chargeramp.spice        loop top level above the cells
* ============================================================================

* ---- detector, pump, filter, DTC, bang-bang flop and bias ---------------------------
* The reference enters through a kit buffer, as it would from the pad ring.
.subckt chargeramp_core vdd vss ref_in div vctrl ibias_vco ibias_cml ibias_buf
+ en vstep1 vstep0 hold trim2 trim1 trim0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0
+ btrim5 btrim4 btrim3 btrim2 btrim1 btrim0 bbq dtcout
xrefbuf   ref ref_in vdd vss sg13g2_buf_4
xbias     vdd vss en vstep1 vstep0 ibias_cp ibias_vco ibias_cml ibias_dtc ibias_buf vmid bias
xdtc      vdd vss div code8 code7 code6 code5 code4 code3 code2 code1 code0 dtcout ibias_dtc dtc
xpfd      vdd vss ref dtcout up upb dn dnb pfd
xcp       vdd vss ibias_cp trim2 trim1 trim0 hold vmid up upb dn dnb vctrl cp
xlpf      vctrl vss lpf
xbbpd     vdd vss dtcout ref btrim5 btrim4 btrim3 btrim2 btrim1 btrim0 bbq bbpd
.ends chargeramp_core

* ---- oscillator, dividers and output buffer ---------------------------------------
* The divided clock is the last CMOS cell's output, buffered once before the DTC.
.subckt chargeramp_rf vdd vss tankp tankn ct vctrl ibias_vco ibias_cml ibias_buf
+ band4 band3 band2 band1 band0 p3 p2 p1 p0 div outp outn
xvco      vdd vss tankp tankn ct ibias_vco vctrl band4 band3 band2 band1 band0 vco
xpre      vdd vss tankp tankn p0 mod1 mod0 prep pren ibias_cml div23_cml
xconv     vdd vss prep pren clk1 cml2cmos
xdiv1     vdd vss clk1 p1 mod2 mod1 out1 div23_cmos
xdiv2     vdd vss out1 p2 mod3 mod2 out2 div23_cmos
xdiv3     vdd vss out2 p3 vdd mod3 out3 div23_cmos
xdivbuf   div out3 vdd vss sg13g2_buf_2
xoutbuf   vdd vss tankp tankn outp outn ibias_buf outbuf
.ends chargeramp_rf
