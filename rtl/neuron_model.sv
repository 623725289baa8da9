`timescale 1ns / 1ps

module neuron_model (
  input  logic       clk,
  input  logic       en,
  input  logic       exc_ev,
  input  logic [3:0] exc_w,
  input  logic       inh_ev,
  input  logic [3:0] inh_w,
  input  logic [1:0] leak_rate,
  input  logic [1:0] refractory,
  input  logic       trim_load,
  input  logic [4:0] trim_in,
  output logic       spike,
  output logic       done,
  output logic [4:0] trim_code,
  output real        vmem
);

  localparam real VRESET = 0.6;
  localparam real SWING  = 0.25;
  localparam real TICK   = 50.0;
  localparam real UNSET  = -1.0e30;

  // parameters of the corner, from the block runs
  real exc_bit [0:3];
  real inh_bit [0:3];
  real exc_full;
  real inh_full;
  real leak;
  real floor_level;
  real floor_unit;
  real floor_swing;
  real reset_cal [0:31];
  real reset_run [0:31];
  real trip_cal;
  real trip_run;
  real overdrive [1:4];
  real delay [1:4];
  real fall_delay;
  real packet_delay;
  real release_step;
  real leak_a;
  real leak_rest;

  // state
  real    out;
  real    excess;
  real    threshold_error;
  real    updated;
  real    leak_removed;
  integer accepted;
  logic   fire;
  logic   fire_next;
  logic   pending;
  real    fire_due;

  logic       rst, cal, accept, leak_pulse;
  logic [4:0] trim;

  controller core (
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
    .leak       (leak_pulse)
  );

  // parameter file
  function automatic integer bit_of(input integer weight);
    case (weight)
      1: return 0;
      2: return 1;
      4: return 2;
      8: return 3;
      default: return -1;
    endcase
  endfunction

  task automatic set_parameter(input string name, input real value);
    integer index;
    if (name == "exc_15")
      exc_full = value;
    else if (name == "inh_15")
      inh_full = value;
    else if (name == "leak")
      leak = value;
    else if (name == "floor")
      floor_level = value;
    else if (name == "floor_unit")
      floor_unit = value;
    else if (name == "floor_swing")
      floor_swing = value;
    else if (name == "trip_cal")
      trip_cal = value;
    else if (name == "trip_run")
      trip_run = value;
    else if (name == "fall_delay")
      fall_delay = value;
    else if (name == "packet_delay")
      packet_delay = value;
    else if (name == "release_step")
      release_step = value;
    else if (name == "leak_a")
      leak_a = value;
    else if (name == "leak_rest")
      leak_rest = value;
    else if ($sscanf(name, "exc_%d", index) == 1 && bit_of(index) >= 0)
      exc_bit[bit_of(index)] = value;
    else if ($sscanf(name, "inh_%d", index) == 1 && bit_of(index) >= 0)
      inh_bit[bit_of(index)] = value;
    else if ($sscanf(name, "reset_cal_%d", index) == 1 && index >= 0 && index <= 31)
      reset_cal[index] = value;
    else if ($sscanf(name, "reset_run_%d", index) == 1 && index >= 0 && index <= 31)
      reset_run[index] = value;
    else if ($sscanf(name, "overdrive_%d", index) == 1 && index >= 1 && index <= 4)
      overdrive[index] = value;
    else if ($sscanf(name, "delay_%d", index) == 1 && index >= 1 && index <= 4)
      delay[index] = value;
    else
      $fatal(1, "neuron_model: unknown parameter %s", name);
  endtask

  task automatic require(input string name, input real value);
    if (value == UNSET)
      $fatal(1, "neuron_model: parameter %s is not set", name);
  endtask

  task automatic check_parameters();
    require("exc_15", exc_full);
    require("inh_15", inh_full);
    require("leak", leak);
    require("floor", floor_level);
    require("floor_unit", floor_unit);
    require("floor_swing", floor_swing);
    require("trip_cal", trip_cal);
    require("trip_run", trip_run);
    require("fall_delay", fall_delay);
    require("packet_delay", packet_delay);
    require("release_step", release_step);
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      require($sformatf("exc_%0d", 1 << bit_index), exc_bit[bit_index]);
      require($sformatf("inh_%0d", 1 << bit_index), inh_bit[bit_index]);
    end
    for (int code = 0; code < 32; code++) begin
      require($sformatf("reset_cal_%0d", code), reset_cal[code]);
      require($sformatf("reset_run_%0d", code), reset_run[code]);
    end
    for (int point = 1; point <= 4; point++) begin
      require($sformatf("overdrive_%0d", point), overdrive[point]);
      require($sformatf("delay_%0d", point), delay[point]);
      if (overdrive[point] <= 0.0 || delay[point] <= 0.0)
        $fatal(1, "neuron_model: comparator point %0d must be positive", point);
      if (point > 1 && overdrive[point] <= overdrive[point - 1])
        $fatal(1, "neuron_model: overdrives must rise");
    end
  endtask

  // the leak operation's parameters are needed only where a leak code is set
  task automatic check_leak_parameters();
    require("leak_a", leak_a);
    require("leak_rest", leak_rest);
    if (leak_a <= 0.0 || leak_a >= 1.0)
      $fatal(1, "neuron_model: leak_a must lie between 0 and 1");
  endtask

  initial begin
    string  path;
    string  name;
    real    value;
    integer file;
    integer count;

    exc_full = UNSET;
    inh_full = UNSET;
    leak = UNSET;
    floor_level = UNSET;
    floor_unit = UNSET;
    floor_swing = UNSET;
    trip_cal = UNSET;
    trip_run = UNSET;
    fall_delay = UNSET;
    packet_delay = UNSET;
    release_step = UNSET;
    leak_a = UNSET;
    leak_rest = UNSET;
    for (int index = 0; index < 4; index++) begin
      exc_bit[index] = UNSET;
      inh_bit[index] = UNSET;
    end
    for (int index = 0; index < 32; index++) begin
      reset_cal[index] = UNSET;
      reset_run[index] = UNSET;
    end
    for (int index = 1; index <= 4; index++) begin
      overdrive[index] = UNSET;
      delay[index] = UNSET;
    end

    out = VRESET;
    excess = 0.0;
    threshold_error = 0.0;
    updated = 0.0;
    leak_removed = 0.0;
    accepted = 0;
    fire = 1'b0;
    pending = 1'b0;

    if ($value$plusargs("parameters=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0)
        $fatal(1, "neuron_model: cannot read %s", path);
      count = 0;
      while ($fscanf(file, "%s %f", name, value) == 2) begin
        set_parameter(name, value);
        count++;
      end
      if (!$feof(file))
        $fatal(1, "neuron_model: unreadable line after %0d parameters in %s", count, path);
      $fclose(file);
      check_parameters();
    end
  end

  always @(posedge en) begin
    check_parameters();
    if (leak_rate !== 2'd0)
      check_leak_parameters();
  end

  // packet of weight w: the bits' packets less the per-event offset that
  // the weight-15 packet shows beyond the sum of its four bits
  function automatic real packet(input logic [3:0] weight, input logic excitatory);
    real bits [0:3];
    real offset;
    real total;
    integer count;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      bits[bit_index] = excitatory ? exc_bit[bit_index] : inh_bit[bit_index];
    offset = (bits[0] + bits[1] + bits[2] + bits[3] - (excitatory ? exc_full : inh_full)) / 3.0;
    total = 0.0;
    count = 0;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (weight[bit_index]) begin
        total += bits[bit_index];
        count++;
      end
    return total - (count - 1) * offset;
  endfunction

  function automatic real reset_level();
    return cal ? reset_cal[trim] : reset_run[trim];
  endfunction

  // While an operation runs, Cl lies beside Cint and takes its share of
  // every packet.
  function automatic real packet_share();
    return leak_pulse === 1'b1 ? leak_a : 1.0;
  endfunction

  // leak and reset up to now
  task automatic advance();
    real elapsed;
    real fall;
    elapsed = ($realtime - updated) * 1.0e-9;
    updated = $realtime;
    if (rst !== 1'b0) begin
      out = reset_level();
      excess = 0.0;
      return;
    end
    fall = leak * elapsed;
    if (fall >= 0.0) begin
      if (out - fall >= floor_level) begin
        out -= fall;
      end else begin
        excess += fall - (out - floor_level);
        out = floor_level;
      end
    end else if (excess >= -fall) begin
      excess += fall;
    end else begin
      out -= fall + excess;
      excess = 0.0;
    end
  endtask

  // Below the floor the op-amp no longer holds sum, so the selected units
  // share charge with the capacitance on sum: inhibition drives sum towards
  // a level floor_swing above vreset, short of vth, and excitation pulls it
  // back to vreset before out moves again.
  task automatic excite(input logic [3:0] weight);
    real share;
    real left;
    advance();
    if (excess > 0.0) begin
      share = weight * floor_unit;
      left = (excess - share * SWING) / (1.0 + share);
      if (left >= 0.0) begin
        excess = left;
      end else begin
        out += packet_share() * packet(weight, 1'b1) * (-left) * (1.0 + share) / (share * SWING);
        excess = 0.0;
      end
    end else begin
      out += packet_share() * packet(weight, 1'b1);
      leak_removed += (1.0 - packet_share()) * packet(weight, 1'b1);
    end
    compare();
  endtask

  task automatic inhibit(input logic [3:0] weight);
    real step;
    real share;
    real part;
    advance();
    share = weight * floor_unit;
    if (excess > 0.0) begin
      excess = (excess + share * floor_swing) / (1.0 + share);
    end else begin
      step = packet_share() * packet(weight, 1'b0);
      if (out - step >= floor_level) begin
        out -= step;
      end else begin
        part = share * (step - (out - floor_level)) / step;
        excess = part * floor_swing / (1.0 + part);
        out = floor_level;
      end
    end
    compare();
  endtask

  // comparator delay against overdrive, straight lines between the runs'
  // points on log scales, and beyond the smallest point along its first line
  function automatic real rise_delay(input real above);
    real slope;
    int  point;
    if (above >= overdrive[4])
      return delay[4];
    point = 1;
    while (point < 3 && above > overdrive[point + 1])
      point++;
    slope = $ln(delay[point + 1] / delay[point]) / $ln(overdrive[point + 1] / overdrive[point]);
    return delay[point] * $exp(slope * $ln(above / overdrive[point]));
  endfunction

  // The threshold error is taken afresh at every comparison, because in a
  // gate netlist cal can fall a delta cycle before the final code reaches trim.
  function automatic real trip();
    if (cal)
      return trip_cal;
    threshold_error = trip_run - reset_run[trim] - SWING;
    return reset_run[trim] + SWING + threshold_error;
  endfunction

  // A pending rise is brought forward when the overdrive grows, as after a
  // slow crossing by the leak followed by a packet.
  task automatic compare();
    logic above;
    real  due;
    above = out > trip();
    due = $realtime + 1.0e9 * (above ? rise_delay(out - trip()) : fall_delay);
    if (above == fire) begin
      pending = 1'b0;
    end else if (!pending || fire_next != above) begin
      pending = 1'b1;
      fire_next = above;
      fire_due = due;
    end else if (above && due < fire_due) begin
      fire_due = due;
    end
  endtask

  // time steps of the leak and the comparator
  always begin
    #(TICK);
    advance();
    if (en === 1'b1) begin
      compare();
      if (pending && $realtime >= fire_due) begin
        fire = fire_next;
        pending = 1'b0;
      end
    end
  end

  // Leak operation: Cl joins Cint with no charge, so out - sum shrinks by a,
  // and the charge that S1 leaves on sum moves the level where out rests.
  // Below the floor the op-amp no longer holds sum, and the operation is
  // left out there.
  always @(posedge leak_pulse) begin
    advance();
    if (rst === 1'b0 && excess == 0.0) begin
      leak_removed += (1.0 - leak_a) * (out - reset_run[trim] - leak_rest);
      out = reset_run[trim] + leak_rest + leak_a * (out - reset_run[trim] - leak_rest);
      compare();
    end
  end

  always @(negedge rst) begin
    advance();
    out = reset_run[trim] + release_step;
    accepted = 0;
    leak_removed = 0.0;
  end

  // accept is sampled at the strobe's rise, as in the synapse's latch
  always @(posedge exc_ev)
    if (accept === 1'b1) begin : excitatory_event
      logic [3:0] weight;
      weight = exc_w;
      accepted++;
      #(1.0e9 * packet_delay) excite(weight);
    end

  always @(posedge inh_ev)
    if (accept === 1'b1) begin : inhibitory_event
      logic [3:0] weight;
      weight = inh_w;
      accepted++;
      #(1.0e9 * packet_delay) inhibit(weight);
    end

  assign vmem = out;

endmodule
