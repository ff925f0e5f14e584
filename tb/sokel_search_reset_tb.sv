`timescale 1ns / 1ps

module sokel_search_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       fsel = 1'bx;
  logic       dec = 1'bx;
  logic       trim_load = 1'bx;
  logic [8:0] trim_in = 'x;
  logic [8:0] code;
  logic       done;
  logic       en;
  logic       m;
  logic [2:0] u;
  logic [14:0] unknown = '0;

  sokel_search dut (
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

  always #5000 clk = ~clk;

  task automatic sample_outputs();
    logic [14:0] outputs;
    outputs = {u, m, en, done, code};
    for (int i = 0; i < 15; i++)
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
    // fsel then visits both modes during and after their searches
    fsel = 1'b0;
    dec = 1'b0;
    trim_load = 1'b0;
    trim_in = '0;
    #1234;
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 600; cycle++) begin
      @(posedge clk);
      #1;
      sample_outputs();
      dec = $urandom_range(1, 0);
      if (cycle == 180 || cycle == 300 || cycle == 320 || cycle == 520 || cycle == 560)
        fsel = ~fsel;
    end

    count = 0;
    for (int i = 0; i < 15; i++)
      count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
