`timescale 1ns / 1ps

module sokel_search_tb;

  localparam real CLOCK_HZ = 100.0e3;
  localparam real HALF_PERIOD_NS = 5000.0;
  localparam logic [5:0] REF_FINE = 6'd48;
  localparam logic [8:0] FIRST_CODE = {3'b100, REF_FINE};
  localparam int SEARCH_CYCLES = 172;
  localparam int SYNC_STAGES = 2;
  localparam int TIMEOUT_CYCLES = 400;

  // filter stand-in
  // k of 1.68 at fine code 0 and a current ratio of 85/22 give k near 5 at
  // REF_FINE, and F_NOM puts 100 kHz between ctrim 3 and 4 there
  localparam real K0 = 1.68;
  localparam real DAC_SPAN = 63.0 / 22.0;
  localparam real CAP_STEP = 1.0 / 12.0;
  localparam real F_NOM = 129.2e3;

  // one vote in eight is flipped: a single sample would often be wrong,
  // a majority of 9 in 16 almost never
  localparam logic [15:0] SEED = 16'hACE1;
  localparam int FLIP_BELOW = 32;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dec = 1'b0;
  logic       trim_load = 1'b0;
  logic [8:0] trim_in = '0;
  logic [8:0] code;
  logic       done;
  logic       en;

  real        rc_factor = 1.0;
  real        k_factor = 1.0;
  logic [15:0] lfsr = SEED;
  int         failures = 0;
  int         flipped_votes = 0;
  int         total_votes = 0;

  sokel_search #(.REF_FINE(REF_FINE)) dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .dec       (dec),
    .trim_load (trim_load),
    .trim_in   (trim_in),
    .code      (code),
    .done      (done),
    .en        (en)
  );

  // the clock stops at the end so that the run ends without a $finish banner
  logic running = 1'b1;

  initial
    while (running)
      #(HALF_PERIOD_NS) clk = ~clk;

  function automatic real x_of(input real k);
    return k / (1.0 + k);
  endfunction

  function automatic real f0_of(input logic [8:0] c);
    real k;
    real k_ref;
    k = K0 * k_factor * (1.0 + DAC_SPAN * real'(c[5:0]) / 63.0);
    k_ref = K0 * (1.0 + DAC_SPAN * real'(REF_FINE) / 63.0);
    return F_NOM * x_of(k) / x_of(k_ref) / (1.0 + CAP_STEP * real'(c[8:6])) / rc_factor;
  endfunction

  function automatic logic [15:0] lfsr_next(input logic [15:0] state);
    logic [15:0] s;
    s = state;
    for (int i = 0; i < 8; i++)
      s = s[0] ? (s >> 1) ^ 16'hB400 : s >> 1;
    return s;
  endfunction

  wire flip = lfsr[7:0] < 8'(FLIP_BELOW);

  // vote patterns for the directed search
  // settle cycles carry the value that would tip a window shifted by one cycle
  logic        directed = 1'b0;
  int          directed_edges = 0;
  logic [15:0] pattern_votes[9] = '{16'h00FF, 16'hFF00, 16'h01FF, 16'hFF80, 16'h01FF,
                                    16'hAAAA, 16'h0000, 16'hFFFF, 16'h5B5A};
  logic        pattern_settle[9] = '{1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1};

  function automatic logic directed_dec(input int edge_index);
    int decision;
    int slot;
    decision = (edge_index - 10) / 18;
    slot = (edge_index - 10) % 18;
    if (edge_index < 10 || decision > 8)
      return 1'b0;
    if (slot < 2)
      return pattern_settle[decision];
    return pattern_votes[decision][slot - 2];
  endfunction

  function automatic logic [8:0] directed_code();
    logic [8:0] c;
    c = FIRST_CODE;
    for (int b = 8; b >= 0; b--) begin
      logic above;
      above = $countones(pattern_votes[8 - b]) >= 9;
      if (b >= 6) begin
        c[b] = above;
        if (b == 6)
          c[5:0] = 6'b10_0000;
        else
          c[b-1] = 1'b1;
      end else begin
        c[b] = ~above;
        if (b > 0)
          c[b-1] = 1'b1;
      end
    end
    return c;
  endfunction

  // comparator stand-in
  // decides on the rising edge and holds until the next one
  always @(posedge clk) begin
    lfsr <= lfsr_next(lfsr);
    if (en) begin
      total_votes++;
      if (flip)
        flipped_votes++;
    end
    if (directed) begin
      directed_edges++;
      dec <= directed_dec(directed_edges);
    end else begin
      dec <= (f0_of(code) > CLOCK_HZ) ^ flip;
    end
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s (rc %0.2f, k %0.2f, code %03h, done %b, en %b, t %0t)",
             what, rc_factor, k_factor, code, done, en, $time);
  endtask

  task automatic off_edge();
    @(negedge clk);
    #1234;
  endtask

  // noise-free search for reference
  function automatic logic [8:0] reference_code();
    logic [8:0] c;
    c = FIRST_CODE;
    for (int b = 8; b >= 0; b--) begin
      logic above;
      above = f0_of(c) > CLOCK_HZ;
      if (b >= 6) begin
        c[b] = above;
        if (b == 6)
          c[5:0] = 6'b10_0000;
        else
          c[b-1] = 1'b1;
      end else begin
        c[b] = ~above;
        if (b > 0)
          c[b-1] = 1'b1;
      end
    end
    return c;
  endfunction

  task automatic check_code(input logic [8:0] found);
    real best_error;
    real error;
    real step;
    logic [8:0] best;
    best_error = 1.0e12;
    best = '0;
    for (int c = 0; c < 512; c++) begin
      error = f0_of(9'(c)) - CLOCK_HZ;
      if (error < 0.0)
        error = -error;
      if (error < best_error) begin
        best_error = error;
        best = 9'(c);
      end
    end
    error = f0_of(found) - CLOCK_HZ;
    if (error < 0.0)
      error = -error;
    step = 0.0;
    if (found[5:0] != 6'd63)
      step = f0_of(found + 9'd1) - f0_of(found);
    if (found[5:0] != 6'd0 && f0_of(found) - f0_of(found - 9'd1) > step)
      step = f0_of(found) - f0_of(found - 9'd1);
    $display("search rc %0.2f k %0.2f: code %03b_%06b f0 %0.0f Hz, best %03b_%06b f0 %0.0f Hz, noise-free %03h",
             rc_factor, k_factor, found[8:6], found[5:0], f0_of(found),
             best[8:6], best[5:0], f0_of(best), reference_code());
    if (error > best_error + step + 1.0e-6)
      fail("code more than one LSB from the best code");
    if (found !== reference_code())
      fail("code differs from the noise-free search");
  endtask

  // count rising edges until done, checking en on the way
  task automatic wait_done(input int first_en_cycle, output int cycles);
    int en_errors;
    cycles = 0;
    en_errors = 0;
    while (!done && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk);
      #1;
      cycles++;
      if (!done && en !== (cycles >= first_en_cycle))
        en_errors++;
    end
    if (en_errors != 0)
      fail($sformatf("en wrong in %0d cycles of the search", en_errors));
    if (cycles != SEARCH_CYCLES)
      fail($sformatf("done after %0d cycles", cycles));
  endtask

  task automatic check_after_done(input logic [8:0] found, input int cycles);
    int errors;
    errors = 0;
    repeat (cycles) begin
      @(posedge clk);
      #1;
      if (done !== 1'b1 || en !== 1'b0 || code !== found)
        errors++;
    end
    if (errors != 0)
      fail($sformatf("code, done or en moved in %0d cycles after done", errors));
  endtask

  task automatic reset_pulse();
    off_edge();
    rst_n = 1'b0;
    #1;
    if (code !== FIRST_CODE || done !== 1'b0 || en !== 1'b0)
      fail("outputs not at reset values during reset");
    repeat (3) @(posedge clk);
    off_edge();
    rst_n = 1'b1;
  endtask

  task automatic full_search(output logic [8:0] found);
    int cycles;
    reset_pulse();
    wait_done(SYNC_STAGES + 1, cycles);
    found = code;
    check_code(found);
    check_after_done(found, 40);
  endtask

  real rc_factors[5] = '{0.76, 0.88, 1.0, 1.13, 1.27};
  real k_factors[3] = '{0.80, 1.0, 1.23};

  initial begin
    logic [8:0] found;
    int cycles;
    int errors;

    // searches over process factors
    foreach (rc_factors[i])
      foreach (k_factors[j]) begin
        rc_factor = rc_factors[i];
        k_factor = k_factors[j];
        full_search(found);
      end

    // override after done
    rc_factor = 1.0;
    k_factor = 1.0;
    full_search(found);
    off_edge();
    trim_in = 9'h0A5;
    trim_load = 1'b1;
    #1;
    if (code !== 9'h0A5)
      fail("trim_load does not override the code");
    errors = 0;
    repeat (30) begin
      @(posedge clk);
      #1;
      if (code !== 9'h0A5 || done !== 1'b1 || en !== 1'b0)
        errors++;
    end
    if (errors != 0)
      fail("override after done disturbed done, en or code");
    off_edge();
    trim_load = 1'b0;
    #1;
    if (code !== found)
      fail("found code lost after the override");

    // trim_load held at release
    rc_factor = 0.88;
    k_factor = 1.1;
    trim_in = 9'h1C3;
    trim_load = 1'b1;
    reset_pulse();
    errors = 0;
    repeat (300) begin
      @(posedge clk);
      #1;
      if (code !== 9'h1C3 || done !== 1'b0 || en !== 1'b0)
        errors++;
    end
    if (errors != 0)
      fail("search not held while trim_load is high");
    off_edge();
    trim_load = 1'b0;
    wait_done(SYNC_STAGES + 1, cycles);
    check_code(code);

    // trim_load pulse in mid-search
    rc_factor = 1.13;
    k_factor = 0.9;
    reset_pulse();
    repeat (100) @(posedge clk);
    off_edge();
    trim_load = 1'b1;
    trim_in = 9'h000;
    repeat (5) @(posedge clk);
    off_edge();
    trim_load = 1'b0;
    wait_done(SYNC_STAGES + 1, cycles);
    check_code(code);

    // reset in mid-search
    rc_factor = 1.27;
    k_factor = 1.0;
    reset_pulse();
    repeat (90) @(posedge clk);
    rc_factor = 0.76;
    reset_pulse();
    wait_done(SYNC_STAGES + 1, cycles);
    check_code(code);

    // directed votes at the majority threshold
    reset_pulse();
    directed = 1'b1;
    directed_edges = 0;
    wait_done(SYNC_STAGES + 1, cycles);
    directed = 1'b0;
    $display("directed search: code %03h, expected %03h", code, directed_code());
    if (code !== directed_code())
      fail("directed votes gave the wrong code");

    // reset value with the override requested
    off_edge();
    trim_load = 1'b1;
    trim_in = 9'h155;
    rst_n = 1'b0;
    #1;
    if (code !== FIRST_CODE || done !== 1'b0 || en !== 1'b0)
      fail("override reached the code during reset");
    trim_load = 1'b0;

    $display("votes %0d, flipped %0d", total_votes, flipped_votes);
    running = 1'b0;
    $display("failures = %0d", failures);
  end

endmodule
