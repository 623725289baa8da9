`timescale 1ns / 1ps

module controller (
  input  logic       clk,
  input  logic       en,
  input  logic       fire,
  input  logic [1:0] leak_rate,
  input  logic [1:0] refractory,
  input  logic       trim_load,
  input  logic [4:0] trim_in,
  output logic       rst,
  output logic       cal,
  output logic [4:0] trim,
  output logic       accept,
  output logic       spike,
  output logic       done,
  output logic [4:0] trim_code,
  output logic       leak
);

  typedef enum logic [1:0] {SETTLE, SEARCH, HOLD, RUN} phase_t;

  logic [1:0] enable_sync;
  phase_t     phase;
  logic [4:0] trial;
  logic [4:0] result;
  logic       repeated;
  logic       decision;
  logic       running;

  logic [1:0] leak_rate_held;
  logic [1:0] refractory_held;
  logic       trim_load_held;
  logic [4:0] trim_in_held;

  logic       held;
  logic [2:0] hold_count;
  logic [1:0] period_count;
  logic [2:0] hold_periods;
  logic       leak_due;
  logic       leak_start;
  logic       leak_rise;
  logic       leak_fall;

  // enable synchroniser
  always_ff @(posedge clk or negedge en)
    if (!en)
      enable_sync <= 2'b00;
    else
      enable_sync <= {enable_sync[0], 1'b1};

  // Configuration is taken at every rising edge until the synchroniser has
  // passed en, so that a release of en close to the first edge still loads it.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      leak_rate_held  <= 2'd0;
      refractory_held <= 2'd0;
      trim_load_held  <= 1'b0;
      trim_in_held    <= 5'd0;
    end else if (!enable_sync[1]) begin
      leak_rate_held  <= leak_rate;
      refractory_held <= refractory;
      trim_load_held  <= trim_load;
      trim_in_held    <= trim_in;
    end

  // comparator decision, 5 us after the trial bit is set
  always_ff @(negedge clk or negedge en)
    if (!en)
      decision <= 1'b0;
    else
      decision <= fire;

  assign result = decision ? trim & ~trial : trim;

  // calibration
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      phase    <= SETTLE;
      trial    <= 5'b10000;
      trim     <= 5'b10000;
      repeated <= 1'b0;
      done     <= 1'b0;
      running  <= 1'b0;
    end else if (enable_sync[1]) begin
      case (phase)
        // ibias has flowed for 50 us before en rises, and trim has held
        // 10000 since, so one clock settles the first trial
        SETTLE:
          if (trim_load_held) begin
            trim  <= trim_in_held;
            done  <= 1'b1;
            phase <= HOLD;
          end else begin
            phase <= SEARCH;
          end

        SEARCH:
          if (!trial[0]) begin
            trial <= trial >> 1;
            trim  <= result | (trial >> 1);
          end else if ((result == 5'b00000 || result == 5'b11111) && !repeated) begin
            // a range end may come from an unbiased comparator, so search once more
            repeated <= 1'b1;
            trial    <= 5'b10000;
            trim     <= 5'b10000;
          end else begin
            trim  <= result;
            done  <= 1'b1;
            phase <= HOLD;
          end

        // cal falls with done and rst one clock later, so that the comparator's
        // reference and the trim DAC's half unit settle in reset
        HOLD: begin
          running <= 1'b1;
          phase   <= RUN;
        end

        default: ;
      endcase
    end

  // spike and refractory reset, whole periods between falling edges
  always_comb
    case (refractory_held)
      2'd1:    hold_periods = 3'd1;
      2'd2:    hold_periods = 3'd3;
      2'd3:    hold_periods = 3'd7;
      default: hold_periods = 3'd0;
    endcase

  always_ff @(negedge clk or negedge en)
    if (!en) begin
      spike      <= 1'b0;
      held       <= 1'b0;
      hold_count <= 3'd0;
    end else if (running && fire && !held) begin
      spike      <= 1'b1;
      held       <= 1'b1;
      hold_count <= hold_periods;
    end else begin
      spike <= 1'b0;
      if (hold_count != 3'd0)
        hold_count <= hold_count - 3'd1;
      else
        held <= 1'b0;
    end

  // leak timing
  always_ff @(negedge clk or negedge en)
    if (!en)
      period_count <= 2'd0;
    else if (!running || held)
      period_count <= 2'd0;
    else
      period_count <= period_count + 2'd1;

  // codes 1, 2 and 3 start an operation at every, every second and every
  // fourth falling edge after the reset
  assign leak_due = (leak_rate_held == 2'd1)
                  | (leak_rate_held == 2'd2 && !period_count[0])
                  | (leak_rate_held == 2'd3 && period_count == 2'd0);

  assign leak_start = running && !held && !fire && leak_due;

  // leak is high from the falling edge that starts an operation to the next
  // rising edge. Each clock edge moves only one of the two toggles, so the
  // exclusive-or makes at most one transition per edge, and no gate sees the
  // clock itself.
  always_ff @(negedge clk or negedge en)
    if (!en)
      leak_rise <= 1'b0;
    else
      leak_rise <= leak_rise ^ leak_start;

  always_ff @(posedge clk or negedge en)
    if (!en)
      leak_fall <= 1'b0;
    else
      leak_fall <= leak_rise;

  assign leak      = leak_rise ^ leak_fall;
  assign cal       = ~done;
  assign rst       = ~running | held;
  assign accept    = running & ~fire & ~rst;
  assign trim_code = trim;

endmodule

// d_cosim maps ports by position, so the bridge sees one vector each way
module controller_cosim (
  input  logic [12:0] inputs,
  output logic [15:0] outputs
);

  logic       rst, cal, accept, spike, done, leak;
  logic [4:0] trim, trim_code;

  controller core (
    .clk        (inputs[12]),
    .en         (inputs[11]),
    .fire       (inputs[10]),
    .leak_rate  (inputs[9:8]),
    .refractory (inputs[7:6]),
    .trim_load  (inputs[5]),
    .trim_in    (inputs[4:0]),
    .rst        (rst),
    .cal        (cal),
    .trim       (trim),
    .accept     (accept),
    .spike      (spike),
    .done       (done),
    .trim_code  (trim_code),
    .leak       (leak)
  );

  // d_cosim holds every output low through the operating point, and the column only converges
  // in reset. So rst, cal and trim[4] leave inverted, and the deck inverts them back.
  assign outputs = {~rst, ~cal, ~trim[4], trim[3:0], accept, spike, done, trim_code, leak};

endmodule
