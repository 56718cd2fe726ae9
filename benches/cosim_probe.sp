* d_cosim probe: the loop logic in Icarus between adc and dac bridges

.option method=trap

* SOURCES
* A 125 MHz reference through 200 ohm into 20 fF, and rst_n released between edges
vref ref_src 0 pulse(0 1.8 2n 30p 30p 3.97n 8n)
rref ref_src ref 200
cref ref 0 20f
vrst rst_n 0 pwl(0 0 21n 0 21.05n 1.8)
vrun run 0 pwl(0 0 21n 0 21.05n 1.8)
* fb rises 0.5 ns after each ref edge and falls 5.33 ns after it, as near lock
vfb fb 0 pulse(0 1.8 2.5n 30p 30p 4.8n 8n)

* LOGIC
aadc [ref rst_n run fb] [ref_d rst_n_d run_d fb_d] adc_in
.model adc_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* d_cosim lists a vector port MSB first (din = {ref_clk, rst_n, run, fb},
* dout = {count[9:0], sel, word_b, word_a}). The count is left unconnected here.
* Its outputs lag by 1 ns unless delay is given, so delay is set near a flop's clock-to-q.
* The top level loop_logic_pi holds m = 15 in PI mode (loop_logic_fallback for the fallback mode).
alogic [ref_d rst_n_d run_d fb_d]
+ [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+  sel_d bsi_d bsq_d bw7_d bw6_d bw5_d bw4_d bw3_d bw2_d bw1_d bw0_d
+  asi_d asq_d aw7_d aw6_d aw5_d aw4_d aw3_d aw2_d aw1_d aw0_d] logic_pi
.model logic_pi d_cosim simulation="ivlng" sim_args=["build/cosim_probe/loop_logic_pi.vvp"] delay=100p

adac [sel_d bsi_d bsq_d bw7_d bw6_d bw5_d bw4_d bw3_d bw2_d bw1_d bw0_d
+     asi_d asq_d aw7_d aw6_d aw5_d aw4_d aw3_d aw2_d aw1_d aw0_d]
+ [sel bsi bsq bw7 bw6 bw5 bw4 bw3 bw2 bw1 bw0
+  asi asq aw7 aw6 aw5 aw4 aw3 aw2 aw1 aw0] dac_out
.model dac_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p)

.control
set num_threads=1

* COMPILE
* Paths are relative to the project root, where the deck is run.
shell mkdir -p build/cosim_probe
shell iverilog -g2012 -Wall -o build/cosim_probe/loop_logic_pi.vvp -s loop_logic_pi benches/loop_logic.sv rtl/*.sv

* RUN
tran 10p 400n
linearize

* RETIME SAMPLES
* Each ref edge (2 ns + 8k ns) is followed 5.33 ns later by an fb fall, where
* the retime flops take word A while sel is high and word B while it is low.
* Note that nutmeg reads < and > as redirection, so gt and lt are used.
let samples = 49
let codes = vector(samples)
let invalid = 0
let k = 0
while k lt samples
  let t_ns = 7.33 + 8 * k
  let index = floor(t_ns * 100 + 0.5)  $ 10 ps grid after linearize
  let s = v(sel)[index] gt 0.9
  let si = s * (v(asi)[index] gt 0.9) + (1 - s) * (v(bsi)[index] gt 0.9)
  let sq = s * (v(asq)[index] gt 0.9) + (1 - s) * (v(bsq)[index] gt 0.9)
  let weight = 0
  let level = 0
  let bit = 0
  while bit lt 8
    let high = s * (v(aw$&bit)[index] gt 0.9) + (1 - s) * (v(bw$&bit)[index] gt 0.9)
    let weight = weight + high * 2^bit
    let level = level + high
    let bit = bit + 1
  end
  let odd = si + sq - 2 * si * sq
  let offset = odd * level + (1 - odd) * (8 - level)
  let code = 8 * (2 * sq + odd) + offset
  let codes[k] = code
  let invalid = invalid + (weight ne 2^level - 1) + (offset gt 7)
  echo t_ns = $&t_ns sel = $&s sign_i = $&si sign_q = $&sq weight = $&weight code = $&code
  let k = k + 1
end

* HALF STEPS
let halves = vector(samples)
let first = -1
let largest = 0
let k = 1
while k lt samples
  let halves[k] = codes[k] - codes[k - 1] + 32 * (codes[k] lt codes[k - 1])
  if (first lt 0) and (halves[k] gt 0)
    let first = k
  end
  if halves[k] gt largest
    let largest = halves[k]
  end
  let k = k + 1
end

* MEAN STEP OVER 16 UPDATES
let advance = 0
let k = first
while k lt first + 32
  let advance = advance + halves[k]
  let k = k + 1
end
let mean_step = advance / 16
let first_move_ns = 7.33 + 8 * first
let passed = (invalid eq 0) and (largest le 2) and (mean_step eq 3.75)
echo first_move_ns = $&first_move_ns
echo invalid_words = $&invalid
echo half_step_max_codes = $&largest
echo mean_step_codes = $&mean_step
echo probe_pass = $&passed
.endc
.end
