// Sequencer self-checking testbench

`timescale 1ns / 1ps

module sequencer_tb;

  localparam realtime HALF     = 1.25;
  localparam realtime SAMPLE   = 0.25;
  localparam realtime DRIVE    = 0.5;
  localparam realtime RESET_AT = 0.75;
  localparam int      SEED     = 20250611;
  localparam int      RANDOM_CYCLES = 3000;
  localparam int      LONG_GAP = 12;
  localparam int      LONG_RUN = 5;
  localparam int      PRINTED  = 20;

  // What follows a run of reads in the reset cases
  localparam int WRITE_NEXT     = 0;
  localparam int READ_AFTER_GAP = 1;
  localparam int NOTHING_NEXT   = 2;

  logic CLK   = 0;
  logic RST_N = 1;
  logic READ  = 0;
  logic WRITE = 0;
  logic DIN   = 0;

  wire PRE_N, ISOLATE, AZ, PA_EN, EQ, WL_EN, SAE, WE, WDATA;
  wire model_PRE_N, model_ISOLATE, model_AZ, model_PA_EN, model_EQ;
  wire model_WL_EN, model_SAE, model_WE, model_WDATA;

  sequencer dut (
    .CLK(CLK), .RST_N(RST_N), .READ(READ), .WRITE(WRITE), .DIN(DIN),
    .PRE_N(PRE_N), .ISOLATE(ISOLATE), .AZ(AZ), .PA_EN(PA_EN), .EQ(EQ),
    .WL_EN(WL_EN), .SAE(SAE), .WE(WE), .WDATA(WDATA)
  );

  sequencer_model model (
    .CLK(CLK), .RST_N(RST_N), .READ(READ), .WRITE(WRITE), .DIN(DIN),
    .PRE_N(model_PRE_N), .ISOLATE(model_ISOLATE), .AZ(model_AZ), .PA_EN(model_PA_EN),
    .EQ(model_EQ), .WL_EN(model_WL_EN), .SAE(model_SAE), .WE(model_WE), .WDATA(model_WDATA)
  );

  localparam int OUTPUTS = 9;

  wire [OUTPUTS-1:0] actual   = {PRE_N, ISOLATE, AZ, PA_EN, EQ, WL_EN, SAE, WE, WDATA};
  wire [OUTPUTS-1:0] expected = {model_PRE_N, model_ISOLATE, model_AZ, model_PA_EN, model_EQ,
                                 model_WL_EN, model_SAE, model_WE, model_WDATA};
  string names [OUTPUTS] = '{"WDATA", "WE", "SAE", "WL_EN", "EQ", "PA_EN", "AZ", "ISOLATE",
                             "PRE_N"};

  int       checks   = 0;
  int       failures = 0;
  bit       checking = 0;
  logic [OUTPUTS-1:0] last_expected;
  int       moves [OUTPUTS];
  string    section = "start";

  always #(HALF) CLK = !CLK;

  // Count every change of every output, so that a pulse between two samples is seen
  for (genvar bit_index = 0; bit_index < OUTPUTS; bit_index++) begin : count
    always @(actual[bit_index]) moves[bit_index]++;
  end

  task automatic fail(string message);
    failures++;
    if (failures <= PRINTED) $display("FAIL: %t %s: %s", $realtime, section, message);
  endtask

  // Compare every output with the model, and its changes since the last sample
  task automatic check();
    int expected_moves;
    if (!checking) return;
    checks++;
    for (int index = 0; index < OUTPUTS; index++) begin
      if (actual[index] !== expected[index])
        fail($sformatf("%s is %b, expected %b", names[index], actual[index], expected[index]));
      expected_moves = expected[index] !== last_expected[index];
      if (moves[index] != expected_moves)
        fail($sformatf("%s changed %0d times since the last sample, expected %0d",
                       names[index], moves[index], expected_moves));
      moves[index] = 0;
    end
    last_expected = expected;
  endtask

  always @(CLK) begin
    #(SAMPLE);
    check();
  end

  // Set the inputs for the next rising edge
  task automatic cycle(bit read, bit write, bit data);
    @(posedge CLK);
    #(DRIVE);
    READ  = read;
    WRITE = write;
    DIN   = data;
  endtask

  task automatic idle(int cycles);
    repeat (cycles) cycle(0, 0, 0);
  endtask

  task automatic operation(bit read, bit data);
    cycle(read, !read, data);
    idle(3);
  endtask

  task automatic begin_section(string name);
    section = name;
    $display("progress: %s", name);
  endtask

  // Assert reset RESET_AT after the current clock edge
  task automatic assert_reset();
    #(RESET_AT);
    RST_N = 0;
  endtask

  // Hold reset with a request, and keep requesting after the release.
  // A read or write so requested must start at the third rising edge after the release.
  task automatic hold_and_release(int cycles, bit read, bit write);
    repeat (cycles) cycle(read, write, 1);
    @(posedge CLK);
    #(RESET_AT);
    RST_N = 1;
    repeat (2) cycle(read, write, 1);
  endtask

  // Assert reset in a given half cycle from the edge just passed, half cycle 0 at once
  task automatic reset_in_half_cycle(int half_cycle);
    if (half_cycle == 0) begin
      #(RESET_AT - DRIVE);
      RST_N = 0;
    end else begin
      repeat (half_cycle) @(CLK);
      assert_reset();
    end
  endtask

  // Reset an operation in a given half cycle, optionally with another operation following it
  task automatic reset_operation(bit read, bit followed, int half_cycle);
    cycle(read, !read, 1);
    @(posedge CLK);
    #(DRIVE);
    {READ, WRITE} = 2'b00;
    if (followed) begin
      fork
        begin
          repeat (3) cycle(0, 0, 0);
          cycle(!read, read, 0);
          cycle(0, 0, 0);
        end
      join_none
    end
    reset_in_half_cycle(half_cycle);
    disable fork;
    hold_and_release(2, 1, 0);
    idle(3);
  endtask

  // Reset a read and the operation that follows it back to back, in a given half cycle from
  // the start of the read
  task automatic reset_after_read(bit read, int half_cycle);
    cycle(1, 0, 1);
    @(posedge CLK);
    #(DRIVE);
    {READ, WRITE} = 2'b00;
    fork
      begin
        repeat (2) cycle(0, 0, 0);
        cycle(read, !read, 0);
        cycle(0, 0, 0);
      end
    join_none
    reset_in_half_cycle(half_cycle);
    disable fork;
    hold_and_release(2, 1, 0);
    idle(3);
  endtask

  // Reset a run of back-to-back reads and what follows it, in a given half cycle from the start
  // of the first read
  task automatic reset_in_run(int reads, int follower, int half_cycle);
    cycle(1, 0, 1);
    fork
      begin
        repeat (reads - 1) begin
          repeat (3) cycle(0, 0, 0);
          cycle(1, 0, 0);
        end
        repeat (3) cycle(0, 0, 0);
        if (follower == WRITE_NEXT) begin
          cycle(0, 1, 0);
        end else if (follower == READ_AFTER_GAP) begin
          cycle(0, 0, 0);
          cycle(1, 0, 0);
        end
        cycle(0, 0, 0);
      end
    join_none
    @(posedge CLK);
    repeat (half_cycle) @(CLK);
    assert_reset();
    disable fork;
    hold_and_release(2, 1, 0);
    idle(3);
  endtask

  initial begin
    int seed;
    int draw;
    int gaps [2];
    int runs [3];
    $timeformat(-9, 3, " ns", 10);
    gaps = '{1, LONG_GAP};
    runs = '{2, 3, LONG_RUN};

    begin_section("reset from an unknown state");
    #0.3;
    RST_N = 0;
    #0.1;
    last_expected = expected;
    foreach (moves[index]) moves[index] = 0;
    checking = 1;
    idle(3);
    hold_and_release(0, 1, 0);
    idle(4);

    begin_section("reads and writes with idle cycles");
    operation(1, 0);
    idle(2);
    operation(0, 1);
    idle(1);
    operation(1, 0);
    idle(5);
    operation(0, 0);
    idle(3);
    operation(1, 0);
    idle(2);

    begin_section("one idle cycle and many after each operation");
    foreach (gaps[gap]) begin
      for (int first = 0; first <= 1; first++) begin
        for (int second = 0; second <= 1; second++) begin
          operation(first, 1);
          idle(gaps[gap]);
          operation(second, 0);
          idle(gaps[gap]);
        end
      end
    end

    begin_section("back-to-back operations");
    operation(1, 0);
    operation(1, 0);
    operation(0, 1);
    operation(0, 0);
    operation(1, 0);
    operation(0, 1);
    operation(1, 0);
    idle(2);

    // AZ closes at 5.0 T of a read unless another read starts at 4.0 T
    begin_section("each kind of operation after a read");
    for (int gap = 0; gap <= 2; gap++) begin
      for (int read = 0; read <= 1; read++) begin
        operation(1, 1);
        idle(gap == 2 ? LONG_GAP : gap);
        operation(read, 0);
      end
    end
    operation(1, 0);
    operation(1, 1);
    operation(1, 0);
    idle(1);
    operation(1, 1);
    idle(LONG_GAP);

    begin_section("runs of back-to-back reads");
    foreach (runs[run]) begin
      for (int next = 0; next < 5; next++) begin
        repeat (runs[run]) operation(1, 0);
        case (next)
          0: operation(0, 1);
          1: begin idle(1); operation(1, 0); end
          2: begin idle(1); operation(0, 1); end
          3: begin idle(LONG_GAP); operation(1, 0); end
          4: begin idle(LONG_GAP); operation(0, 1); end
        endcase
        idle(2);
      end
    end

    begin_section("reads after a write");
    foreach (runs[run]) begin
      operation(0, 1);
      repeat (runs[run]) operation(1, 0);
      operation(0, 0);
      idle(1);
      repeat (runs[run]) operation(1, 0);
      idle(1);
      operation(0, 1);
      idle(LONG_GAP);
      repeat (runs[run]) operation(1, 0);
      idle(LONG_GAP);
    end

    begin_section("READ and WRITE held high");
    repeat (12) cycle(1, 0, 0);
    repeat (12) cycle(0, 1, 1);
    repeat (6) cycle(1, 0, 0);
    idle(3);

    begin_section("READ and WRITE together");
    cycle(1, 1, 1);
    idle(3);
    cycle(1, 1, 0);
    cycle(1, 1, 1);
    idle(2);
    operation(0, 1);
    cycle(1, 1, 0);
    idle(3);
    operation(1, 0);
    cycle(1, 1, 0);
    idle(4);

    begin_section("requests during an operation");
    for (int late = 1; late <= 3; late++) begin
      cycle(1, 0, 0);
      repeat (late - 1) cycle(0, 0, 0);
      cycle(0, 1, 1);
      repeat (3 - late) cycle(0, 0, 0);
      idle(1);
      cycle(0, 1, 1);
      repeat (late - 1) cycle(0, 0, 0);
      cycle(1, 0, 0);
      repeat (3 - late) cycle(0, 0, 0);
      idle(1);
    end

    begin_section("DIN moving after the write edge");
    cycle(0, 1, 1);
    cycle(0, 0, 0);
    cycle(0, 0, 1);
    cycle(0, 0, 0);
    idle(1);
    cycle(0, 1, 0);
    cycle(0, 0, 1);
    idle(3);
    operation(1, 1);
    idle(1);

    // The half cycle from 2.5 T to 3.0 T is the one where WL_EN could pulse under reset
    begin_section("reset in every half cycle of an operation");
    for (int half_cycle = 0; half_cycle <= 9; half_cycle++) begin
      reset_operation(1, 0, half_cycle);
      reset_operation(0, 0, half_cycle);
      reset_operation(1, 1, half_cycle);
      reset_operation(0, 1, half_cycle);
    end

    // AZ closes in half cycle 9 of a read, where the operation after it has started
    begin_section("reset in every half cycle of a read and the operation after it");
    for (int half_cycle = 0; half_cycle <= 17; half_cycle++) begin
      reset_after_read(1, half_cycle);
      reset_after_read(0, half_cycle);
    end

    begin_section("reset in every half cycle of a run of reads and what follows it");
    for (int reads = 1; reads <= 3; reads++) begin
      for (int follower = WRITE_NEXT; follower <= NOTHING_NEXT; follower++) begin
        for (int half_cycle = 0; half_cycle < 8 * reads + 12; half_cycle++)
          reset_in_run(reads, follower, half_cycle);
      end
    end

    // release reset into an idle gap and into a write
    begin_section("reset released in idle and into a write");
    for (int read = 0; read <= 1; read++) begin
      operation(read, 1);
      idle(LONG_GAP);
      @(CLK);
      assert_reset();
      hold_and_release(3, 0, 0);
      idle(LONG_GAP);
      operation(read, 0);
      @(CLK);
      assert_reset();
      hold_and_release(1, 0, 1);
      idle(LONG_GAP);
    end

    begin_section("random requests and resets");
    seed = SEED;
    for (int count = 0; count < RANDOM_CYCLES; count++) begin
      draw = $unsigned($random(seed)) % 100;
      if (draw < 2) begin
        @(CLK);
        if ($unsigned($random(seed)) % 2) @(CLK);
        assert_reset();
        hold_and_release(1 + $unsigned($random(seed)) % 3, 1, 0);
      end else if (draw < 32) begin
        cycle(1, 0, $random(seed));
      end else if (draw < 62) begin
        cycle(0, 1, $random(seed));
      end else if (draw < 70) begin
        cycle(1, 1, $random(seed));
      end else begin
        cycle(0, 0, $random(seed));
      end
    end
    idle(6);

    $display("summary: bench=sequencer_tb checks=%0d failures=%0d", checks, failures);
    $finish;
  end

endmodule
