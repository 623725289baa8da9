`timescale 1ns / 1ps

module model_train;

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

  neuron_model dut (.*);

  // clock and enable as in the column decks
  initial begin
    #5us;
    forever begin
      clk = 1'b1;
      #5us;
      clk = 1'b0;
      #5us;
    end
  end

  initial begin
    integer code;
    if ($value$plusargs("leak_rate=%d", code))
      leak_rate = code[1:0];
    #60us en = 1'b1;
  end

  // events from the list: weights set 1 us before the rise, strobe 1.5 us high
  string  events;
  integer channel, count, rise, excitatory, inhibitory, last;

  initial begin
    if (!$value$plusargs("events=%s", events))
      $fatal(1, "no +events=FILE");
    channel = $fopen(events, "r");
    if (channel == 0)
      $fatal(1, "cannot open %s", events);
    last = 0;
    while (!$feof(channel)) begin
      count = $fscanf(channel, "%d %d %d\n", rise, excitatory, inhibitory);
      if (count != 3)
        $fatal(1, "%s: unreadable line after %0d ns", events, last);
      if (rise - 1000 < $time)
        $fatal(1, "%s: event at %0d ns comes too soon", events, rise);
      #(rise - 1000 - $time);
      if (excitatory != 0)
        exc_w = excitatory[3:0];
      if (inhibitory != 0)
        inh_w = inhibitory[3:0];
      #1000;
      exc_ev = excitatory != 0;
      inh_ev = inhibitory != 0;
      #1500;
      exc_ev = 1'b0;
      inh_ev = 1'b0;
      last = rise;
    end
    $fclose(channel);
    #100us;
    $display("end %0.3f", $realtime);
    $finish;
  end

  // windows, trips and spikes
  integer window = 0;
  logic   armed = 1'b0;

  always @(negedge dut.rst) begin
    if (window == 0)
      $display("release %0.3f code %0d threshold_error %0.9g", $realtime, dut.trim, dut.threshold_error);
    window = window + 1;
    armed  = 1'b1;
  end

  // the charge that leak operations took since the reset, and the rise of
  // out, both in volts
  always @(posedge dut.fire)
    if (armed) begin
      $display("fire %0d %0.3f %0d", window, $realtime, dut.accepted);
      if (leak_rate != 2'd0)
        $display("leak %0d %0.9g %0.9g", window, dut.leak_removed, dut.out - dut.reset_run[dut.trim] - dut.release_step);
      armed = 1'b0;
    end

  always @(posedge spike)
    if (window > 0)
      $display("spike %0d %0.3f", window, $realtime);

  // out at the times of an optional list, in ns
  string  samples;
  integer sample_channel, sample_count, sample_time;

  initial
    if ($value$plusargs("samples=%s", samples)) begin
      sample_channel = $fopen(samples, "r");
      if (sample_channel == 0)
        $fatal(1, "cannot open %s", samples);
      while (!$feof(sample_channel)) begin
        sample_count = $fscanf(sample_channel, "%d\n", sample_time);
        if (sample_count != 1 || sample_time < $time)
          $fatal(1, "%s: unreadable or unordered time after %0t", samples, $time);
        #(sample_time - $time);
        $display("sample %0d %0.9g", sample_time, dut.out);
      end
      $fclose(sample_channel);
    end

endmodule
