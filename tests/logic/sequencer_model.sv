// Sequencer reference model

module sequencer_model (
  input  logic CLK,
  input  logic RST_N,
  input  logic READ,
  input  logic WRITE,
  input  logic DIN,
  output logic PRE_N,
  output logic ISOLATE,
  output logic AZ,
  output logic PA_EN,
  output logic EQ,
  output logic WL_EN,
  output logic SAE,
  output logic WE,
  output logic WDATA
);

  // An operation is kept as its age in half cycles since the rising edge that
  // started it. The previous one matters until 5.0 T, after the next has started.
  // A read that starts at 4.0 T of a read joins its run, and AZ stays open through it.
  localparam int NONE = -1;

  int current_age     = NONE;
  bit current_read    = 0;
  bit current_joined  = 0;
  int previous_age    = NONE;
  bit previous_read   = 0;
  bit previous_joined = 0;
  bit release_first   = 0;
  bit release_second  = 0;

  function automatic bit in_window(int age, int first, int last);
    return age != NONE && age >= first && age < last;
  endfunction

  function automatic bit either(int first, int last, bit reads, bit writes);
    return (in_window(current_age, first, last) && (current_read ? reads : writes))
        || (in_window(previous_age, first, last) && (previous_read ? reads : writes));
  endfunction

  function automatic bit offset_held(int age, bit read, bit joined);
    return read && in_window(age, joined ? 0 : 3, 10);
  endfunction

  task automatic clear();
    current_age     = NONE;
    current_read    = 0;
    current_joined  = 0;
    previous_age    = NONE;
    previous_read   = 0;
    previous_joined = 0;
    release_first   = 0;
    release_second  = 0;
    PRE_N   = 0;
    ISOLATE = 1;
    AZ      = 1;
    PA_EN   = 1;
    EQ      = 1;
    WL_EN   = 0;
    SAE     = 0;
    WE      = 0;
    WDATA   = 0;
  endtask

  task automatic age_operations();
    if (current_age != NONE) current_age++;
    if (previous_age != NONE) previous_age++;
  endtask

  // Apply the timing table, in half cycles from the starting edge
  task automatic update();
    PRE_N = either(2, 8, 1, 1);
    PA_EN = 1;
    AZ    = !(offset_held(current_age, current_read, current_joined)
              || offset_held(previous_age, previous_read, previous_joined));
    EQ    = !either(4, 8, 1, 0);
    WL_EN = either(4, 5, 1, 1);
    SAE   = either(6, 9, 1, 0);
    WE    = either(2, 7, 0, 1);
    ISOLATE = !either(1, 8, 1, 0);
  endtask

  initial begin
    {PRE_N, ISOLATE, AZ, PA_EN, EQ, WL_EN, SAE, WE, WDATA} = 'x;
  end

  always @(negedge RST_N) clear();

  always @(posedge CLK) begin
    bit released;
    if (RST_N === 1'b1) begin
      released       = release_second;
      release_second = release_first;
      release_first  = 1;
      age_operations();

      // Start on exactly one request, once the last cycle of any operation is reached
      if (released && (current_age == NONE || current_age >= 8) && READ !== WRITE) begin
        previous_age    = current_age;
        previous_read   = current_read;
        previous_joined = current_joined;
        current_joined  = READ && current_read && current_age == 8;
        current_age     = 0;
        current_read    = READ;
        if (!READ) WDATA = DIN;
      end
      update();
    end
  end

  always @(negedge CLK) begin
    if (RST_N === 1'b1) begin
      age_operations();
      update();
    end
  end

endmodule
