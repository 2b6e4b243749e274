// Self-checking bench of the sequencer around the behavioural channel.

`timescale 1ns / 1ps

module cradig_seq_tb;

  // STANDARD FRAME
  localparam int  RESET_LAST   = 7;
  localparam int  AZ_FIRST     = 2;
  localparam int  AZ_LAST      = 5;
  localparam int  WINDOW_FIRST = 8;
  localparam int  WINDOW_LAST  = 199;
  localparam int  SAMPLE_FIRST = 200;
  localparam int  SAMPLE_LAST  = 207;
  localparam int  FRAME_LAST   = 208;
  localparam int  LOAD_LAST    = 8;       // rld released one cycle after rst

  // LOW-NOISE FRAME
  // rld stays high through the frame and az is that of the standard frame.
  localparam int  LOWNOISE_RESET_LAST          = 15;
  localparam int  LOWNOISE_RESET_SAMPLE_FIRST  = 12;   // smp rises while rst is still high
  localparam int  LOWNOISE_RESET_SAMPLE_LAST   = 25;
  localparam int  LOWNOISE_WINDOW_FIRST        = 26;
  localparam int  LOWNOISE_WINDOW_LAST         = 191;
  localparam int  LOWNOISE_SIGNAL_SAMPLE_FIRST = 208;
  localparam int  LOWNOISE_SIGNAL_SAMPLE_LAST  = 215;
  localparam int  LOWNOISE_FRAME_LAST          = 216;

  localparam int  SYNC_STAGES = 2;       // rst_n and pd_req synchronisers
  localparam real PERIOD      = 250.0;   // ns
  localparam int  SHOWN       = 40;      // mismatches printed in full

  // TIMES AFTER RST FALLS
  localparam real INTEGRATION           = 200 * PERIOD;   // to the signal sample in either mode
  localparam real RESET_SAMPLE          = 10 * PERIOD;
  localparam real LAST_STROBE           = (WINDOW_LAST - WINDOW_FIRST) * PERIOD + PERIOD / 2;
  localparam real LOWNOISE_FIRST_STROBE = (LOWNOISE_WINDOW_FIRST - LOWNOISE_RESET_LAST - 1) * PERIOD + PERIOD / 2;
  localparam real LOWNOISE_LAST_STROBE  = (LOWNOISE_WINDOW_LAST - LOWNOISE_RESET_LAST - 1) * PERIOD + PERIOD / 2;

  // CHANNEL
  localparam real VREF  = 0.75;
  localparam real VTH   = 1.25;
  localparam real UNIT  = 125e-15;
  localparam real RATIO = 32.0;

  logic clk = 1'b0;
  logic rst_n;
  logic pd_req = 1'b1;
  logic start = 1'b0;
  logic lownoise = 1'b0;
  logic latched_gain;
  logic pd, rst, rld, az, win, smp, gain, valid, rvalid, ready;

  int failures = 0;
  int checked = 0;
  int frames_done = 0;
  int lownoise_frames_done = 0;
  int wake_cycles;

  always #(PERIOD / 2) clk = ~clk;

  // DUT
  cradig_seq dut (
    .clk, .rst_n, .pd_req, .start, .lownoise, .latched_gain,
    .pd, .rst, .rld, .az, .win, .smp, .gain, .valid, .rvalid, .ready
  );

  cradig_channel_model #(.VREF(VREF), .VTH(VTH), .UNIT(UNIT), .RATIO(RATIO)) channel (
    .clk, .rst, .az, .win, .smp, .pd, .latched_gain
  );

  initial wake_cycles = dut.WAKE_CYCLES;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("%t FAIL %s", $realtime, message);
  endtask

  // REFERENCE SEQUENCE
  typedef enum {DOWN, WAKE, IDLE, FRAME} mode_t;

  mode_t                  mode;
  int                     cycle;
  int                     released;
  logic [SYNC_STAGES-1:0] pd_line;
  logic                   frame_lownoise;   // mode taken with start
  logic                   expected_gain;
  logic                   expected_valid;
  logic                   expected_rvalid;

  function automatic int last_cycle();
    return frame_lownoise === 1'b1 ? LOWNOISE_FRAME_LAST : FRAME_LAST;
  endfunction

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode            <= DOWN;
      cycle           <= 0;
      released        <= 0;
      pd_line         <= '1;
      frame_lownoise  <= 1'b0;
      expected_gain   <= 1'b0;
      expected_valid  <= 1'b0;
      expected_rvalid <= 1'b0;
    end else if (released < SYNC_STAGES) begin
      released <= released + 1;
    end else begin
      pd_line <= {pd_line[SYNC_STAGES-2:0], pd_req};
      if (pd_line[SYNC_STAGES-1]) begin
        mode            <= DOWN;
        cycle           <= 0;
        expected_valid  <= 1'b0;
        expected_rvalid <= 1'b0;
      end else begin
        case (mode)
          DOWN: begin
            mode  <= WAKE;
            cycle <= 0;
          end
          WAKE:
            if (cycle == wake_cycles - 1) begin
              mode  <= IDLE;
              cycle <= 0;
              if (start === 1'b1) begin
                mode           <= FRAME;
                frame_lownoise <= lownoise;
              end
            end else begin
              cycle <= cycle + 1;
            end
          IDLE:
            if (start) begin
              mode           <= FRAME;
              cycle          <= 0;
              frame_lownoise <= lownoise;
            end
          FRAME: begin
            if (cycle == last_cycle()) begin
              mode  <= IDLE;
              cycle <= 0;
              if (start === 1'b1) begin
                mode           <= FRAME;
                frame_lownoise <= lownoise;
              end
            end else begin
              cycle <= cycle + 1;
            end

            // valid and rvalid fall as smp rises over the sample they announce
            if (frame_lownoise === 1'b1) begin
              if (cycle == LOWNOISE_RESET_SAMPLE_FIRST - 1) expected_valid <= 1'b0;
              if (cycle == LOWNOISE_RESET_SAMPLE_LAST) expected_rvalid <= 1'b1;
              if (cycle == LOWNOISE_SIGNAL_SAMPLE_FIRST - 1) expected_rvalid <= 1'b0;
              if (cycle == LOWNOISE_SIGNAL_SAMPLE_LAST) begin
                expected_gain  <= latched_gain;
                expected_valid <= 1'b1;
              end
            end else begin
              if (cycle == WINDOW_LAST) expected_valid <= 1'b0;
              if (cycle == SAMPLE_LAST) begin
                expected_gain  <= latched_gain;
                expected_valid <= 1'b1;
              end
            end
          end
        endcase
      end
    end

  function automatic logic [9:0] expected();
    logic framing, standard, low;
    framing  = mode == FRAME;
    standard = framing && frame_lownoise === 1'b0;
    low      = framing && frame_lownoise === 1'b1;
    return {
      mode == DOWN,
      mode == WAKE || mode == IDLE || (standard && cycle <= RESET_LAST) || (low && cycle <= LOWNOISE_RESET_LAST),
      mode == WAKE || mode == IDLE || (standard && cycle <= LOAD_LAST) || low,
      framing && cycle >= AZ_FIRST && cycle <= AZ_LAST,
      (standard && cycle >= WINDOW_FIRST && cycle <= WINDOW_LAST)
        || (low && cycle >= LOWNOISE_WINDOW_FIRST && cycle <= LOWNOISE_WINDOW_LAST),
      (standard && cycle >= SAMPLE_FIRST && cycle <= SAMPLE_LAST)
        || (low && cycle >= LOWNOISE_RESET_SAMPLE_FIRST && cycle <= LOWNOISE_RESET_SAMPLE_LAST)
        || (low && cycle >= LOWNOISE_SIGNAL_SAMPLE_FIRST && cycle <= LOWNOISE_SIGNAL_SAMPLE_LAST),
      expected_gain,
      expected_valid,
      expected_rvalid,
      mode == IDLE || mode == FRAME
    };
  endfunction

  // CYCLE CHECKS
  function automatic string output_name(input int index);
    case (index)
      0: return "pd";
      1: return "rst";
      2: return "rld";
      3: return "az";
      4: return "win";
      5: return "smp";
      6: return "gain";
      7: return "valid";
      8: return "rvalid";
      default: return "ready";
    endcase
  endfunction

  function automatic string mode_name();
    if (mode != FRAME) return mode.name();
    if (frame_lownoise === 1'b1) return "low-noise FRAME";
    return "FRAME";
  endfunction

  task automatic compare(input string where);
    logic [9:0] want, got;
    want = expected();
    got  = {pd, rst, rld, az, win, smp, gain, valid, rvalid, ready};
    checked++;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if (got[9 - bit_index] !== want[9 - bit_index])
        fail($sformatf("%s: %s is %b, expected %b (%s, cycle %0d)", where, output_name(bit_index),
                       got[9 - bit_index], want[9 - bit_index], mode_name(), cycle));
  endtask

  always @(negedge clk) #1 compare("cycle");

  always @(negedge rst_n) #1 compare("reset asserted");

  // FRAME CHECKS
  real  rst_fell;
  real  frame_current;
  real  reset_level;
  logic frame_open = 1'b0;
  logic judged_lownoise;
  logic reset_sampled;

  function automatic real crossing_current(input real after_ns);
    return UNIT * (VTH - VREF) / (after_ns * 1e-9);
  endfunction

  // Low gain exactly when the ramp crosses vth at or before the last strobe of the window.
  function automatic logic predicted_gain(input real amperes, input logic low);
    if (amperes <= 0.0) return 1'b0;
    return UNIT * (VTH - VREF) / amperes * 1e9 <= (low ? LOWNOISE_LAST_STROBE : LAST_STROBE);
  endfunction

  // The reset sample is read at high gain and the signal sample by the registered gain bit.
  task automatic check_charge(input real signal, input logic low);
    real read, integrated;
    read       = UNIT * ((gain === 1'b1 ? RATIO : 1.0) * (signal - VREF) - (reset_level - VREF));
    integrated = frame_current * (INTEGRATION - (low ? RESET_SAMPLE : 0.0)) * 1e-9;
    if (read - integrated > 1e-6 * integrated + 1e-21 || integrated - read > 1e-6 * integrated + 1e-21)
      fail($sformatf("frame at %.4g nA reads %.5g fC from its samples, expected %.5g fC",
                     frame_current * 1e9, read * 1e15, integrated * 1e15));
  endtask

  function automatic string mode_label(input logic low);
    if (low === 1'b1) return "low-noise";
    return "standard";
  endfunction

  always @(negedge rst)
    if (rst_n === 1'b1 && pd === 1'b0) begin
      rst_fell        = $realtime;
      frame_current   = channel.current;
      frame_open      = 1'b1;
      judged_lownoise = frame_lownoise;
      reset_sampled   = 1'b0;
      reset_level     = VREF;
    end

  always @(negedge smp)
    if (frame_open && rst_n === 1'b1 && pd === 1'b0) begin
      if (judged_lownoise === 1'b1 && !reset_sampled) begin
        reset_sampled = 1'b1;
        if ($realtime - rst_fell != RESET_SAMPLE)
          fail($sformatf("reset sample taken %.3f ns after rst falls, not %.3f ns", $realtime - rst_fell, RESET_SAMPLE));
        @(negedge clk);
        reset_level = channel.sample;
        if (rvalid !== 1'b1 || valid !== 1'b0)
          fail($sformatf("reset sample held with rvalid %b valid %b, expected rvalid 1 valid 0", rvalid, valid));
      end else begin
        frame_open = 1'b0;
        if ($realtime - rst_fell != INTEGRATION)
          fail($sformatf("smp falls %.3f ns after rst, not %.3f ns", $realtime - rst_fell, INTEGRATION));
        @(negedge clk);
        frames_done++;
        if (judged_lownoise === 1'b1) lownoise_frames_done++;
        if (gain !== predicted_gain(frame_current, judged_lownoise) || valid !== 1'b1 || rvalid !== 1'b0)
          fail($sformatf("%s frame at %.4g nA: gain %b valid %b rvalid %b, expected gain %b valid 1 rvalid 0",
                         mode_label(judged_lownoise), frame_current * 1e9,
                         gain, valid, rvalid, predicted_gain(frame_current, judged_lownoise)));
        else
          check_charge(channel.sample, judged_lownoise);
      end
    end else begin
      frame_open = 1'b0;
    end

  // gain changes only on the edge where smp falls, or on reset.
  real smp_fell = -1.0;

  always @(negedge smp) smp_fell = $realtime;

  always @(gain) begin
    real changed;
    changed = $realtime;
    #1;
    if (rst_n === 1'b1 && changed > 0 && changed != smp_fell) fail("gain changes away from the fall of smp");
  end

  // WAKE-UP CHECK
  // rst is held for the wake-up count after power-down before ready rises.
  int   wake_held;
  logic waking = 1'b0;

  always @(posedge clk) begin
    if (waking && rst_n === 1'b1 && pd === 1'b0) begin
      if (ready === 1'b1) begin
        waking = 1'b0;
        if (wake_held != wake_cycles)
          fail($sformatf("ready after %0d cycles of rst from power-down, not %0d", wake_held, wake_cycles));
      end else if (rst === 1'b1) begin
        wake_held++;
      end else begin
        waking = 1'b0;
        fail("rst falls during wake-up");
      end
    end
    #1;
    if (pd === 1'b1 || rst_n !== 1'b1) waking = 1'b0;
  end

  always @(negedge pd)
    if (rst_n === 1'b1) begin
      waking    = 1'b1;
      wake_held = 0;
    end

  // STIMULUS
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic await_frames(input int count);
    int target, waited;
    target = frames_done + count;
    waited = 0;
    while (frames_done < target && waited < (LOWNOISE_FRAME_LAST + 1 + wake_cycles + 20) * count) begin
      @(negedge clk);
      waited++;
    end
    if (frames_done < target) fail($sformatf("%0d of %0d frames ended", count - (target - frames_done), count));
  endtask

  task automatic await_ready();
    int waited = 0;
    while (ready !== 1'b1 && waited < wake_cycles + 20) begin
      @(negedge clk);
      waited++;
    end
    if (ready !== 1'b1) fail("ready never rises after wake-up");
  endtask

  task automatic frame(input real amperes);
    channel.set_current(amperes);
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    await_frames(1);
    cycles(3);
  endtask

  task automatic pulse_start(input real amperes);
    channel.set_current(amperes);
    start = 1'b1;
    cycles(1);
    start = 1'b0;
  endtask

  // From a frame's first falling clk edge, while its integrator is still in reset.
  task automatic next_frame(input real amperes);
    @(posedge rst);
    cycles(1);
    channel.set_current(amperes);
  endtask

  // One letter a frame in modes, S for standard and L for low-noise. Each frame's mode is set
  // in the frame before it, and start is held throughout.
  task automatic back_to_back(input real currents [], input string modes);
    if (modes.len() != currents.size()) fail($sformatf("%0d modes for %0d frames", modes.len(), currents.size()));
    channel.set_current(currents[0]);
    lownoise = modes[0] == "L";
    start = 1'b1;
    cycles(1);
    lownoise = modes[1] == "L";
    foreach (currents[index]) begin
      if (index > 0) begin
        next_frame(currents[index]);
        if (index + 1 < modes.len()) lownoise = modes[index + 1] == "L";
      end
    end
    start = 1'b0;
    await_frames(1);
    cycles(3);
  endtask

  task automatic wake_up();
    cycles(1);
    pd_req = 1'b0;
    await_ready();
    cycles(2);
  endtask

  task automatic reset_pulse(input real offset, input int length);
    #(offset) rst_n = 1'b0;
    cycles(length);
    #(37) rst_n = 1'b1;
    cycles(4);
  endtask

  task automatic to_cycle(input mode_t wanted_mode, input int wanted);
    int waited = 0;
    while (!(mode == wanted_mode && cycle == wanted) && waited < LOWNOISE_FRAME_LAST + wake_cycles + 20) begin
      @(negedge clk);
      waited++;
    end
    if (!(mode == wanted_mode && cycle == wanted))
      fail($sformatf("the sequence never reaches cycle %0d of %s", wanted, wanted_mode.name()));
  endtask

  initial begin
    real currents [];

    // Asserted with a nonblocking write, so the reset edge lands after every process has started.
    rst_n <= 1'b0;

    // POWER-UP
    cycles(3);
    #20 rst_n = 1'b1;
    cycles(10);
    wake_up();
    $display("wake-up count %0d cycles", wake_cycles);

    // SINGLE FRAMES
    frame(0.0);                                           // dark, no crossing
    frame(10e-9);                                         // crosses early
    frame(crossing_current(PERIOD / 2 - 5.0));            // crosses just before the first strobe
    frame(crossing_current(LAST_STROBE - 5.0));           // crosses just before the last strobe
    frame(crossing_current(LAST_STROBE + 5.0));           // crosses just after the window closes
    frame(crossing_current(INTEGRATION - 1000.0));        // crosses while smp is high
    frame(3e-9);

    // SINGLE LOW-NOISE FRAMES
    lownoise = 1'b1;
    frame(0.0);
    frame(10e-9);
    frame(crossing_current(RESET_SAMPLE - 100.0));             // crosses before the reset sample
    frame(crossing_current(LOWNOISE_FIRST_STROBE - 5.0));      // crosses just before the first strobe
    frame(crossing_current(LOWNOISE_FIRST_STROBE + 5.0));      // crosses just after the first strobe
    frame(crossing_current(LOWNOISE_LAST_STROBE - 5.0));       // gain-switched at the last strobe
    frame(crossing_current(LOWNOISE_LAST_STROBE + 5.0));       // crosses just after the window closes
    frame(crossing_current(LAST_STROBE - 5.0));                // low gain in a standard frame only
    frame(crossing_current(INTEGRATION - 1000.0));             // crosses while smp is high
    frame(3e-9);

    // MODE CHANGES BETWEEN FRAMES
    lownoise = 1'b0;
    frame(crossing_current(LAST_STROBE - 5.0));
    lownoise = 1'b1;
    cycles(2);
    lownoise = 1'b0;
    cycles(2);
    lownoise = 1'b1;
    frame(crossing_current(LAST_STROBE - 5.0));
    lownoise = 1'b0;
    frame(crossing_current(LOWNOISE_LAST_STROBE + 5.0));
    lownoise = 1'b1;
    frame(2e-9);
    lownoise = 1'b0;
    frame(0.0);

    // START HELD HIGH
    currents = '{2e-9, 0.0, crossing_current(LAST_STROBE - 5.0), crossing_current(LAST_STROBE + 5.0), 20e-9, 0.0};
    back_to_back(currents, "SSSSSS");

    currents = '{crossing_current(LOWNOISE_LAST_STROBE - 5.0), 0.0, 0.0, 5e-9,
                 crossing_current(LOWNOISE_LAST_STROBE + 5.0), 20e-9, 0.0};
    back_to_back(currents, "LLLLLLL");

    currents = '{crossing_current(LAST_STROBE - 5.0), crossing_current(LAST_STROBE - 5.0), 0.0, 4e-9,
                 crossing_current(LOWNOISE_LAST_STROBE + 5.0), crossing_current(LOWNOISE_LAST_STROBE + 5.0),
                 20e-9, 0.0};
    back_to_back(currents, "SLLSLSSL");

    // MODE CHANGES MID-FRAME
    // Each frame keeps the mode taken with start, and the next frame takes the new one.
    lownoise = 1'b1;
    channel.set_current(crossing_current(LOWNOISE_LAST_STROBE - 5.0));
    start = 1'b1;
    to_cycle(FRAME, LOWNOISE_RESET_SAMPLE_FIRST + 2);     // reset sample tracking
    lownoise = 1'b0;
    next_frame(crossing_current(LAST_STROBE - 5.0));
    to_cycle(FRAME, 100);                                 // window of a standard frame
    lownoise = 1'b1;
    to_cycle(FRAME, FRAME_LAST - 3);
    lownoise = 1'b0;
    to_cycle(FRAME, FRAME_LAST);                          // last cycle, decides the next frame
    lownoise = 1'b1;
    next_frame(crossing_current(LAST_STROBE - 5.0));
    to_cycle(FRAME, SAMPLE_FIRST + 1);                    // where a standard frame samples
    lownoise = 1'b0;
    to_cycle(FRAME, LOWNOISE_FRAME_LAST);
    lownoise = 1'b1;
    cycles(1);
    start = 1'b0;
    lownoise = 1'b0;                                      // first cycle of the last frame
    channel.set_current(10e-9);
    to_cycle(FRAME, LOWNOISE_SIGNAL_SAMPLE_FIRST);
    lownoise = 1'b1;
    await_frames(1);
    cycles(3);
    lownoise = 1'b0;
    frame(crossing_current(LAST_STROBE - 5.0));

    // START DURING WAKE-UP
    cycles(5);
    pd_req = 1'b1;
    cycles(6);
    pd_req = 1'b0;
    to_cycle(WAKE, wake_cycles / 4);
    start = 1'b1;
    lownoise = 1'b1;
    cycles(1);
    start = 1'b0;
    to_cycle(WAKE, wake_cycles - 2);
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    lownoise = 1'b0;
    await_ready();
    cycles(20);
    frame(5e-9);

    pd_req = 1'b1;
    cycles(6);
    channel.set_current(crossing_current(LAST_STROBE - 5.0));
    pd_req = 1'b0;
    start = 1'b1;
    to_cycle(FRAME, 1);
    start = 1'b0;
    await_frames(1);
    cycles(3);

    pd_req = 1'b1;
    cycles(6);
    channel.set_current(crossing_current(LOWNOISE_LAST_STROBE - 5.0));
    pd_req = 1'b0;
    lownoise = 1'b1;
    start = 1'b1;
    to_cycle(FRAME, 1);
    start = 1'b0;
    lownoise = 1'b0;
    await_frames(1);
    cycles(3);

    // POWER-DOWN REQUEST MID-FRAME
    pulse_start(10e-9);
    to_cycle(FRAME, 120);
    #30 pd_req = 1'b1;
    cycles(12);
    wake_up();
    frame(1e-9);

    pulse_start(10e-9);
    to_cycle(FRAME, SAMPLE_LAST - SYNC_STAGES);             // lands on the edge that takes gain
    pd_req = 1'b1;
    cycles(8);
    wake_up();
    frame(0.0);

    pd_req = 1'b1;
    cycles(4);
    pd_req = 1'b0;
    to_cycle(WAKE, wake_cycles / 2);
    pd_req = 1'b1;
    cycles(5);
    wake_up();
    frame(2e-9);

    // POWER-DOWN REQUEST IN A LOW-NOISE FRAME
    lownoise = 1'b1;
    pulse_start(10e-9);
    to_cycle(FRAME, 120);                                   // reset sample held
    #30 pd_req = 1'b1;
    cycles(12);
    wake_up();
    frame(1e-9);

    pulse_start(10e-9);
    to_cycle(FRAME, LOWNOISE_RESET_SAMPLE_FIRST + 1);       // smp tracking in reset
    pd_req = 1'b1;
    cycles(8);
    wake_up();
    frame(crossing_current(LOWNOISE_LAST_STROBE - 5.0));

    pulse_start(10e-9);
    to_cycle(FRAME, LOWNOISE_RESET_SAMPLE_LAST - SYNC_STAGES);   // lands on the edge that raises rvalid
    pd_req = 1'b1;
    cycles(8);
    wake_up();
    frame(0.0);

    pulse_start(10e-9);
    to_cycle(FRAME, LOWNOISE_SIGNAL_SAMPLE_FIRST - 1 - SYNC_STAGES);   // lands on the edge that drops rvalid
    pd_req = 1'b1;
    cycles(8);
    wake_up();
    frame(3e-9);

    pulse_start(10e-9);
    to_cycle(FRAME, LOWNOISE_SIGNAL_SAMPLE_LAST - SYNC_STAGES);   // lands on the edge that takes gain
    pd_req = 1'b1;
    cycles(8);
    wake_up();
    lownoise = 1'b0;
    frame(crossing_current(LAST_STROBE - 5.0));

    // RESET ASSERTED
    pulse_start(10e-9);
    to_cycle(FRAME, 60);
    reset_pulse(40.0, 3);                                 // mid-frame
    wake_up();
    frame(10e-9);

    pd_req = 1'b1;
    cycles(5);
    pd_req = 1'b0;
    to_cycle(WAKE, wake_cycles / 2);
    reset_pulse(90.0, 2);                                 // mid-wake-up
    wake_up();
    frame(crossing_current(LAST_STROBE - 5.0));

    cycles(7);
    reset_pulse(10.0, 5);                                 // idle between frames
    wake_up();

    pd_req = 1'b1;
    cycles(8);
    reset_pulse(60.0, 1);                                 // power-down, request held
    cycles(6);
    wake_up();

    pulse_start(10e-9);
    to_cycle(FRAME, FRAME_LAST);
    reset_pulse(0.0, 2);                                  // idle cycle, after gain and valid were taken
    wake_up();

    pulse_start(10e-9);
    to_cycle(FRAME, 150);
    @(posedge clk) rst_n = 1'b0;                          // on a rising edge of clk
    cycles(2);
    #37 rst_n = 1'b1;
    cycles(4);
    wake_up();
    frame(1e-9);

    channel.set_current(10e-9);
    start = 1'b1;
    to_cycle(FRAME, 100);
    reset_pulse(75.0, 2);                                 // start held high
    start = 1'b0;
    wake_up();
    frame(0.0);

    // RESET ASSERTED IN A LOW-NOISE FRAME
    lownoise = 1'b1;
    pulse_start(10e-9);
    to_cycle(FRAME, 60);
    reset_pulse(40.0, 3);                                 // reset sample held
    wake_up();
    frame(10e-9);

    pulse_start(10e-9);
    to_cycle(FRAME, LOWNOISE_RESET_LAST + 3);
    reset_pulse(120.0, 2);                                // smp tracking after rst falls
    wake_up();
    frame(crossing_current(LOWNOISE_LAST_STROBE - 5.0));

    pulse_start(10e-9);
    to_cycle(FRAME, LOWNOISE_FRAME_LAST);
    reset_pulse(0.0, 2);                                  // idle cycle, after gain and valid were taken
    wake_up();
    frame(0.0);

    pulse_start(10e-9);
    to_cycle(FRAME, 150);
    @(posedge clk) rst_n = 1'b0;                          // on a rising edge of clk
    cycles(2);
    #37 rst_n = 1'b1;
    cycles(4);
    wake_up();
    frame(1e-9);

    channel.set_current(10e-9);
    start = 1'b1;
    to_cycle(FRAME, 200);
    reset_pulse(75.0, 2);                                 // start and lownoise held high
    start = 1'b0;
    wake_up();
    lownoise = 1'b0;
    frame(crossing_current(LAST_STROBE - 5.0));

    // SUMMARY
    failures += channel.errors;
    $display("cycles checked %0d, frames judged %0d, low-noise frames judged %0d, channel sequence errors %0d",
             checked, frames_done, lownoise_frames_done, channel.errors);
    $display("failures = %0d", failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(60_000 * PERIOD);
    fail("the bench did not finish");
    $display("failures = %0d", failures + channel.errors);
    $finish;
  end

endmodule
