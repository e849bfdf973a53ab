tb_accumulator_cosim: accumulator in d_cosim between kit cells
* ============================================================================
* tb_accumulator_cosim.sp accumulator logic co-simulated with kit cells
* ============================================================================

* image, model line and compiled values, written by make -C tb cosim
.include $ROOT/build/accumulator/accumulator_cosim.model

.param period = 6.6667n
.param tclock = 20n
.csparam cs_ratio  = {cosim_ratio}
.csparam cs_gain   = {cosim_gain}
.csparam cs_preset = {cosim_preset}
.csparam cs_vdd    = {vdd}
.csparam cs_period = {period}

* ---- supply --------------------------------------------------------------------
Vdd vdd 0 {vdd}

* ---- divided clock and reset, 50 ohm into kit buffers --------------------------
Vclock clock_source 0 pulse(0 {vdd} {tclock} 50p 50p {period/2-50p} {period})
Rclock clock_source clock_in 50
Xclock clk clock_in vdd 0 sg13g2_buf_1

Vreset reset_source 0 pwl(0 0 8n 0 8.05n {vdd})
Rreset reset_source reset_in 50
Xreset rst_n reset_in vdd 0 sg13g2_buf_1

* ---- logic -------------------------------------------------------------------------
Ain [clk rst_n] [clk_d rst_n_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* d_cosim maps the first node of a list to the vector's top bit
Alogic [rst_n_d clk_d]
+ [c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d p3_d p2_d p1_d p0_d] accumulator_cosim

Aout [p0_d p1_d p2_d p3_d c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d c8_d]
+ [p0_a p1_a p2_a p3_a c0_a c1_a c2_a c3_a c4_a c5_a c6_a c7_a c8_a] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=30p t_fall=30p

* ---- output buffers, each loaded by a kit inverter ----------------------------------
Xbp0 p0 p0_a vdd 0 sg13g2_buf_1
Xbp1 p1 p1_a vdd 0 sg13g2_buf_1
Xbp2 p2 p2_a vdd 0 sg13g2_buf_1
Xbp3 p3 p3_a vdd 0 sg13g2_buf_1
Xbc0 c0 c0_a vdd 0 sg13g2_buf_1
Xbc1 c1 c1_a vdd 0 sg13g2_buf_1
Xbc2 c2 c2_a vdd 0 sg13g2_buf_1
Xbc3 c3 c3_a vdd 0 sg13g2_buf_1
Xbc4 c4 c4_a vdd 0 sg13g2_buf_1
Xbc5 c5 c5_a vdd 0 sg13g2_buf_1
Xbc6 c6 c6_a vdd 0 sg13g2_buf_1
Xbc7 c7 c7_a vdd 0 sg13g2_buf_1
Xbc8 c8 c8_a vdd 0 sg13g2_buf_1

Xlp0 p0_load p0 vdd 0 sg13g2_inv_1
Xlp1 p1_load p1 vdd 0 sg13g2_inv_1
Xlp2 p2_load p2 vdd 0 sg13g2_inv_1
Xlp3 p3_load p3 vdd 0 sg13g2_inv_1
Xlc0 c0_load c0 vdd 0 sg13g2_inv_1
Xlc1 c1_load c1 vdd 0 sg13g2_inv_1
Xlc2 c2_load c2 vdd 0 sg13g2_inv_1
Xlc3 c3_load c3 vdd 0 sg13g2_inv_1
Xlc4 c4_load c4 vdd 0 sg13g2_inv_1
Xlc5 c5_load c5 vdd 0 sg13g2_inv_1
Xlc6 c6_load c6 vdd 0 sg13g2_inv_1
Xlc7 c7_load c7 vdd 0 sg13g2_inv_1
Xlc8 c8_load c8 vdd 0 sg13g2_inv_1

.options method=trap

* ============================================================================
* run and check
* ============================================================================
.control
tran 10p 80n

let vth    = cs_vdd / 2
let nint   = floor(cs_ratio / 65536)
let frac   = cs_ratio - 65536 * nint
let acc    = cs_preset
let pwant  = nint - 16
let errors = 0
let edges  = 8
let k      = 1

while k le edges
  * outputs for edge k hold from clock edge k-1 until clock edge k
  let tclock = -1
  if k = 1
    meas tran tclock when v(clk)=$&vth rise=1
    let tsample = tclock - 2n
  else
    let previous = k - 1
    meas tran tclock when v(clk)=$&vth rise=$&previous
    let tsample = tclock + cs_period / 2
  end
  if tclock lt 0
    let errors = errors + 1
    echo "edge $&k: no clock edge"
  end

  * read the buffered bits
  let pgot   = 0
  let weight = 1
  foreach node p0 p1 p2 p3
    let level = -1
    meas tran level find v($node) at=$&tsample
    if (level lt 0) | ((level gt 0.2 * cs_vdd) & (level lt 0.8 * cs_vdd))
      let errors = errors + 1
      echo "edge $&k: $node at $&level V"
    end
    let pgot   = pgot + weight * (level gt vth)
    let weight = 2 * weight
  end
  let cgot   = 0
  let weight = 1
  foreach node c0 c1 c2 c3 c4 c5 c6 c7 c8
    let level = -1
    meas tran level find v($node) at=$&tsample
    if (level lt 0) | ((level gt 0.2 * cs_vdd) & (level lt 0.8 * cs_vdd))
      let errors = errors + 1
      echo "edge $&k: $node at $&level V"
    end
    let cgot   = cgot + weight * (level gt vth)
    let weight = 2 * weight
  end

  * expected values, from the same integers as the logic
  let cwant = floor((cs_gain * acc + 2097152) / 4194304)
  if cwant gt 511
    let cwant = 511
  end
  if (pgot ne pwant) | (cgot ne cwant)
    let errors = errors + 1
  end
  echo "edge $&k  p $&pgot (expected $&pwant)  code $&cgot (expected $&cwant)  residue $&acc"

  let acc   = acc + frac
  let carry = floor(acc / 65536)
  let acc   = acc - 65536 * carry
  let pwant = nint + carry - 16
  let k = k + 1
end
echo "cosim_errors = $&errors"
.endc

.end
