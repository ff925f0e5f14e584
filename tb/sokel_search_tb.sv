`timescale 1ns / 1ps

module sokel_search_tb;

  localparam real CLOCK_HZ = 100.0e3;
  localparam real HALF_PERIOD_NS = 5000.0;
  localparam logic [5:0] REF_FINE = 6'd48;
  localparam logic [8:0] FIRST_CODE = {3'b100, REF_FINE};
  localparam int SEARCH_CYCLES = 172;
  localparam int SYNC_STAGES = 2;
  localparam int TIMEOUT_CYCLES = 400;
  localparam int SEARCH_EDGES = 170;
  localparam int START_EDGES = 8;

  // filter stand-in
  // k of 1.68 at fine code 0 and a current ratio of 85/22 give k near 5 at
  // REF_FINE, and F_NOM puts 100 kHz between ctrim 3 and 4 there
  localparam real K0 = 1.68;
  localparam real DAC_SPAN = 63.0 / 22.0;
  localparam real CAP_STEP = 1.0 / 12.0;
  localparam real F_NOM = 129.2e3;

  // the 50 kHz mode doubles the banks but not the fixed capacitance on z and p (buses, clamps,
  // buffer and comparator inputs), here 6 % of the base
  localparam real SECOND_CLOCK_HZ = 50.0e3;
  localparam real FIXED_CAP = 0.06;

  // one vote in eight is flipped: a single sample would often be wrong,
  // a majority of 9 in 16 almost never
  localparam logic [15:0] SEED = 16'hACE1;
  localparam int FLIP_BELOW = 32;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fsel = 1'b0;
  logic       dec = 1'b0;
  logic       trim_load = 1'b0;
  logic [8:0] trim_in = '0;
  logic [8:0] code;
  logic       done;
  logic       en;
  logic       m;
  logic [2:0] u;

  real        rc_factor = 1.0;
  real        k_factor = 1.0;
  logic [15:0] lfsr = SEED;
  int         failures = 0;
  int         flipped_votes = 0;
  int         total_votes = 0;

  sokel_search #(.REF_FINE(REF_FINE)) dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .fsel      (fsel),
    .dec       (dec),
    .trim_load (trim_load),
    .trim_in   (trim_in),
    .code      (code),
    .done      (done),
    .en        (en),
    .m         (m),
    .u         (u)
  );

  // the clock stops at the end so that the run ends without a $finish banner
  logic running = 1'b1;

  initial
    while (running)
      #(HALF_PERIOD_NS) clk = ~clk;

  function automatic real x_of(input real k);
    return k / (1.0 + k);
  endfunction

  function automatic real f0_of(input logic [8:0] c, input logic mode);
    real k;
    real k_ref;
    real capacitance;
    k = K0 * k_factor * (1.0 + DAC_SPAN * real'(c[5:0]) / 63.0);
    k_ref = K0 * (1.0 + DAC_SPAN * real'(REF_FINE) / 63.0);
    capacitance = 1.0 + CAP_STEP * real'(c[8:6]);
    if (mode)
      capacitance = 2.0 * capacitance - FIXED_CAP;
    return F_NOM * x_of(k) / x_of(k_ref) / capacitance / rc_factor;
  endfunction

  function automatic real clock_of(input logic mode);
    return mode ? SECOND_CLOCK_HZ : CLOCK_HZ;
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
      dec <= (f0_of(code, m) > clock_of(m)) ^ flip;
    end
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s (rc %0.2f, k %0.2f, code %03h, done %b, en %b, m %b, u %b, t %0t)",
             what, rc_factor, k_factor, code, done, en, m, u, $time);
  endtask

  task automatic off_edge();
    @(negedge clk);
    #1234;
  endtask

  // noise-free search for reference
  function automatic logic [8:0] reference_code(input logic mode);
    logic [8:0] c;
    c = FIRST_CODE;
    for (int b = 8; b >= 0; b--) begin
      logic above;
      above = f0_of(c, mode) > clock_of(mode);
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

  task automatic check_code(input logic [8:0] found, input logic mode);
    real best_error;
    real error;
    real step;
    logic [8:0] best;
    best_error = 1.0e12;
    best = '0;
    for (int c = 0; c < 512; c++) begin
      error = f0_of(9'(c), mode) - clock_of(mode);
      if (error < 0.0)
        error = -error;
      if (error < best_error) begin
        best_error = error;
        best = 9'(c);
      end
    end
    error = f0_of(found, mode) - clock_of(mode);
    if (error < 0.0)
      error = -error;
    step = 0.0;
    if (found[5:0] != 6'd63)
      step = f0_of(found + 9'd1, mode) - f0_of(found, mode);
    if (found[5:0] != 6'd0 && f0_of(found, mode) - f0_of(found - 9'd1, mode) > step)
      step = f0_of(found, mode) - f0_of(found - 9'd1, mode);
    $display("search %0s rc %0.2f k %0.2f: code %03b_%06b f0 %0.0f Hz, best %03b_%06b f0 %0.0f Hz, noise-free %03h",
             mode ? "50 kHz" : "100 kHz", rc_factor, k_factor, found[8:6], found[5:0], f0_of(found, mode),
             best[8:6], best[5:0], f0_of(best, mode), reference_code(mode));
    if (error > best_error + step + 1.0e-6)
      fail("code more than one LSB from the best code");
    if (found !== reference_code(mode))
      fail("code differs from the noise-free search");
  endtask

  // reference of the mode logic
  // inputs change between clock edges, so each synchroniser is a plain two-stage shift. The search
  // is a count of edges, and its code is known in the start phase and once done.
  logic [1:0] model_reset_sync;
  logic [1:0] model_hold_sync;
  logic [1:0] model_mode_sync;
  logic       model_first;
  logic       model_mode;
  logic       model_done;
  logic       model_en;
  logic [1:0] model_calibrated;
  logic [8:0] model_stored[2];
  logic [8:0] model_code;
  logic       model_code_known;
  int         model_edges;
  int         model_checks = 0;
  int         model_misses = 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      model_reset_sync <= 2'b00;
      model_hold_sync  <= 2'b11;
      model_mode_sync  <= 2'b00;
      model_first      <= 1'b1;
      model_mode       <= 1'b0;
      model_done       <= 1'b0;
      model_en         <= 1'b0;
      model_calibrated <= 2'b00;
      model_code       <= FIRST_CODE;
      model_code_known <= 1'b1;
      model_edges      <= 0;
    end else begin
      model_reset_sync <= {model_reset_sync[0], 1'b1};
      model_hold_sync  <= {model_hold_sync[0], trim_load};
      model_mode_sync  <= {model_mode_sync[0], fsel};
      if (model_reset_sync[1])
        model_step(model_mode_sync[1], model_hold_sync[1] & ~model_done);
    end

  task automatic model_step(input logic selected, input logic held);
    logic [8:0] found;
    model_first <= 1'b0;
    model_mode  <= selected;
    if (!model_first && selected != model_mode) begin
      model_en         <= 1'b0;
      model_done       <= model_calibrated[selected];
      model_code       <= model_calibrated[selected] ? model_stored[selected] : FIRST_CODE;
      model_code_known <= 1'b1;
      model_edges      <= 0;
    end else if (held) begin
      model_en         <= 1'b0;
      model_code       <= FIRST_CODE;
      model_code_known <= 1'b1;
      model_edges      <= 0;
    end else if (!model_done) begin
      model_edges <= model_edges + 1;
      if (model_edges + 1 == SEARCH_EDGES) begin
        found = directed ? directed_code() : reference_code(model_mode);
        model_en                     <= 1'b0;
        model_done                   <= 1'b1;
        model_calibrated[model_mode] <= 1'b1;
        model_stored[model_mode]     <= found;
        model_code                   <= found;
        model_code_known             <= 1'b1;
      end else begin
        model_en         <= 1'b1;
        model_code_known <= (model_edges + 1 <= START_EDGES);
      end
    end
  endtask

  // outputs against the reference
  // checked just after every rising edge and again after the inputs change off the edge
  task automatic compare_model();
    logic [8:0] expected;
    logic       known;
    logic       wrong;
    expected = model_code;
    known = model_code_known;
    if (trim_load && rst_n) begin
      expected = trim_in;
      known = 1'b1;
    end
    if (!known)
      expected = code;
    wrong = en !== model_en || done !== model_done || m !== model_mode || code !== expected
            || u !== (model_mode ? expected[8:6] : 3'b000);
    model_checks++;
    if (wrong) begin
      model_misses++;
      failures++;
      if (model_misses <= 20)
        $display("FAIL against the reference: expected done %b, en %b, m %b, code %03h%0s (rc %0.2f, k %0.2f, code %03h, done %b, en %b, m %b, u %b, t %0t)",
                 model_done, model_en, model_mode, expected, known ? "" : " (any)",
                 rc_factor, k_factor, code, done, en, m, u, $time);
    end
  endtask

  always @(posedge clk) begin
    #1;
    compare_model();
  end

  always @(negedge clk) begin
    #2000;
    compare_model();
  end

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
    if (code !== FIRST_CODE || done !== 1'b0 || en !== 1'b0 || m !== 1'b0 || u !== 3'b000)
      fail("outputs not at reset values during reset");
    repeat (3) @(posedge clk);
    off_edge();
    rst_n = 1'b1;
  endtask

  task automatic full_search(input logic mode, output logic [8:0] found);
    int cycles;
    select(mode);
    reset_pulse();
    wait_done(SYNC_STAGES + 1, cycles);
    found = code;
    check_code(found, mode);
    if (m !== mode || u !== (mode ? found[8:6] : 3'b000))
      fail("m or u wrong after the search");
    check_after_done(found, 40);
  endtask

  // one search from release at every pair of process factors
  task automatic searches_over_factors(input logic mode);
    logic [8:0] found;
    foreach (rc_factors[i])
      foreach (k_factors[j]) begin
        rc_factor = rc_factors[i];
        k_factor = k_factors[j];
        full_search(mode, found);
      end
  endtask

  // mode changes
  // fsel is set between edges, reaches the synchronised value two edges later, and the logic
  // acts on the edge after that
  localparam int CHANGE_EDGES = SYNC_STAGES + 1;

  task automatic select(input logic mode);
    off_edge();
    fsel = mode;
  endtask

  task automatic change_mode(input logic mode);
    select(mode);
    repeat (CHANGE_EDGES) @(posedge clk);
    #1;
  endtask

  // a search of the selected mode, started by a change, runs to done
  task automatic finish_search(input logic mode, output logic [8:0] found);
    int cycles;
    cycles = 0;
    while (!done && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    if (!done)
      fail("no done within the time-out");
    found = code;
    check_code(found, mode);
  endtask

  task automatic check_applied(input logic mode, input logic [8:0] expected, input string what);
    if (done !== 1'b1 || en !== 1'b0 || m !== mode || code !== expected
        || u !== (mode ? expected[8:6] : 3'b000))
      fail(what);
  endtask

  task automatic check_searching(input logic mode, input string what);
    if (done !== 1'b0 || en !== 1'b1 || m !== mode || u !== (mode ? code[8:6] : 3'b000))
      fail(what);
  endtask

  real rc_factors[5] = '{0.76, 0.88, 1.0, 1.13, 1.27};
  real k_factors[3] = '{0.80, 1.0, 1.23};

  initial begin
    logic [8:0] found;
    logic [8:0] found_second;
    int cycles;
    int errors;

    // searches over process factors
    searches_over_factors(1'b0);

    // override after done
    rc_factor = 1.0;
    k_factor = 1.0;
    full_search(1'b0, found);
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
    check_code(code, 1'b0);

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
    check_code(code, 1'b0);

    // reset in mid-search
    rc_factor = 1.27;
    k_factor = 1.0;
    reset_pulse();
    repeat (90) @(posedge clk);
    rc_factor = 0.76;
    reset_pulse();
    wait_done(SYNC_STAGES + 1, cycles);
    check_code(code, 1'b0);

    // directed votes at the majority threshold
    reset_pulse();
    directed = 1'b1;
    directed_edges = 0;
    wait_done(SYNC_STAGES + 1, cycles);
    directed = 1'b0;
    $display("directed search: code %03h, expected %03h", code, directed_code());
    if (code !== directed_code())
      fail("directed votes gave the wrong code");

    // 50 kHz searches over process factors, released with fsel high
    searches_over_factors(1'b1);

    // both modes differ in code and in capacitance bits here, so a swapped store shows
    rc_factor = 1.0;
    k_factor = 1.23;
    if (reference_code(1'b0) == reference_code(1'b1)
        || reference_code(1'b0) >> 6 == reference_code(1'b1) >> 6)
      fail("the stand-in gives both modes the same capacitance bits");

    // changes during reset
    off_edge();
    rst_n = 1'b0;
    repeat (4) begin
      @(posedge clk);
      off_edge();
      fsel = ~fsel;
      #1;
      if (code !== FIRST_CODE || done !== 1'b0 || en !== 1'b0 || m !== 1'b0 || u !== 3'b000)
        fail("mode change moved the outputs during reset");
    end
    fsel = 1'b1;
    off_edge();
    rst_n = 1'b1;
    wait_done(SYNC_STAGES + 1, cycles);
    check_code(code, 1'b1);

    // change during the 100 kHz search, then back to the uncalibrated 100 kHz mode
    fsel = 1'b0;
    reset_pulse();
    repeat (60) @(posedge clk);
    change_mode(1'b1);
    if (done !== 1'b0 || en !== 1'b0 || m !== 1'b1 || code !== FIRST_CODE || u !== FIRST_CODE[8:6])
      fail("change during the search did not end it and start the 50 kHz one");
    @(posedge clk);
    #1;
    check_searching(1'b1, "50 kHz search did not start after the change");
    finish_search(1'b1, found_second);
    change_mode(1'b0);
    if (done !== 1'b0 || en !== 1'b0 || m !== 1'b0 || code !== FIRST_CODE || u !== 3'b000)
      fail("change to the uncalibrated 100 kHz mode did not start its search");
    finish_search(1'b0, found);

    // both calibrated, switched back and forth at several spacings
    foreach (k_factors[i]) begin
      change_mode(1'b1);
      check_applied(1'b1, found_second, "50 kHz code not applied");
      repeat (i * 3) @(posedge clk);
      change_mode(1'b0);
      check_applied(1'b0, found, "100 kHz code not applied");
      repeat (i * 3) @(posedge clk);
    end
    repeat (4) begin
      off_edge();
      fsel = ~fsel;
      @(posedge clk);
    end
    repeat (5) @(posedge clk);
    #1;
    check_applied(1'b0, found, "100 kHz code not applied after changes on every edge");
    select(1'b1);
    #2000;
    fsel = 1'b0;
    repeat (5) @(posedge clk);
    #1;
    check_applied(1'b0, found, "a fsel pulse between two edges was taken");

    // override across a change
    off_edge();
    trim_in = 9'h16B;
    trim_load = 1'b1;
    change_mode(1'b1);
    if (code !== 9'h16B || u !== 3'b101 || m !== 1'b1 || done !== 1'b1 || en !== 1'b0)
      fail("override in the 50 kHz mode");
    change_mode(1'b0);
    if (code !== 9'h16B || u !== 3'b000 || m !== 1'b0 || done !== 1'b1 || en !== 1'b0)
      fail("override in the 100 kHz mode");
    off_edge();
    trim_load = 1'b0;
    #1;
    check_applied(1'b0, found, "100 kHz code lost after the override");

    // return to the calibrated mode during the other mode's search
    rc_factor = 0.88;
    k_factor = 0.8;
    fsel = 1'b0;
    reset_pulse();
    wait_done(SYNC_STAGES + 1, cycles);
    found = code;
    check_code(found, 1'b0);
    change_mode(1'b1);
    repeat (100) @(posedge clk);
    #1;
    check_searching(1'b1, "50 kHz search not running");
    change_mode(1'b0);
    check_applied(1'b0, found, "return to the calibrated mode did not end the search");
    repeat (20) @(posedge clk);
    #1;
    check_applied(1'b0, found, "search resumed after the return");
    change_mode(1'b1);
    if (done !== 1'b0 || en !== 1'b0 || m !== 1'b1 || code !== FIRST_CODE)
      fail("50 kHz search not restarted from the start");
    finish_search(1'b1, found_second);
    change_mode(1'b0);
    check_applied(1'b0, found, "100 kHz code not applied after the 50 kHz search");

    // trim_load holds the search of a newly selected mode
    reset_pulse();
    wait_done(SYNC_STAGES + 1, cycles);
    found = code;
    off_edge();
    trim_in = 9'h0F0;
    trim_load = 1'b1;
    change_mode(1'b1);
    errors = 0;
    repeat (200) begin
      @(posedge clk);
      #1;
      if (done !== 1'b0 || en !== 1'b0 || m !== 1'b1 || code !== 9'h0F0 || u !== 3'b011)
        errors++;
    end
    if (errors != 0)
      fail("50 kHz search not held while trim_load is high");
    off_edge();
    trim_load = 1'b0;
    wait_done(SYNC_STAGES + 1, cycles);
    check_code(code, 1'b1);

    // change on the last edges of a search
    // a change that lands on the done edge ends the search too, so the mode stays uncalibrated
    for (int lead = -1; lead <= 1; lead++) begin
      fsel = 1'b0;
      reset_pulse();
      repeat (SEARCH_CYCLES - CHANGE_EDGES + lead) @(posedge clk);
      select(1'b1);
      repeat (CHANGE_EDGES + 1) @(posedge clk);
      #1;
      if (done !== 1'b0 || m !== 1'b1)
        fail($sformatf("change %0d edges from done", lead));
      change_mode(1'b0);
      if (done !== (lead > 0))
        fail($sformatf("100 kHz flag wrong after a change %0d edges from done", lead));
    end

    // reset clears both flags
    fsel = 1'b0;
    reset_pulse();
    wait_done(SYNC_STAGES + 1, cycles);
    change_mode(1'b1);
    if (done !== 1'b0 || en !== 1'b0 || m !== 1'b1 || code !== FIRST_CODE)
      fail("50 kHz flag survived the reset");
    @(posedge clk);
    #1;
    check_searching(1'b1, "50 kHz search did not start after the reset");

    // reset value with the override requested
    off_edge();
    trim_load = 1'b1;
    trim_in = 9'h155;
    rst_n = 1'b0;
    #1;
    if (code !== FIRST_CODE || done !== 1'b0 || en !== 1'b0 || m !== 1'b0 || u !== 3'b000)
      fail("override reached the code during reset");
    trim_load = 1'b0;

    $display("votes %0d, flipped %0d", total_votes, flipped_votes);
    $display("reference checks %0d, missed %0d", model_checks, model_misses);
    running = 1'b0;
    $display("failures = %0d", failures);
  end

endmodule
