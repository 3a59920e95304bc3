// Sequencer self-checking testbench

`timescale 1ns / 1ps

module sequencer_tb;

  localparam realtime HALF     = 1.25;
  localparam realtime SAMPLE   = 0.25;
  localparam realtime DRIVE    = 0.5;
  localparam realtime RESET_AT = 0.75;
  localparam int      SEED     = 20250611;
  localparam int      RANDOM_CYCLES = 3000;
  localparam int      PRINTED  = 20;

  logic CLK   = 0;
  logic RST_N = 1;
  logic READ  = 0;
  logic WRITE = 0;
  logic DIN   = 0;

  wire PRE_N, ISOLATE, AZ, PA_EN, WL_EN, SAE, WE, WDATA;
  wire model_PRE_N, model_ISOLATE, model_AZ, model_PA_EN;
  wire model_WL_EN, model_SAE, model_WE, model_WDATA;

  sequencer dut (
    .CLK(CLK), .RST_N(RST_N), .READ(READ), .WRITE(WRITE), .DIN(DIN),
    .PRE_N(PRE_N), .ISOLATE(ISOLATE), .AZ(AZ), .PA_EN(PA_EN),
    .WL_EN(WL_EN), .SAE(SAE), .WE(WE), .WDATA(WDATA)
  );

  sequencer_model model (
    .CLK(CLK), .RST_N(RST_N), .READ(READ), .WRITE(WRITE), .DIN(DIN),
    .PRE_N(model_PRE_N), .ISOLATE(model_ISOLATE), .AZ(model_AZ), .PA_EN(model_PA_EN),
    .WL_EN(model_WL_EN), .SAE(model_SAE), .WE(model_WE), .WDATA(model_WDATA)
  );

  wire [7:0] actual   = {PRE_N, ISOLATE, AZ, PA_EN, WL_EN, SAE, WE, WDATA};
  wire [7:0] expected = {model_PRE_N, model_ISOLATE, model_AZ, model_PA_EN,
                         model_WL_EN, model_SAE, model_WE, model_WDATA};
  string names [8] = '{"WDATA", "WE", "SAE", "WL_EN", "PA_EN", "AZ", "ISOLATE", "PRE_N"};

  int       checks   = 0;
  int       failures = 0;
  bit       checking = 0;
  logic [7:0] last_expected;
  int       moves [8];
  string    section = "start";

  always #(HALF) CLK = !CLK;

  // Count every change of every output, so that a pulse between two samples is seen
  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : count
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
    for (int index = 0; index < 8; index++) begin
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

  // Hold reset with a read request, and keep requesting after the release.
  // The read must start at the third rising edge after the release.
  task automatic hold_and_release(int cycles);
    repeat (cycles) cycle(1, 0, 1);
    @(posedge CLK);
    #(RESET_AT);
    RST_N = 1;
    repeat (2) cycle(1, 0, 1);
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
    if (half_cycle == 0) begin
      #(RESET_AT - DRIVE);
      RST_N = 0;
    end else begin
      repeat (half_cycle) @(CLK);
      assert_reset();
    end
    disable fork;
    hold_and_release(2);
    idle(3);
  endtask

  initial begin
    int seed;
    int draw;
    $timeformat(-9, 3, " ns", 10);

    begin_section("reset from an unknown state");
    #0.3;
    RST_N = 0;
    #0.1;
    last_expected = expected;
    foreach (moves[index]) moves[index] = 0;
    checking = 1;
    idle(3);
    hold_and_release(0);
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

    begin_section("back-to-back operations");
    operation(1, 0);
    operation(1, 0);
    operation(0, 1);
    operation(0, 0);
    operation(1, 0);
    operation(0, 1);
    operation(1, 0);
    idle(2);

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

    begin_section("random requests and resets");
    seed = SEED;
    for (int count = 0; count < RANDOM_CYCLES; count++) begin
      draw = $unsigned($random(seed)) % 100;
      if (draw < 2) begin
        @(CLK);
        if ($unsigned($random(seed)) % 2) @(CLK);
        assert_reset();
        hold_and_release(1 + $unsigned($random(seed)) % 3);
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
