`timescale 1ns / 1ps

module controller_reset;

  localparam real HALF_PERIOD = 5000.0;

  logic       clk, en, fire, trim_load;
  logic [1:0] leak_rate, refractory;
  logic [4:0] trim_in;
  logic       rst, cal, accept, spike, done, leak;
  logic [4:0] trim, trim_code;

  controller dut (
    .clk        (clk),
    .en         (en),
    .fire       (fire),
    .leak_rate  (leak_rate),
    .refractory (refractory),
    .trim_load  (trim_load),
    .trim_in    (trim_in),
    .rst        (rst),
    .cal        (cal),
    .trim       (trim),
    .accept     (accept),
    .spike      (spike),
    .done       (done),
    .trim_code  (trim_code),
    .leak       (leak)
  );

  // rst, cal, trim[4:0], accept, spike, done, trim_code[4:0], leak
  localparam logic [15:0] RESET_VALUE = {1'b1, 1'b1, 5'b10000, 1'b0, 1'b0, 1'b0, 5'b10000, 1'b0};

  function automatic string name_of(input int position);
    case (position)
      15: return "rst";
      14: return "cal";
      8: return "accept";
      7: return "spike";
      6: return "done";
      0: return "leak";
      default: return position > 8 ? $sformatf("trim[%0d]", position - 9) : $sformatf("trim_code[%0d]", position - 1);
    endcase
  endfunction

  wire [15:0] outputs = {rst, cal, trim, accept, spike, done, trim_code, leak};

  // each bit counts once in each phase
  logic [15:0] bad [2];
  int         phase;
  bit         checking;

  task automatic check_outputs(input string when);
    for (int position = 15; position >= 0; position--) begin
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
    clk        = 1'bx;
    en         = 1'bx;
    fire       = 1'bx;
    leak_rate  = 2'bxx;
    refractory = 2'bxx;
    trim_load  = 1'bx;
    trim_in    = 5'bxxxxx;
    bad[0] = '0;
    bad[1] = '0;
    phase = 0;
    checking = 0;

    #1000 en = 1'b0;
    #1 checking = 1;
    check_outputs("after en fell");

    // clk and every other input still unknown
    repeat (20) begin
      #1000 check_outputs($sformatf("at %0t", $time));
    end

    // clk, fire and the configuration moving, en still low
    phase = 1;
    check_outputs("clk starting");
    clk  = 1'b0;
    fire = 1'b0;
    for (int cycle = 0; cycle < 12; cycle++) begin
      #(HALF_PERIOD / 2) fire = cycle[0];
      {leak_rate, refractory, trim_load, trim_in} = 10'(cycle * 173);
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
