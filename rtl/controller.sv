`timescale 1ns / 1ps

module controller (
  input  logic       clk,
  input  logic       en,
  input  logic       fire,
  output logic       rst,
  output logic       cal,
  output logic [4:0] trim,
  output logic       accept,
  output logic       spike,
  output logic       done
);

  typedef enum logic [1:0] {SETTLE, SEARCH, HOLD, RUN} phase_t;

  logic [1:0] enable_sync;
  phase_t     phase;
  logic [1:0] settle_count;
  logic [4:0] trial;
  logic [4:0] result;
  logic       repeated;
  logic       decision;
  logic       running;

  // enable synchroniser
  always_ff @(posedge clk or negedge en)
    if (!en)
      enable_sync <= 2'b00;
    else
      enable_sync <= {enable_sync[0], 1'b1};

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
      phase        <= SETTLE;
      settle_count <= 2'd0;
      trial        <= 5'b10000;
      trim         <= 5'b10000;
      repeated     <= 1'b0;
      done         <= 1'b0;
      running      <= 1'b0;
    end else if (enable_sync[1]) begin
      case (phase)
        SETTLE:
          if (settle_count == 2'd2) begin
            phase <= SEARCH;
            trial <= 5'b10000;
            trim  <= 5'b10000;
          end else begin
            settle_count <= settle_count + 2'd1;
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

  // spike reset, one full period between falling edges
  always_ff @(negedge clk or negedge en)
    if (!en)
      spike <= 1'b0;
    else
      spike <= running & fire & ~spike;

  assign cal    = ~done;
  assign rst    = ~running | spike;
  assign accept = running & ~fire & ~rst;

endmodule

// d_cosim maps ports by position, so the bridge sees one vector each way
module controller_cosim (
  input  logic [2:0] inputs,
  output logic [9:0] outputs
);

  logic       rst, cal, accept, spike, done;
  logic [4:0] trim;

  controller core (
    .clk    (inputs[2]),
    .en     (inputs[1]),
    .fire   (inputs[0]),
    .rst    (rst),
    .cal    (cal),
    .trim   (trim),
    .accept (accept),
    .spike  (spike),
    .done   (done)
  );

  // d_cosim holds every output low through the operating point, and the column only converges
  // in reset. So rst, cal and trim[4] leave inverted, and the deck inverts them back.
  assign outputs = {~rst, ~cal, ~trim[4], trim[3:0], accept, spike, done};

endmodule
