`timescale 1ns / 1ps

module controller_tb;

  localparam real PERIOD       = 10000.0;
  localparam real VRESET       = 0.6;
  localparam real SWING        = 0.25;
  localparam real EXC_15       = 35.6e-3;
  localparam real TRIP_RUN     = 0.8503;
  localparam real RELEASE_STEP = 0.3e-3;
  localparam real LEAK_A       = 1.0 / 1.01;
  localparam real LEAK_REST    = 1.0e-3;
  localparam int  FIRST_TRIAL  = 3;
  localparam int  CLOCK_LIMIT  = 40;
  localparam int  STROBE_LIMIT = 40;

  localparam int LEVELS     = 0;
  localparam int STUCK_HIGH = 1;
  localparam int STUCK_LOW  = 2;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       exc_ev = 1'b0;
  logic [3:0] exc_w = 4'd0;
  logic       inh_ev = 1'b0;
  logic [3:0] inh_w = 4'd0;
  logic [1:0] leak_rate = 2'd0;
  logic [1:0] refractory = 2'd0;
  logic       trim_load = 1'b0;
  logic [4:0] trim_in = 5'd0;
  logic       spike, done;
  logic [4:0] trim_code;
  real        vmem;

  neuron_model dut (
    .clk        (clk),
    .en         (en),
    .exc_ev     (exc_ev),
    .exc_w      (exc_w),
    .inh_ev     (inh_ev),
    .inh_w      (inh_w),
    .leak_rate  (leak_rate),
    .refractory (refractory),
    .trim_load  (trim_load),
    .trim_in    (trim_in),
    .spike      (spike),
    .done       (done),
    .trim_code  (trim_code),
    .vmem       (vmem)
  );

  always #(PERIOD / 2) clk = ~clk;

  // checks
  string case_name;
  int    checks = 0;
  int    failures = 0;

  task automatic check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  function automatic bit same_time(input real first, input real second);
    return first - second < 0.001 && second - first < 0.001;
  endfunction

  // column of the case: reset levels around the trip at vreset
  real offset;
  real step;

  function automatic real level(input int code);
    return VRESET + offset + (code - 15.5) * step;
  endfunction

  task automatic load_parameters(input real case_offset, input real case_step);
    offset = case_offset;
    step = case_step;
    dut.set_parameter("exc_1", 2.38e-3);
    dut.set_parameter("exc_2", 4.76e-3);
    dut.set_parameter("exc_4", 9.52e-3);
    dut.set_parameter("exc_8", 19.04e-3);
    dut.set_parameter("exc_15", EXC_15);
    dut.set_parameter("inh_1", 2.38e-3);
    dut.set_parameter("inh_2", 4.76e-3);
    dut.set_parameter("inh_4", 9.52e-3);
    dut.set_parameter("inh_8", 19.04e-3);
    dut.set_parameter("inh_15", 35.6e-3);
    dut.set_parameter("leak", -1.0);
    dut.set_parameter("floor", 0.03);
    dut.set_parameter("floor_unit", 0.0095);
    dut.set_parameter("floor_swing", SWING);
    for (int code = 0; code < 32; code++) begin
      dut.set_parameter($sformatf("reset_cal_%0d", code), level(code));
      dut.set_parameter($sformatf("reset_run_%0d", code), level(code) + step / 2.0);
    end
    dut.set_parameter("trip_cal", VRESET);
    dut.set_parameter("trip_run", TRIP_RUN);
    dut.set_parameter("overdrive_1", 0.5e-3);
    dut.set_parameter("overdrive_2", 2.5e-3);
    dut.set_parameter("overdrive_3", 10.0e-3);
    dut.set_parameter("overdrive_4", 30.0e-3);
    dut.set_parameter("delay_1", 2.0e-6);
    dut.set_parameter("delay_2", 1.0e-6);
    dut.set_parameter("delay_3", 0.5e-6);
    dut.set_parameter("delay_4", 0.3e-6);
    dut.set_parameter("fall_delay", 0.5e-6);
    dut.set_parameter("packet_delay", 0.3e-6);
    dut.set_parameter("release_step", RELEASE_STEP);
    dut.set_parameter("leak_a", LEAK_A);
    dut.set_parameter("leak_rest", LEAK_REST);
    dut.check_parameters();
    dut.check_leak_parameters();
  endtask

  task automatic configure(input logic [1:0] rate, input logic [1:0] periods, input logic load,
                           input logic [4:0] code);
    leak_rate = rate;
    refractory = periods;
    trim_load = load;
    trim_in = code;
  endtask

  // Search rule: each step sets the next bit from the top, and a comparator
  // that fires clears it again. A search that ends at 0 or 31 runs once more.
  int presented [0:9];
  int steps;
  int final_code;

  function automatic bit fires(input int mode, input int code);
    if (mode == STUCK_HIGH)
      return 1'b1;
    if (mode == STUCK_LOW)
      return 1'b0;
    return level(code) > VRESET;
  endfunction

  task automatic plan_search(input int first_mode, input int second_mode);
    int code;
    int trial;
    steps = 0;
    code = 0;
    if (trim_load) begin
      final_code = trim_in;
      return;
    end
    for (int search = 0; search < 2; search++) begin
      code = 0;
      for (int position = 4; position >= 0; position--) begin
        trial = code | (1 << position);
        presented[steps] = trial;
        steps++;
        if (!fires(search == 0 ? first_mode : second_mode, trial))
          code = trial;
      end
      if (code != 0 && code != 31)
        break;
    end
    final_code = code;
  endtask

  // Every leak pulse must run from a falling edge to the next rising edge
  // with rst and cal low.
  int  leak_pulses = 0;
  real clock_fall = -1.0;
  real clock_rise = -1.0;
  real leak_rise = -1.0;
  real leak_spacing = 0.0;
  real leak_last = -1.0;

  always @(negedge clk)
    clock_fall = $realtime;

  always @(posedge clk)
    clock_rise = $realtime;

  always @(posedge dut.leak_pulse) begin
    leak_pulses++;
    leak_rise = $realtime;
    check(same_time(leak_rise, clock_fall) && clk === 1'b0,
          $sformatf("leak rose at %.3f us, not at a falling clock edge", leak_rise / 1000.0));
    check(dut.rst === 1'b0 && dut.cal === 1'b0,
          $sformatf("leak rose at %.3f us with rst %b and cal %b", leak_rise / 1000.0, dut.rst, dut.cal));
    if (leak_spacing > 0.0) begin
      if (leak_last >= 0.0)
        check(same_time(leak_rise - leak_last, leak_spacing),
              $sformatf("leak pulses at %.3f and %.3f us, expected %.0f us apart", leak_last / 1000.0,
                        leak_rise / 1000.0, leak_spacing / 1000.0));
      leak_last = leak_rise;
    end
  end

  always @(negedge dut.leak_pulse)
    if (en === 1'b1) begin
      check(same_time($realtime, clock_rise) && same_time($realtime - leak_rise, PERIOD / 2),
            $sformatf("leak pulse from %.3f to %.3f us, not the low half of one period",
                      leak_rise / 1000.0, $realtime / 1000.0));
      check(dut.rst === 1'b0 && dut.cal === 1'b0,
            $sformatf("leak fell at %.3f us with rst %b and cal %b", $realtime / 1000.0, dut.rst, dut.cal));
    end

  real enable_time;
  real done_time;

  always @(posedge done)
    done_time = $realtime;

  // En rises 2.5 us after a falling edge, so edge 1 is the first rising
  // edge 2.5 us later. A late enable rises 1 ns after a rising edge, which
  // is the longest wait for edge 1.
  task automatic calibrate(input int first_mode, input int second_mode, input bit late_enable = 0);
    int  done_edge;
    int  rst_edge;
    int  checked_steps;
    int  cal_errors;
    int  accept_errors;
    int  spike_errors;
    int  code_errors;
    int  leak_before;
    bit  forced;
    plan_search(first_mode, second_mode);
    done_edge = 0;
    rst_edge = 0;
    checked_steps = 0;
    cal_errors = 0;
    accept_errors = 0;
    spike_errors = 0;
    code_errors = 0;
    leak_before = leak_pulses;

    if (late_enable) begin
      @(posedge clk);
      #1;
    end else begin
      @(negedge clk);
      #(PERIOD / 4);
    end
    forced = first_mode != LEVELS;
    if (first_mode == STUCK_HIGH)
      force dut.fire = 1'b1;
    else if (first_mode == STUCK_LOW)
      force dut.fire = 1'b0;
    en = 1'b1;
    enable_time = $realtime;
    done_time = -1.0;

    for (int edge_count = 1; edge_count <= CLOCK_LIMIT && rst_edge == 0; edge_count++) begin
      @(posedge clk);
      #1;
      if (done_edge == 0 && edge_count >= FIRST_TRIAL && edge_count < FIRST_TRIAL + steps) begin
        check(dut.trim === 5'(presented[edge_count - FIRST_TRIAL]),
              $sformatf("search step %0d at edge %0d: trim %b, expected %b", edge_count - FIRST_TRIAL + 1,
                        edge_count, dut.trim, 5'(presented[edge_count - FIRST_TRIAL])));
        checked_steps++;
      end
      if (done === 1'b0 && trim_load && dut.trim !== 5'b10000)
        code_errors++;
      if (trim_code !== dut.trim)
        code_errors++;
      if (done_edge == 0 && done === 1'b1)
        done_edge = edge_count;
      else if (done_edge != 0 && dut.rst === 1'b0)
        rst_edge = edge_count;
      if (dut.cal !== ~done)
        cal_errors++;
      if (rst_edge == 0 && dut.accept !== 1'b0)
        accept_errors++;
      if (spike !== 1'b0)
        spike_errors++;
      if (forced && (done_edge != 0 || (second_mode != first_mode && edge_count == FIRST_TRIAL + 5))) begin
        release dut.fire;
        forced = 0;
      end
    end
    if (forced)
      release dut.fire;

    if (done_edge == 0) begin
      check(0, $sformatf("calibration did not end within %0d clocks", CLOCK_LIMIT));
      check(0, "final code not reached");
      check(0, "rst did not fall");
      check(0, "trim_code not checked at the end");
    end else begin
      $display("%s: code %0d, done at rising edge %0d after en (%.3f us)", case_name, dut.trim,
               done_edge, (done_time - enable_time) / 1000.0);
      check(done_edge == FIRST_TRIAL + steps,
            $sformatf("done at edge %0d, expected %0d", done_edge, FIRST_TRIAL + steps));
      check(dut.trim === 5'(final_code), $sformatf("final code %0d, expected %0d", dut.trim, final_code));
      check(rst_edge == done_edge + 1,
            $sformatf("rst fell at edge %0d, one clock after done at %0d expected", rst_edge, done_edge));
      check(trim_code === 5'(final_code), $sformatf("trim_code %0d, expected %0d", trim_code, final_code));
    end
    check(checked_steps == steps, $sformatf("%0d of %0d search steps seen", checked_steps, steps));
    check(code_errors == 0, $sformatf("trim or trim_code unexpected at %0d edges", code_errors));
    check(leak_pulses == leak_before, $sformatf("%0d leak pulses in calibration", leak_pulses - leak_before));
    check(cal_errors == 0, $sformatf("cal unlike ~done at %0d edges", cal_errors));
    check(accept_errors == 0, $sformatf("accept high in calibration at %0d edges", accept_errors));
    check(spike_errors == 0, $sformatf("spike high in calibration at %0d edges", spike_errors));
    if (rst_edge != 0) begin
      check(dut.threshold_error - (TRIP_RUN - level(final_code) - step / 2.0 - SWING) < 1.0e-9
            && (TRIP_RUN - level(final_code) - step / 2.0 - SWING) - dut.threshold_error < 1.0e-9,
            $sformatf("threshold error %g V, expected %g V", dut.threshold_error,
                      TRIP_RUN - level(final_code) - step / 2.0 - SWING));
    end
  endtask

  task automatic stop;
    en = 1'b0;
    exc_ev = 1'b0;
    #(PERIOD);
  endtask

  task automatic outputs_at_reset(input string when);
    check(dut.rst === 1'b1, $sformatf("%s: rst %b", when, dut.rst));
    check(dut.cal === 1'b1, $sformatf("%s: cal %b", when, dut.cal));
    check(dut.trim === 5'b10000, $sformatf("%s: trim %b", when, dut.trim));
    check(dut.accept === 1'b0, $sformatf("%s: accept %b", when, dut.accept));
    check(spike === 1'b0, $sformatf("%s: spike %b", when, spike));
    check(done === 1'b0, $sformatf("%s: done %b", when, done));
    check(trim_code === 5'b10000, $sformatf("%s: trim_code %b", when, trim_code));
    check(dut.leak_pulse === 1'b0, $sformatf("%s: leak %b", when, dut.leak_pulse));
  endtask

  // records of the spike and its reset
  bit  watching = 0;
  real fire_rise;
  real spike_rise;
  real spike_fall;
  real rst_rise;
  real rst_fall;
  int  spikes;

  always @(posedge dut.fire)
    if (watching && fire_rise < 0.0)
      fire_rise = $realtime;

  always @(posedge spike)
    if (watching) begin
      spikes++;
      if (spike_rise < 0.0)
        spike_rise = $realtime;
    end

  always @(negedge spike)
    if (watching && spike_rise >= 0.0 && spike_fall < 0.0)
      spike_fall = $realtime;

  always @(posedge dut.rst)
    if (watching && rst_rise < 0.0)
      rst_rise = $realtime;

  always @(negedge dut.rst)
    if (watching && rst_rise >= 0.0 && rst_fall < 0.0)
      rst_fall = $realtime;

  task automatic start_watching;
    fire_rise = -1.0;
    spike_rise = -1.0;
    spike_fall = -1.0;
    rst_rise = -1.0;
    rst_fall = -1.0;
    spikes = 0;
    watching = 1;
  endtask

  // Strobes rise 0.5 us after every clock edge (5 us apart), so that a trip
  // never falls on the edge that samples it. The model's count of accepted
  // events tells whether each strobe was taken.
  real strobe_rise [0:STROBE_LIMIT - 1];
  bit  strobe_taken [0:STROBE_LIMIT - 1];

  task automatic strobe(input int index, input logic [3:0] weight);
    int earlier;
    @(clk);
    #400;
    exc_w = weight;
    #107;
    earlier = dut.accepted;
    exc_ev = 1'b1;
    strobe_rise[index] = $realtime;
    #1;
    strobe_taken[index] = dut.accepted == earlier + 1;
    #1600;
    exc_ev = 1'b0;
  endtask

  // A weight-15 train to the trip, then weight 1 through the dead time. The
  // train starts after the given number of clock edges, so that the trip
  // follows a strobe after a rising edge (one strobe before the sampling
  // edge) or after a falling edge (strobes between the trip and the edge).
  task automatic spike_and_dead_time(input int delay_edges, input int periods);
    real start;
    real sample_edge;
    real dead_end;
    int  needed;
    int  after;
    int  before_trip;
    int  lost;
    bit  expected;

    after = 6 + 2 * periods;
    start = level(final_code) + step / 2.0 + RELEASE_STEP;
    needed = 0;
    while (start + needed * EXC_15 <= TRIP_RUN && needed < STROBE_LIMIT - after)
      needed++;

    repeat (delay_edges) @(clk);
    start_watching();
    for (int index = 0; index < needed + after; index++)
      strobe(index, index < needed ? 4'd15 : 4'd1);
    #(2 * PERIOD);
    watching = 0;

    if (fire_rise < 0.0) begin
      check(0, $sformatf("no trip in %0d strobes", needed + after));
      check(0, "spike not timed");
      check(0, "spike length not measured");
      check(0, "rst rise not timed");
      check(0, "rst fall not timed");
      check(0, "dead time not checked");
      return;
    end

    before_trip = 0;
    for (int index = 0; index < needed + after; index++)
      if (strobe_rise[index] < fire_rise && strobe_taken[index])
        before_trip++;
    check(before_trip == needed, $sformatf("trip after %0d accepted weight-15 strobes, expected %0d",
                                           before_trip, needed));

    sample_edge = ($floor(fire_rise / PERIOD) + 1.0) * PERIOD;
    dead_end = sample_edge + periods * PERIOD;
    check(same_time(spike_rise, sample_edge),
          $sformatf("spike rose at %.3f us, trip at %.3f us, expected the next falling edge at %.3f us",
                    spike_rise / 1000.0, fire_rise / 1000.0, sample_edge / 1000.0));
    check(spike_fall >= 0.0 && same_time(spike_fall - spike_rise, PERIOD),
          $sformatf("spike high for %.3f us", (spike_fall - spike_rise) / 1000.0));
    check(same_time(rst_rise, spike_rise), $sformatf("rst rose at %.3f us", rst_rise / 1000.0));
    check(rst_fall >= 0.0 && same_time(rst_fall, dead_end), $sformatf("rst fell at %.3f us, expected %.3f us",
                                                                     rst_fall / 1000.0, dead_end / 1000.0));
    check(spikes == 1, $sformatf("%0d spikes, expected 1", spikes));

    lost = 0;
    for (int index = 0; index < needed + after; index++) begin
      expected = strobe_rise[index] < fire_rise || strobe_rise[index] > dead_end;
      if (!strobe_taken[index])
        lost++;
      check(strobe_taken[index] == expected,
            $sformatf("strobe %0d at %.3f us (trip %.3f us, rst fall %.3f us): accepted %b, expected %b",
                      index, strobe_rise[index] / 1000.0, fire_rise / 1000.0, dead_end / 1000.0,
                      strobe_taken[index], expected));
    end
    $display("%s: trip after %0d strobes, %0d strobes lost in %0d periods of reset", case_name, before_trip, lost,
             periods);
  endtask

  // leak pulses in the given number of periods from a rising edge, each
  // the given number of periods after the one before
  task automatic count_leak(input int periods, input int expected, input string when, input int every = 1);
    int earlier;
    @(posedge clk);
    #1;
    earlier = leak_pulses;
    leak_last = -1.0;
    leak_spacing = every * PERIOD;
    repeat (periods) @(posedge clk);
    #1;
    leak_spacing = 0.0;
    check(leak_pulses - earlier == expected,
          $sformatf("%s: %0d leak pulses in %0d periods, expected %0d", when, leak_pulses - earlier, periods,
                    expected));
  endtask

  function automatic bit near(input real value, input real expected, input real tolerance);
    return value - expected <= tolerance && expected - value <= tolerance;
  endfunction

  // One operation with out above its resting level, then one weight-15
  // packet inside an operation and one outside
  task automatic leak_operation_check;
    real start_level;
    real end_level;
    real expected;
    bit  found;

    exc_w = 4'd15;
    @(posedge clk);
    #500;
    exc_ev = 1'b1;
    #1500;
    exc_ev = 1'b0;
    found = 0;
    for (int period = 0; period < 4 && !found; period++) begin
      @(posedge clk);
      #(PERIOD / 2 - 1);
      start_level = vmem;
      expected = dut.reset_run[dut.trim] + LEAK_REST
               + LEAK_A * (start_level - dut.reset_run[dut.trim] - LEAK_REST);
      @(negedge clk);
      #1;
      found = dut.leak_pulse === 1'b1;
    end
    end_level = vmem;
    check(found, "no leak operation within 4 periods");
    check(near(end_level, expected, 1.0e-6),
          $sformatf("leak operation took out from %.6f to %.6f V, expected %.6f V", start_level, end_level,
                    expected));

    #(500 - 1);
    start_level = vmem;
    exc_ev = 1'b1;
    #1000;
    end_level = vmem;
    check(dut.leak_pulse === 1'b1 && near(end_level - start_level, LEAK_A * EXC_15, 5.0e-6),
          $sformatf("packet in a leak operation %.6f V, expected %.6f V", end_level - start_level,
                    LEAK_A * EXC_15));
    #500;
    exc_ev = 1'b0;

    @(posedge clk);
    #500;
    start_level = vmem;
    exc_ev = 1'b1;
    #1000;
    end_level = vmem;
    check(dut.leak_pulse === 1'b0 && near(end_level - start_level, EXC_15, 5.0e-6),
          $sformatf("packet outside a leak operation %.6f V, expected %.6f V", end_level - start_level, EXC_15));
    #500;
    exc_ev = 1'b0;
  endtask

  // weight-15 strobes to a spike, then the lengths of spike and rst
  task automatic spike_by_train(input int periods);
    start_watching();
    begin : train
      for (int index = 0; index < STROBE_LIMIT; index++) begin
        strobe(index, 4'd15);
        if (spike === 1'b1)
          disable train;
      end
    end
    repeat (periods + 2) @(negedge clk);
    #1;
    watching = 0;
    if (spike_rise < 0.0) begin
      check(0, $sformatf("no spike within %0d strobes", STROBE_LIMIT));
      check(0, "spike length not measured");
      check(0, "reset length not measured");
      return;
    end
    check(spike_fall >= 0.0 && same_time(spike_fall - spike_rise, PERIOD),
          $sformatf("spike high for %.3f us", (spike_fall - spike_rise) / 1000.0));
    check(rst_fall >= 0.0 && same_time(rst_fall - spike_rise, periods * PERIOD),
          $sformatf("rst high for %.3f us after the spike, expected %0d periods", (rst_fall - spike_rise) / 1000.0,
                    periods));
  endtask

  task automatic leak_case(input int code);
    int every;
    every = 1 << (code - 1);
    case_name = $sformatf("leak code %0d, refractory code %0d", code, code);
    configure(2'(code), 2'(code), 0, 0);
    load_parameters(-2.0 * 0.8e-3, 0.8e-3);
    calibrate(LEVELS, LEVELS);
    count_leak(16, 16 / every, "after calibration", every);
    leak_operation_check();
    spike_by_train(1 << code);
    count_leak(8, 8 / every, "after the spike", every);
    stop();
  endtask

  task automatic calibration_case(input string name, input real case_offset, input real case_step,
                                  input int first_mode, input int second_mode);
    case_name = name;
    load_parameters(case_offset, case_step);
    calibrate(first_mode, second_mode);
    stop();
  endtask

  initial begin
    #1;

    // known offsets, codes inside the range
    calibration_case("offset +4 steps of 0.65 mV", 4.0 * 0.65e-3, 0.65e-3, LEVELS, LEVELS);
    calibration_case("offset -6 steps of 0.65 mV", -6.0 * 0.65e-3, 0.65e-3, LEVELS, LEVELS);
    calibration_case("offset 0 with steps of 0.9 mV", 0.0, 0.9e-3, LEVELS, LEVELS);
    calibration_case("offset +7 steps of 1.2 mV", 7.0 * 1.2e-3, 1.2e-3, LEVELS, LEVELS);
    calibration_case("offset -9 steps of 1.2 mV", -9.0 * 1.2e-3, 1.2e-3, LEVELS, LEVELS);
    calibration_case("offset -15 steps of 1 mV, one code from the top", -15.0e-3, 1.0e-3, LEVELS, LEVELS);

    // range ends, with the repeated search
    calibration_case("offset +15 steps of 1 mV, code 0", 15.0e-3, 1.0e-3, LEVELS, LEVELS);
    calibration_case("offset +20 steps of 1 mV, beyond the bottom", 20.0e-3, 1.0e-3, LEVELS, LEVELS);
    calibration_case("offset -20 steps of 1 mV, beyond the top", -20.0e-3, 1.0e-3, LEVELS, LEVELS);

    // comparator stuck
    calibration_case("fire stuck high", 0.0, 1.0e-3, STUCK_HIGH, STUCK_HIGH);
    calibration_case("fire stuck low", 0.0, 1.0e-3, STUCK_LOW, STUCK_LOW);
    calibration_case("fire stuck high in the first search only", 4.0 * 0.65e-3, 0.65e-3, STUCK_HIGH, LEVELS);

    // leak off, then every leak code with a refractory period
    case_name = "leak code 0";
    configure(0, 0, 0, 0);
    load_parameters(-2.0 * 0.8e-3, 0.8e-3);
    calibrate(LEVELS, LEVELS);
    count_leak(16, 0, "leak off");
    stop();

    for (int code = 1; code <= 3; code++)
      leak_case(code);
    configure(0, 0, 0, 0);

    // loaded trim, also with the comparator stuck
    for (int index = 0; index < 4; index++) begin
      configure(0, 0, 1, 5'(index == 0 ? 0 : index == 1 ? 9 : index == 2 ? 22 : 31));
      calibration_case($sformatf("loaded trim %0d", trim_in), 0.0, 1.0e-3, LEVELS, LEVELS);
    end
    configure(0, 0, 1, 5'd12);
    calibration_case("loaded trim 12 with fire stuck high", 0.0, 1.0e-3, STUCK_HIGH, STUCK_HIGH);
    configure(0, 0, 0, 0);

    // longest calibration: en just after a rising edge and a repeated search
    case_name = "fire held low from a late enable";
    load_parameters(0.0, 1.0e-3);
    calibrate(STUCK_LOW, STUCK_LOW, 1);
    $display("cal_time_repeat_us = %.3f", (done_time - enable_time) / 1000.0);
    stop();

    // every refractory count
    for (int code = 0; code <= 3; code++) begin
      case_name = $sformatf("refractory code %0d", code);
      configure(0, 2'(code), 0, 0);
      load_parameters(-2.0 * 0.8e-3, 0.8e-3);
      calibrate(LEVELS, LEVELS);
      spike_and_dead_time(0, 1 << code);
      stop();
    end
    configure(0, 0, 0, 0);

    // configuration changed while en is high, taken at the next enable
    case_name = "configuration changed while en is high";
    load_parameters(-2.0 * 0.8e-3, 0.8e-3);
    calibrate(LEVELS, LEVELS);
    configure(1, 3, 1, 5'd3);
    spike_and_dead_time(0, 1);
    count_leak(16, 0, "leak code 1 set while en is high");
    check(dut.trim === 5'(final_code) && trim_code === 5'(final_code),
          $sformatf("trim %0d and trim_code %0d after trim_load was raised, expected %0d", dut.trim, trim_code,
                    final_code));
    stop();
    case_name = "configuration taken at the next enable";
    load_parameters(-2.0 * 0.8e-3, 0.8e-3);
    calibrate(LEVELS, LEVELS);
    count_leak(16, 16, "leak code 1");
    spike_by_train(8);
    stop();
    configure(0, 0, 0, 0);

    // The configuration is taken at the first two rising edges after en
    // rises, so a change between them is taken and one after the second
    // edge is not.
    case_name = "configuration changed between edges 1 and 2 after en";
    load_parameters(-2.0 * 0.8e-3, 0.8e-3);
    fork
      begin
        @(posedge en);
        @(posedge clk);
        #1000;
        configure(2, 0, 0, 0);
        @(posedge clk);
        #1000;
        configure(1, 0, 0, 0);
      end
    join_none
    calibrate(LEVELS, LEVELS);
    count_leak(16, 8, "leak code 2 set between edges 1 and 2, code 1 after edge 2", 2);
    stop();
    configure(0, 0, 0, 0);

    // spike reset and dead time
    case_name = "spike and dead time";
    load_parameters(-2.0 * 0.8e-3, 0.8e-3);
    calibrate(LEVELS, LEVELS);
    spike_and_dead_time(0, 1);
    stop();

    case_name = "spike and dead time, train one clock edge later";
    load_parameters(-2.0 * 0.8e-3, 0.8e-3);
    calibrate(LEVELS, LEVELS);
    spike_and_dead_time(1, 1);
    stop();

    // en falling in the search
    case_name = "en falling in the search";
    load_parameters(3.0 * 0.7e-3, 0.7e-3);
    @(negedge clk);
    #(PERIOD / 4);
    en = 1'b1;
    repeat (7) @(posedge clk);
    #2000;
    en = 1'b0;
    #1;
    outputs_at_reset("1 ns after en fell at search step 3");
    #3000;
    outputs_at_reset("3 us after en fell");
    case_name = "fresh calibration after en fell in the search";
    calibrate(LEVELS, LEVELS);
    stop();

    // en falling in a spike reset
    case_name = "en falling in a spike reset";
    load_parameters(1.0e-3, 1.0e-3);
    calibrate(LEVELS, LEVELS);
    begin : train
      for (int index = 0; index < STROBE_LIMIT; index++) begin
        strobe(index, 4'd15);
        if (spike === 1'b1)
          disable train;
      end
    end
    if (spike !== 1'b1) begin
      check(0, $sformatf("no spike within %0d strobes", STROBE_LIMIT));
      for (int output_index = 0; output_index < 6; output_index++)
        check(0, "reset values not checked");
    end else begin
      #1000;
      en = 1'b0;
      #1;
      outputs_at_reset("1 ns after en fell in the spike reset");
    end
    exc_ev = 1'b0;
    #3000;
    case_name = "fresh calibration after en fell in a spike reset";
    calibrate(LEVELS, LEVELS);
    stop();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(4000.0 * PERIOD);
    $fatal(1, "controller_tb: time-out after 4000 clocks");
  end

endmodule
