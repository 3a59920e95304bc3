// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam realtime HALF     = 1.25;
  localparam realtime SAMPLE   = 0.25;
  localparam realtime DRIVE    = 0.5;
  localparam realtime RESET_AT = 0.75;
  localparam int      PRINTED  = 20;

  // PRE_N, ISOLATE, AZ, PA_EN, EQ, WL_EN, SAE, WE, WDATA
  localparam int         OUTPUTS     = 9;
  localparam logic [8:0] RESET_LEVEL = 9'b0111_1_0000;

  logic CLK   = 0;
  logic RST_N = 1;
  logic READ  = 'x;
  logic WRITE = 'x;
  logic DIN   = 'x;
  bit   clock_on = 0;

  wire PRE_N, ISOLATE, AZ, PA_EN, EQ, WL_EN, SAE, WE, WDATA;

  sequencer dut (
    .CLK(CLK), .RST_N(RST_N), .READ(READ), .WRITE(WRITE), .DIN(DIN),
    .PRE_N(PRE_N), .ISOLATE(ISOLATE), .AZ(AZ), .PA_EN(PA_EN), .EQ(EQ),
    .WL_EN(WL_EN), .SAE(SAE), .WE(WE), .WDATA(WDATA)
  );

  wire [OUTPUTS-1:0] actual = {PRE_N, ISOLATE, AZ, PA_EN, EQ, WL_EN, SAE, WE, WDATA};
  string names [OUTPUTS] = '{"WDATA", "WE", "SAE", "WL_EN", "EQ", "PA_EN", "AZ", "ISOLATE",
                             "PRE_N"};

  int    checks   = 0;
  int    failures = 0;
  bit    checking = 0;
  bit    in_reset = 0;
  string section  = "start";

  always #(HALF) if (clock_on) CLK = !CLK;

  task automatic fail(string message);
    failures++;
    if (failures <= PRINTED) $display("FAIL: %t %s: %s", $realtime, section, message);
  endtask

  // Fail on an unknown or floating output, and on any other than the reset level under reset
  task automatic check();
    checks++;
    for (int index = 0; index < OUTPUTS; index++) begin
      if ($isunknown(actual[index]))
        fail($sformatf("%s is %b", names[index], actual[index]));
      else if (in_reset && actual[index] !== RESET_LEVEL[index])
        fail($sformatf("%s is %b under reset, its reset level is %b", names[index], actual[index],
                       RESET_LEVEL[index]));
    end
  endtask

  always @(CLK) begin
    #(SAMPLE);
    if (checking) check();
  end

  task automatic begin_section(string name);
    section = name;
    $display("progress: %s", name);
  endtask

  task automatic cycle(logic read, logic write, logic data);
    @(posedge CLK);
    #(DRIVE);
    READ  = read;
    WRITE = write;
    DIN   = data;
  endtask

  task automatic assert_reset();
    RST_N    = 0;
    in_reset = 1;
  endtask

  // Assert reset in a given half cycle from the edge just passed, half cycle 0 at once
  task automatic reset_in_half_cycle(int half_cycle);
    if (half_cycle == 0) begin
      #(RESET_AT - DRIVE);
    end else begin
      repeat (half_cycle) @(CLK);
      #(RESET_AT);
    end
    assert_reset();
  endtask

  // Hold reset with unknown requests, then release it
  task automatic hold_and_release(int cycles);
    repeat (cycles) cycle('x, 'x, 'x);
    @(posedge CLK);
    #(RESET_AT);
    RST_N    = 1;
    in_reset = 0;
    {READ, WRITE, DIN} = 3'b000;
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 10);

    begin_section("reset with the clock stopped");
    #1.0;
    assert_reset();
    #0.5;
    check();
    #2.0;
    check();

    begin_section("reset with the clock running and unknown requests");
    clock_on = 1;
    checking = 1;
    hold_and_release(4);
    repeat (4) cycle(0, 0, 0);

    begin_section("reset in every half cycle of a read and of a write");
    for (int half_cycle = 0; half_cycle <= 9; half_cycle++) begin
      for (int read = 0; read <= 1; read++) begin
        cycle(read, !read, 1);
        cycle(0, 0, 0);
        reset_in_half_cycle(half_cycle);
        hold_and_release(2);
        repeat (3) cycle(0, 0, 0);
      end
    end

    // AZ is open until 5.0 T of the read, 1.0 T into the next operation
    begin_section("reset in every half cycle of a read and the operation after it");
    for (int half_cycle = 0; half_cycle <= 17; half_cycle++) begin
      for (int read = 0; read <= 1; read++) begin
        cycle(1, 0, 1);
        cycle(0, 0, 0);
        fork
          begin
            repeat (2) cycle(0, 0, 0);
            cycle(read, !read, 0);
            cycle(0, 0, 0);
          end
        join_none
        reset_in_half_cycle(half_cycle);
        disable fork;
        hold_and_release(2);
        repeat (3) cycle(0, 0, 0);
      end
    end

    // AZ stays open from 1.5 T of the first read to 5.0 T of the last, and EQ is low from 2.0 T
    // to 4.0 T of each. The follower is a write back to back, a read after one idle cycle, or
    // nothing.
    begin_section("reset in every half cycle of a run of reads and what follows it");
    for (int reads = 2; reads <= 3; reads++) begin
      for (int follower = 0; follower <= 2; follower++) begin
        for (int half_cycle = 0; half_cycle < 8 * reads + 12; half_cycle++) begin
          cycle(1, 0, 1);
          fork
            begin
              repeat (reads - 1) begin
                repeat (3) cycle(0, 0, 0);
                cycle(1, 0, 0);
              end
              repeat (3) cycle(0, 0, 0);
              if (follower == 0) begin
                cycle(0, 1, 0);
              end else if (follower == 1) begin
                cycle(0, 0, 0);
                cycle(1, 0, 0);
              end
              cycle(0, 0, 0);
            end
          join_none
          @(posedge CLK);
          repeat (half_cycle) @(CLK);
          #(RESET_AT);
          assert_reset();
          disable fork;
          hold_and_release(2);
          repeat (3) cycle(0, 0, 0);
        end
      end
    end

    // reset in a long idle gap, where AZ is closed and EQ high
    begin_section("reset in a long idle gap");
    for (int read = 0; read <= 1; read++) begin
      cycle(read, !read, 1);
      repeat (15) cycle(0, 0, 0);
      #(RESET_AT - DRIVE);
      assert_reset();
      hold_and_release(2);
      repeat (3) cycle(0, 0, 0);
    end

    begin_section("operations after the last reset");
    cycle(0, 1, 1);
    repeat (3) cycle(0, 0, 0);
    cycle(1, 0, 0);
    repeat (3) cycle(0, 0, 0);
    cycle(1, 0, 0);
    repeat (5) cycle(0, 0, 0);

    $display("summary: bench=sequencer_reset_tb checks=%0d failures=%0d", checks, failures);
    $finish;
  end

endmodule
