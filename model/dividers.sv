// Feedback path: CML /2, interpolator code-to-phase table, retime flops and the /12.
`timescale 1s/1fs

module dividers_model (
  input  logic       rst_div,
  input  logic       sel,
  input  logic [9:0] word_a,          // {sign_i, sign_q, weight[7:0]}, taken while sel is high
  input  logic [9:0] word_b,          // taken while sel is low
  input  logic       running,         // the VCO oscillates
  input  int         reached,
  input  real        phase_reached,
  output logic       waiting,
  output logic       align,
  output real        phase_target,    // VCO cycles
  output int         request,
  output logic       fb
);

  model_parameters parameters ();

  localparam int  FB_HIGH        = 8;            // PI cycles of 12, two of three last-stage cycles
  localparam real RELEASE_LEAD_S = 0.1 / 1.5e9;

  real  phase_table [0:31];           // interpolator output phase of each code, in codes
  real  latency_s;                    // from a PI output edge to the fb edge
  int   code;                         // unwrapped: one count per code advanced, applied at the PI
  int   caught;                       // unwrapped code caught on the last fb fall
  real  pi_edge;                      // PI output edge count of the latest fb rise
  logic started;                      // a first rise has been found since release
  int   transition;                   // 2 k + level of the latest fb transition
  int   first_valid;
  int   fb_due;
  real  cycles_last;                  // VCO phase at the previous rise
  real  code_phase_last;
  logic ready = 1'b0;

  // TABLE
  initial begin
    string file, line, extra;
    int    fd, fields, c;
    int    seen [0:31];
    real   p;

    // div12_latency_s runs from a release 0.1 PI cycle ahead of an input edge to the first
    // fb rise, so that lead is taken off to leave the delay from a PI edge.
    latency_s = parameters.value("div12_latency_s") - RELEASE_LEAD_S;
    if (!(latency_s >= 0.0 && latency_s < 2.6e-9))
      $fatal(1, "dividers_model: div12_latency_s gives %g s from a PI edge to fb", latency_s);
    file = parameters.table_file("pi_table");
    fd   = parameters.open(file);
    for (int k = 0; k < 32; k++) seen[k] = 0;
    while ($fgets(line, fd)) begin
      line   = parameters.strip(line);
      fields = $sscanf(line, "%d %f %s", c, p, extra);
      if (fields <= 0) continue;
      if (fields != 2 || c < 0 || c > 31 || !(p > -8.0 && p < 40.0))
        $fatal(1, "dividers_model: %s: bad line '%s'", file, line);
      phase_table[c] = p;
      seen[c]++;
    end
    $fclose(fd);
    for (int k = 0; k < 32; k++)
      if (seen[k] != 1)
        $fatal(1, "dividers_model: %s: code %0d given %0d times", file, k, seen[k]);

    // The retime flops are taken to power up holding code 0, the logic's reset word.
    code        = 0;
    caught      = 0;
    fb          = 1'b0;
    waiting     = 1'b0;
    align       = 1'b0;
    request     = 0;
    started     = 1'b0;
    transition  = 0;
    first_valid = 1;
    ready       = 1'b1;
  end

  // CODE TO PHASE
  function automatic real code_phase(input int unwrapped);
    int wraps;
    wraps = (unwrapped >= 0) ? unwrapped / 32 : -((31 - unwrapped) / 32);
    return 32.0 * wraps + phase_table[unwrapped - 32 * wraps];
  endfunction

  // The PI output edge n falls where phi / 2 + P / 32 = n, with phi the VCO phase in
  // cycles and P the code phase, so an advance of 32 codes gains one /12 count.
  task automatic wait_for_edge(input real n);
    phase_target = 2.0 * (n - code_phase(code) / 32.0);
    align        = 1'b0;
    waiting      = 1'b1;
    request++;
  endtask

  task automatic wait_for_any_edge();
    phase_target = -code_phase(code) / 16.0;
    align        = 1'b1;
    waiting      = 1'b1;
    request++;
  endtask

  // RETIME FLOPS
  function automatic int decode(input logic [9:0] word);
    logic sign_i, sign_q, odd;
    int   level, offset;
    sign_i = word[9];
    sign_q = word[8];
    level  = 0;
    for (int i = 0; i < 8; i++) level += word[i];
    for (int i = 0; i < 7; i++)
      assert (word[i] || !word[i+1])
        else $error("dividers_model: weight %b is not a thermometer code", word[7:0]);
    odd    = sign_i ^ sign_q;
    offset = odd ? level : 8 - level;
    assert (offset < 8) else $error("dividers_model: word %b has no code", word);
    return 16 * sign_q + 8 * odd + (offset % 8);
  endfunction

  // A word is caught on the fb fall and applied on the next fb rise, so a step has a
  // whole fb period to land.
  task automatic catch_word();
    int step;
    step = (decode(sel ? word_a : word_b) - caught) & 31;
    if (step > 16) step = step - 32;
    assert (step >= 0 && step <= 8)
      else $error("dividers_model: a step of %0d codes was loaded at once", step);
    caught = caught + step;
  endtask

  task automatic apply_word();
    code = caught;
  endtask

  // RESET AND RELEASE
  always @(posedge rst_div) begin
    wait (ready);
    first_valid = 2 * (transition / 2 + 2) + 1;
    waiting     = 1'b0;
    started     = 1'b0;
    if (fb) begin
      fb = 1'b0;
      catch_word();
    end
  end

  always @(negedge rst_div) begin
    wait (ready);
    if (running) wait_for_any_edge();
  end

  always @(posedge running)
    if (!rst_div && !started && !waiting) wait_for_any_edge();

  // EDGES
  always @(reached)
    if (waiting && reached == request && !rst_div) begin
      waiting = 1'b0;
      if (!started) begin
        pi_edge    = $floor(phase_reached / 2.0 + code_phase(code) / 32.0 + 0.5);
        started    = 1'b1;
        transition = first_valid - 1;
      end
      transition = transition + 1;
      fb_due <= #(latency_s) transition;
    end

  always @(fb_due)
    if (fb_due >= first_valid && fb_due == transition && !rst_div) begin
      fb = fb_due % 2;
      if (fb) begin
        check_count();
        apply_word();
        wait_for_edge(pi_edge + FB_HIGH);
      end else begin
        catch_word();
        pi_edge = pi_edge + 12;
        wait_for_edge(pi_edge);
      end
    end

  // CYCLE COUNT
  // Every fb period holds 24 VCO cycles less a sixteenth of the code phase advanced in it.
  task automatic check_count();
    real expected;
    if (fb_due > first_valid) begin
      expected = 24.0 - (code_phase(code) - code_phase_last) / 16.0;
      assert (phase_reached - cycles_last - expected < 1e-3 && phase_reached - cycles_last - expected > -1e-3)
        else $error("dividers_model: %.4f VCO cycles in an fb period, expected %.4f",
                    phase_reached - cycles_last, expected);
    end
    cycles_last     = phase_reached;
    code_phase_last = code_phase(code);
  endtask

endmodule
