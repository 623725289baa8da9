`timescale 1ns / 1ps

module controller_reset;

  localparam real HALF_PERIOD = 5000.0;

  logic       clk, en, fire;
  logic       rst, cal, accept, spike, done;
  logic [4:0] trim;

  controller dut (
    .clk    (clk),
    .en     (en),
    .fire   (fire),
    .rst    (rst),
    .cal    (cal),
    .trim   (trim),
    .accept (accept),
    .spike  (spike),
    .done   (done)
  );

  // rst, cal, trim[4:0], accept, spike, done
  localparam logic [9:0] RESET_VALUE = {1'b1, 1'b1, 5'b10000, 1'b0, 1'b0, 1'b0};

  function automatic string name_of(input int position);
    case (position)
      9: return "rst";
      8: return "cal";
      2: return "accept";
      1: return "spike";
      0: return "done";
      default: return $sformatf("trim[%0d]", position - 3);
    endcase
  endfunction

  wire [9:0] outputs = {rst, cal, trim, accept, spike, done};

  // each bit counts once in each phase
  logic [9:0] bad [2];
  int         phase;
  bit         checking;

  task automatic check_outputs(input string when);
    for (int position = 9; position >= 0; position--) begin
      if (outputs[position] !== RESET_VALUE[position] && !bad[phase][position]) begin
        bad[phase][position] = 1'b1;
        $display("phase %0d, %s: %s is %b, reset value %b", phase + 1, when, name_of(position),
                 outputs[position], RESET_VALUE[position]);
      end
    end
  endtask

  always @(outputs)
    if (checking)
      check_outputs($sformatf("change at %0t", $time));

  always @(clk)
    if (checking)
      #1 check_outputs($sformatf("1 ns after the clk edge at %0t", $time - 1));

  initial begin
    clk   = 1'bx;
    en    = 1'bx;
    fire  = 1'bx;
    bad[0] = '0;
    bad[1] = '0;
    phase = 0;
    checking = 0;

    #1000 en = 1'b0;
    #1 checking = 1;
    check_outputs("after en fell");

    // clk and fire still unknown
    repeat (20) begin
      #1000 check_outputs($sformatf("at %0t", $time));
    end

    // clk and fire running, en still low
    phase = 1;
    check_outputs("clk starting");
    clk  = 1'b0;
    fire = 1'b0;
    for (int cycle = 0; cycle < 12; cycle++) begin
      #(HALF_PERIOD / 2) fire = cycle[0];
      #(HALF_PERIOD / 2) clk = 1'b1;
      #(HALF_PERIOD / 2) fire = ~cycle[1];
      #(HALF_PERIOD / 2) clk = 1'b0;
    end
    #10 ;

    $display("unknown_outputs_unclocked = %0d", $countones(bad[0]));
    $display("unknown_outputs_clocked = %0d", $countones(bad[1]));
    $display("unknown_outputs = %0d", $countones(bad[0]) + $countones(bad[1]));
    $finish;
  end

endmodule
