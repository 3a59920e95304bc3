// Read and write sequencer

module sequencer (
  input  logic CLK,
  input  logic RST_N,
  input  logic READ,
  input  logic WRITE,
  input  logic DIN,
  output logic PRE_N,
  output logic ISOLATE,
  output logic AZ,
  output logic PA_EN,
  output logic WL_EN,
  output logic SAE,
  output logic WE,
  output logic WDATA
);

  // Release reset synchronously
  logic reset_meta_n;
  logic reset_n;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      reset_meta_n <= 1'b0;
      reset_n      <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_n      <= reset_meta_n;
    end
  end

  // Operation state
  logic       busy;
  logic [1:0] phase;
  logic       reading;

  // Decode the request
  logic ready;
  logic start_read;
  logic start_write;
  logic start;

  assign ready       = !busy || phase == 2'd3;
  assign start_read  = ready && READ && !WRITE;
  assign start_write = ready && WRITE && !READ;
  assign start       = start_read || start_write;

  // Compute the next state
  logic       busy_next;
  logic [1:0] phase_next;
  logic       reading_next;

  assign busy_next    = start || (busy && phase != 2'd3);
  assign phase_next   = start ? 2'd0 : phase + 2'd1;
  assign reading_next = start ? start_read : reading;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      busy    <= 1'b0;
      phase   <= 2'd0;
      reading <= 1'b0;
    end else begin
      busy    <= busy_next;
      phase   <= phase_next;
      reading <= reading_next;
    end
  end

  // Decode the rising-edge phases from the next state
  logic in_read;
  logic in_write;

  assign in_read  = busy_next && reading_next;
  assign in_write = busy_next && !reading_next;

  // Every flop resets to 0, so the idle-high outputs are held inverted. A flop
  // with an asynchronous set would be legalised with inverters around it, and an
  // inverter in front of a falling-edge flop would break its half-cycle path.
  logic precharge_off;
  logic isolate_off_rise;
  logic offset_held_rise;
  logic amplifier_rise;
  logic wordline_lead_rise;
  logic wordline_rise;
  logic sense_rise;
  logic write_rise;
  logic write_data;

  // Keep the preamplifier on through writes too. Its auto-zero loop then holds the gates at
  // V_az while the bitlines swing, and the next read starts settled (doc/notes/gate-common-mode.md).
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      precharge_off      <= 1'b0;
      isolate_off_rise   <= 1'b0;
      offset_held_rise   <= 1'b0;
      amplifier_rise     <= 1'b0;
      wordline_lead_rise <= 1'b0;
      wordline_rise      <= 1'b0;
      sense_rise         <= 1'b0;
      write_rise         <= 1'b0;
      write_data         <= 1'b0;
    end else begin
      precharge_off      <= busy_next && phase_next != 2'd0;
      isolate_off_rise   <= start_read || (isolate_off_rise && !start_write);
      offset_held_rise   <= !start && (offset_held_rise || (in_read && phase_next == 2'd1));
      amplifier_rise     <= busy_next;
      wordline_lead_rise <= busy_next && phase_next == 2'd1;
      wordline_rise      <= busy_next && phase_next == 2'd2;
      sense_rise         <= in_read && phase_next == 2'd3;
      write_rise         <= in_write && (phase_next == 2'd1 || phase_next == 2'd2);
      write_data         <= start_write ? DIN : write_data;
    end
  end

  // Delay by half a cycle
  // Each falling-edge flop takes the Q of its rising-edge flop with no gate between.
  logic isolate_off_fall;
  logic offset_held_fall;
  logic amplifier_fall;
  logic wordline_lead_fall;
  logic sense_fall;
  logic write_fall;

  always_ff @(negedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      isolate_off_fall   <= 1'b0;
      offset_held_fall   <= 1'b0;
      amplifier_fall     <= 1'b0;
      wordline_lead_fall <= 1'b0;
      sense_fall         <= 1'b0;
      write_fall         <= 1'b0;
    end else begin
      isolate_off_fall   <= isolate_off_rise;
      offset_held_fall   <= offset_held_rise;
      amplifier_fall     <= amplifier_rise;
      wordline_lead_fall <= wordline_lead_rise;
      sense_fall         <= sense_rise;
      write_fall         <= write_rise;
    end
  end

  // Form the outputs
  // No gate has two inputs that change at the same edge. Reset clears the flops
  // in no fixed order, so every gate must also move towards its idle level as
  // its inputs clear. WL_EN is the AND of the wordline flop and the half-cycle
  // copy of the flop one cycle ahead, because the wordline flop AND NOT its own
  // copy can pulse when reset clears the copy first.
  assign PRE_N   = precharge_off;
  assign ISOLATE = !(isolate_off_rise && isolate_off_fall);
  assign AZ      = !(offset_held_rise && offset_held_fall);
  assign PA_EN   = amplifier_rise || amplifier_fall;
  assign WL_EN   = wordline_rise && wordline_lead_fall;
  assign SAE     = sense_rise || sense_fall;
  assign WE      = write_rise || write_fall;
  assign WDATA   = write_data;

endmodule
