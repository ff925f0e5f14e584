module sokel_search #(
  parameter logic [5:0] REF_FINE = 6'd48
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fsel,
  input  logic       dec,
  input  logic       trim_load,
  input  logic [8:0] trim_in,
  output logic [8:0] code,
  output logic       done,
  output logic       en,
  output logic       m,
  output logic [2:0] u
);

  localparam int SYNC_STAGES = 2;
  localparam int START_CYCLES = 10;
  localparam int SETTLE_CYCLES = 2;
  localparam int VOTES = 16;
  localparam int MAJORITY = 9;
  localparam int DECISION_CYCLES = SETTLE_CYCLES + VOTES;
  localparam logic [8:0] FIRST_CODE = {3'b100, REF_FINE};
  localparam logic [8:0] FIRST_TRIAL = 9'b1_0000_0000;

  logic [SYNC_STAGES-1:0] reset_sync;
  logic [SYNC_STAGES-1:0] hold_sync;
  logic [SYNC_STAGES-1:0] mode_sync;
  logic                   released;
  logic                   hold;
  logic                   selected;
  logic                   change;

  logic                   first;
  logic                   mode;
  logic [1:0]             calibrated;
  logic [8:0]             stored [2];
  logic                   starting;
  logic [4:0]             slot;
  logic [4:0]             votes;
  logic                   sample;
  logic [8:0]             trial;
  logic [8:0]             searched;
  logic [8:0]             kept;
  logic [8:0]             next_code;
  logic [4:0]             tally;
  logic                   above;
  logic                   keep;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[SYNC_STAGES-2:0], 1'b1};

  assign released = reset_sync[SYNC_STAGES-1];

  // trim_load synchroniser
  // it resets to "held" so that a trim_load low at release lets the search
  // start on the same edge as the reset synchroniser releases
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      hold_sync <= '1;
    else
      hold_sync <= {hold_sync[SYNC_STAGES-2:0], trim_load};

  assign hold = hold_sync[SYNC_STAGES-1] & ~done;

  // fsel synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      mode_sync <= '0;
    else
      mode_sync <= {mode_sync[SYNC_STAGES-2:0], fsel};

  assign selected = mode_sync[SYNC_STAGES-1];

  // the first edge after release takes the selected mode as it stands, so a release with
  // fsel high starts the 50 kHz search at once rather than as a change from the reset mode
  assign change = ~first & (selected != mode);

  // vote sampling
  // the comparator decides on the rising edge, so dec is taken half a cycle later
  always_ff @(negedge clk or negedge released)
    if (!released)
      sample <= 1'b0;
    else
      sample <= dec;

  // decision
  assign tally = votes + {4'd0, sample};
  assign above = tally >= 5'(MAJORITY);
  assign keep = (|trial[8:6]) ? above : ~above;

  assign kept = (keep ? searched : searched & ~trial) | (trial >> 1);
  assign next_code = trial[6] ? {kept[8:6], 6'b10_0000} : kept;

  // applied mode
  always_ff @(posedge clk or negedge released)
    if (!released) begin
      first <= 1'b1;
      mode  <= 1'b0;
    end else begin
      first <= 1'b0;
      mode  <= selected;
    end

  // search sequence
  // a mode change ends the search in progress on a return to a calibrated mode too, as en
  // would otherwise stay high beside done
  always_ff @(posedge clk or negedge released)
    if (!released) begin
      calibrated <= '0;
      stored[0]  <= FIRST_CODE;
      stored[1]  <= FIRST_CODE;
      starting   <= 1'b1;
      slot       <= '0;
      votes      <= '0;
      trial      <= FIRST_TRIAL;
      searched   <= FIRST_CODE;
      done       <= 1'b0;
      en         <= 1'b0;
    end else if (change) begin
      starting <= 1'b1;
      slot     <= '0;
      votes    <= '0;
      trial    <= FIRST_TRIAL;
      searched <= calibrated[selected] ? stored[selected] : FIRST_CODE;
      done     <= calibrated[selected];
      en       <= 1'b0;
    end else if (hold) begin
      starting <= 1'b1;
      slot     <= '0;
      votes    <= '0;
      trial    <= FIRST_TRIAL;
      searched <= FIRST_CODE;
      en       <= 1'b0;
    end else if (!done) begin
      en <= 1'b1;
      if (starting) begin
        if (slot == 5'(START_CYCLES - SYNC_STAGES - 1)) begin
          starting <= 1'b0;
          slot     <= '0;
        end else begin
          slot <= slot + 5'd1;
        end
      end else if (slot == 5'(DECISION_CYCLES - 1)) begin
        slot     <= '0;
        votes    <= '0;
        trial    <= trial >> 1;
        searched <= next_code;
        if (trial[0]) begin
          done             <= 1'b1;
          en               <= 1'b0;
          calibrated[mode] <= 1'b1;
          stored[mode]     <= next_code;
        end
      end else begin
        if (slot >= 5'(SETTLE_CYCLES))
          votes <= tally;
        slot <= slot + 5'd1;
      end
    end

  // external code
  // the override is ignored while rst_n is low so that the reset code is
  // defined whatever trim_load and trim_in carry
  assign code = (trim_load & rst_n) ? trim_in : searched;

  // bank drive
  // the second half's trim groups take the code's capacitance bits only in the 50 kHz mode
  assign m = mode;
  assign u = mode ? code[8:6] : 3'b000;

endmodule
