`timescale 1ns / 1ps

module sokel_search_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       dec = 1'bx;
  logic       trim_load = 1'bx;
  logic [8:0] trim_in = 'x;
  logic [8:0] code;
  logic       done;
  logic       en;
  logic [10:0] unknown = '0;

  sokel_search dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .dec       (dec),
    .trim_load (trim_load),
    .trim_in   (trim_in),
    .code      (code),
    .done      (done),
    .en        (en)
  );

  always #5000 clk = ~clk;

  task automatic sample_outputs();
    logic [10:0] outputs;
    outputs = {en, done, code};
    for (int i = 0; i < 11; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown[i] = 1'b1;
  endtask

  int count;

  initial begin
    // reset with every input unknown
    #1000;
    rst_n = 1'b0;
    #1;
    sample_outputs();
    repeat (5) begin
      @(posedge clk);
      #1;
      sample_outputs();
      @(negedge clk);
      #1;
      sample_outputs();
    end

    // release with defined inputs
    dec = 1'b0;
    trim_load = 1'b0;
    trim_in = '0;
    #1234;
    rst_n = 1'b1;
    repeat (200) begin
      @(posedge clk);
      #1;
      sample_outputs();
      dec = $urandom_range(1, 0);
    end

    count = 0;
    for (int i = 0; i < 11; i++)
      count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
