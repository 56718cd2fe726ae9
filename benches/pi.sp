* pi: interpolator linearity over 32 codes, driven by div2 at 3 GHz

.param fvco=3e9 avco=0.3 rvco=100
.param t0=3n tcode=5.5n tedge=30p tsettle=2.8n
.csparam t0={t0} tcode={tcode} tsettle={tsettle} fvco={fvco} vsupply={vdd}
.option method=trap
* KLU gave the default solver's figures at every corner and sample, in a fifth less CPU.
.option klu

* SUPPLIES
vdd_div2 vdd_div2 0 {vdd}
vdd_pi vdd_pi 0 {vdd}
vdd_conv vdd_conv 0 {vdd}
vdd_ctl vdd_ctl 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
ren vdd_ctl en 1k
ren_bias vdd_bias en_bias 1k

* VCO STAND-IN
vvco_p vco_src_p 0 sin({vdd/2} {avco} {fvco} 0 0 0)
vvco_n vco_src_n 0 sin({vdd/2} {avco} {fvco} 0 0 180)
rvco_p vco_src_p vcop {rvco}
rvco_n vco_src_n vcon {rvco}

* BIAS
xbias en_bias 0 0 0 ibias_vco ibias_div2 ibias_pi ibias_out iref_cp vpreset vref_lo vref_hi vdd_bias 0 bias

* VCO, buffer and pump inputs
xload_vco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1
xload_out ibias_out ibias_out 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1
xload_cp iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1

* CODE SEQUENCE
* Codes 0 to 31 in order, one every tcode, starting at t0.
vdrv_sign_i drv_sign_i 0 pwl(0 0 {t0+8*tcode} 0 {t0+8*tcode+tedge} {vdd} {t0+24*tcode} {vdd} {t0+24*tcode+tedge} 0)
rdrv_sign_i drv_sign_i sign_i 1k
vdrv_sign_q drv_sign_q 0 pwl(0 0 {t0+16*tcode} 0 {t0+16*tcode+tedge} {vdd})
rdrv_sign_q drv_sign_q sign_q 1k
vdrv_weight7 drv_weight7 0 pwl(0 {vdd} {t0+1*tcode} {vdd} {t0+1*tcode+tedge} 0 {t0+16*tcode} 0 {t0+16*tcode+tedge} {vdd} {t0+17*tcode} {vdd} {t0+17*tcode+tedge} 0)
rdrv_weight7 drv_weight7 weight7 1k
vdrv_weight6 drv_weight6 0 pwl(0 {vdd} {t0+2*tcode} {vdd} {t0+2*tcode+tedge} 0 {t0+15*tcode} 0 {t0+15*tcode+tedge} {vdd} {t0+18*tcode} {vdd} {t0+18*tcode+tedge} 0 {t0+31*tcode} 0 {t0+31*tcode+tedge} {vdd})
rdrv_weight6 drv_weight6 weight6 1k
vdrv_weight5 drv_weight5 0 pwl(0 {vdd} {t0+3*tcode} {vdd} {t0+3*tcode+tedge} 0 {t0+14*tcode} 0 {t0+14*tcode+tedge} {vdd} {t0+19*tcode} {vdd} {t0+19*tcode+tedge} 0 {t0+30*tcode} 0 {t0+30*tcode+tedge} {vdd})
rdrv_weight5 drv_weight5 weight5 1k
vdrv_weight4 drv_weight4 0 pwl(0 {vdd} {t0+4*tcode} {vdd} {t0+4*tcode+tedge} 0 {t0+13*tcode} 0 {t0+13*tcode+tedge} {vdd} {t0+20*tcode} {vdd} {t0+20*tcode+tedge} 0 {t0+29*tcode} 0 {t0+29*tcode+tedge} {vdd})
rdrv_weight4 drv_weight4 weight4 1k
vdrv_weight3 drv_weight3 0 pwl(0 {vdd} {t0+5*tcode} {vdd} {t0+5*tcode+tedge} 0 {t0+12*tcode} 0 {t0+12*tcode+tedge} {vdd} {t0+21*tcode} {vdd} {t0+21*tcode+tedge} 0 {t0+28*tcode} 0 {t0+28*tcode+tedge} {vdd})
rdrv_weight3 drv_weight3 weight3 1k
vdrv_weight2 drv_weight2 0 pwl(0 {vdd} {t0+6*tcode} {vdd} {t0+6*tcode+tedge} 0 {t0+11*tcode} 0 {t0+11*tcode+tedge} {vdd} {t0+22*tcode} {vdd} {t0+22*tcode+tedge} 0 {t0+27*tcode} 0 {t0+27*tcode+tedge} {vdd})
rdrv_weight2 drv_weight2 weight2 1k
vdrv_weight1 drv_weight1 0 pwl(0 {vdd} {t0+7*tcode} {vdd} {t0+7*tcode+tedge} 0 {t0+10*tcode} 0 {t0+10*tcode+tedge} {vdd} {t0+23*tcode} {vdd} {t0+23*tcode+tedge} 0 {t0+26*tcode} 0 {t0+26*tcode+tedge} {vdd})
rdrv_weight1 drv_weight1 weight1 1k
vdrv_weight0 drv_weight0 0 pwl(0 {vdd} {t0+8*tcode} {vdd} {t0+8*tcode+tedge} 0 {t0+9*tcode} 0 {t0+9*tcode+tedge} {vdd} {t0+24*tcode} {vdd} {t0+24*tcode+tedge} 0 {t0+25*tcode} 0 {t0+25*tcode+tedge} {vdd})
rdrv_weight0 drv_weight0 weight0 1k

* DEVICES
xdiv2 vcop vcon ip in qp qn ibias_div2 en vdd_div2 0 div2
xpi ip in qp qn sign_i sign_q weight7 weight6 weight5 weight4 weight3 weight2 weight1 weight0 outp outn ibias_pi vdd_pi 0 pi

xconv outp outn conv_out en vdd_conv 0 cml2cmos
* tspc_div2 clock input
cload conv_out 0 8f

* The divider ring has a balanced DC solution. A short current pulse starts it without leaving charge on
* the interpolator's coupling capacitors.
ikick 0 ip pulse(0 200u 10p 10p 10p 100p)

.tran 1p {t0+32*tcode} 0 6.5p

* MEASUREMENTS
.control
set num_threads=1
run

let v_i = v(ip) - v(in)
let v_q = v(qp) - v(qn)
let v_out = v(outp) - v(outn)
let period = 2/fvco
let unit = period/32
let cycles = 3
let phase = vector(32)*0
let iq_lag = vector(32)*0
let swing = vector(32)*0
let missing = 0

* phase of outp - outn against ip - in, per code
let k = 0
while k < 32
  let tbegin = t0 + k*tcode + tsettle
  let m = 1
  while m <= cycles
    * A failed meas keeps its old value and an open-ended one finds a later code's
    * crossing, so each result is cleared first and must come within one cycle of its
    * own. One spare cycle allows for a crossing that falls on td, which meas skips.
    let t_i = -1
    let t_q = -1
    let t_out = -1
    meas tran t_i when v_i=0 rise=$&m td=$&tbegin
    meas tran t_q when v_q=0 rise=$&m td=$&tbegin
    meas tran t_out when v_out=0 rise=$&m td=$&tbegin
    let t_limit = tbegin + (m + 1)*period
    if t_i < tbegin or t_q < tbegin or t_out < tbegin or t_i > t_limit or t_q > t_limit or t_out > t_limit
      echo missing crossing at code $&k cycle $&m
      let missing = missing + 1
    end
    let delay = t_out - t_i
    let lag = t_i - t_q
    if m eq 1
      let first = delay - period*floor(delay/period)
    end
    let delay = delay - period*floor((delay - first)/period + 0.5)
    let lag = lag - period*floor(lag/period)
    let phase[k] = phase[k] + delay/(cycles*unit)
    let iq_lag[k] = iq_lag[k] + lag/cycles
    let m = m + 1
  end
  let tend = tbegin + cycles*period
  let out_pp = -1
  meas tran out_pp pp v_out from=$&tbegin to=$&tend
  if out_pp < 0
    let missing = missing + 1
  end
  let swing[k] = out_pp
  let k = k + 1
end

* INL against one code per code, with the mean offset removed
let codes = vector(32)
let error = phase + codes
let error = error - 32*floor((error - error[0])/32 + 0.5)
let error = error - mean(error)
let inl_codes = vecmax(abs(error))

* steps, 31 to 0 included
let step = vector(32)*0
let k = 0
while k < 32
  let next = (k + 1) - 32*floor((k + 1)/32)
  let step[k] = phase[k] - phase[next]
  let k = k + 1
end
let step = step - 32*floor((step + 16)/32)
let step_min_codes = vecmin(step)

let k = 0
while k < 32
  let show_phase = phase[k]
  let show_error = error[k]
  let show_step = step[k]
  let show_iq = 360*(iq_lag[k] - period/4)/period
  let show_swing = swing[k]
  echo code $&k phase $&show_phase error $&show_error step $&show_step iq $&show_iq swing $&show_swing
  let k = k + 1
end

let swing_min_mvppd = 1e3*vecmin(swing)

* divider quadrature
let iq_error_deg = 360*(mean(iq_lag) - period/4)/period

* power
let tstop = t0 + 32*tcode
meas tran i_div2 avg i(vdd_div2) from=$&t0 to=$&tstop
meas tran i_pi avg i(vdd_pi) from=$&t0 to=$&tstop
let div2_power_mw = -i_div2*vsupply*1e3
let pi_power_mw = -i_pi*vsupply*1e3

print div2_power_mw
print pi_power_mw
if missing > 0
  echo pi bench: $&missing measures found no crossing and no linearity figure is printed
else
  print inl_codes
  print step_min_codes
  print iq_error_deg
  print swing_min_mvppd
end
.endc
.end
