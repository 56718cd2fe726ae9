* pi bench measurement with one output crossing missing

.param fvco=3e9 vdd=1.8
.param t0=3n tcode=5.5n tsettle=2.8n
.csparam t0={t0} tcode={tcode} tsettle={tsettle} fvco={fvco} vsupply={vdd}
.option method=trap

* SUPPLIES
vdd_div2 vdd_div2 0 {vdd}
vdd_pi vdd_pi 0 {vdd}
rload_div2 vdd_div2 0 1k
rload_pi vdd_pi 0 1k

* QUADRATURE AND OUTPUT
* Q leads I by a quarter cycle, and the output leads I by one code per code, so every code
* reads an error of zero. At code 13 the output stays high and never crosses zero.
bcode code 0 v = max(0, min(31, floor((time - {t0})/{tcode})))
bip ip 0 v = 0.9 + 0.2*sin(pi*{fvco}*time)
bin in 0 v = 0.9 - 0.2*sin(pi*{fvco}*time)
bqp qp 0 v = 0.9 + 0.2*cos(pi*{fvco}*time)
bqn qn 0 v = 0.9 - 0.2*cos(pi*{fvco}*time)
bout_p outp 0 v = 0.9 + 0.2*(abs(v(code) - 13) < 0.5 ? 1 : sin(pi*{fvco}*time + 2*pi*v(code)/32))
bout_n outn 0 v = 0.9 - 0.2*(abs(v(code) - 13) < 0.5 ? 1 : sin(pi*{fvco}*time + 2*pi*v(code)/32))

.tran 1p {t0+32*tcode} 0 6.5p

* MEASUREMENTS, AS IN benches/pi.sp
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
