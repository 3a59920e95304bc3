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
  output logic EQ,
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
  // A start sets phase[0], and the one-hot phase register shifts it on to phase[2]. The
  // lock flop is high in phases 0 to 2, so a request is taken in the last cycle of an
  // operation or when idle, and every request decode starts from one flop and the ports.
  logic       locked;
  logic [2:0] phase;
  logic       reading;

  // Decode the request
  logic start_read;
  logic start_write;
  logic start;

  assign start_read  = !locked && READ && !WRITE;
  assign start_write = !locked && WRITE && !READ;
  assign start       = start_read || start_write;

  // Hold the type of the last operation
  logic reading_next;

  assign reading_next = start ? READ : reading;

  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      locked  <= 1'b0;
      phase   <= 3'b000;
      reading <= 1'b0;
    end else begin
      locked  <= start || phase[0] || phase[1];
      phase   <= {phase[1:0], start};
      reading <= reading_next;
    end
  end

  // Every flop resets to 0, so the idle-high outputs are held inverted. A flop
  // with an asynchronous set would be legalised with inverters around it, and an
  // inverter in front of a falling-edge flop would break its half-cycle path.
  logic precharge_off;
  logic isolate_start_rise;
  logic isolate_read_rise;
  logic offset_held_rise;
  logic wordline_lead_rise;
  logic wordline_rise;
  logic sense_rise;
  logic equalize_off;
  logic write_rise;
  logic write_data;

  // Keep the preamplifier on at every time, reset included, and AZ closed whenever no read
  // holds an offset. The auto-zero loop then holds the gates at V_az through writes, idle gaps
  // of any length and reset, so a read may follow the release of reset at once
  // (doc/notes/idle-and-reset.md).
  // The offset flop is high from cycle 1 of a read to the cycle after the last read of a run,
  // where precharge_off is still high, and AZ is low where both it and its half-cycle copy are
  // high. AZ therefore stays open from 1.5 T of the first read of a back-to-back run to 5.0 T of
  // the last. The equalize flop is high from 2.0 T to 4.0 T of a read, and the sense amplifier
  // lets EQ short the preamplifier's outputs only while AZ is open, so the outputs of the last
  // decision are shorted for a whole cycle before the loop closes.
  // ISOLATE is low from 0.5 T to 4.0 T of every read and high at every other time, so that the
  // plate keepers pull both Cs plates back to VDD from 4.0 T, while the precharge restores the
  // bitlines, before AZ closes or the next read of a run starts
  // (doc/notes/full-swing-recovery.md). The start flop is high in cycle 0 of a read and the read
  // flop in cycles 1 to 3; the gate takes the start flop's half-cycle copy.
  // The isolation and wordline flops repeat the decode of `start_read`, `reading`, phase[1] and
  // phase[2] on purpose, so that each flop ahead of a half-cycle copy drives the copy and at
  // most one output gate, and the isolation start flop drives its copy alone, because a
  // half-cycle path missed setup at the slow corner with a gate on it
  // (doc/notes/flow-half-cycle-slack.md). The synthesis script keeps every flop from being
  // merged.
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      precharge_off      <= 1'b0;
      isolate_start_rise <= 1'b0;
      isolate_read_rise  <= 1'b0;
      offset_held_rise   <= 1'b0;
      wordline_lead_rise <= 1'b0;
      wordline_rise      <= 1'b0;
      sense_rise         <= 1'b0;
      equalize_off       <= 1'b0;
      write_rise         <= 1'b0;
      write_data         <= 1'b0;
    end else begin
      precharge_off      <= locked;
      isolate_start_rise <= start_read;
      isolate_read_rise  <= reading && locked;
      offset_held_rise   <= reading && (locked || precharge_off);
      wordline_lead_rise <= phase[0];
      wordline_rise      <= phase[1];
      sense_rise         <= reading && phase[2];
      equalize_off       <= reading && (phase[1] || phase[2]);
      write_rise         <= !reading && (phase[0] || phase[1]);
      write_data         <= start_write ? DIN : write_data;
    end
  end

  // Delay by half a cycle
  // Each falling-edge flop takes the Q of its rising-edge flop with no gate between.
  logic isolate_start_fall;
  logic offset_held_fall;
  logic wordline_lead_fall;
  logic sense_fall;
  logic write_fall;

  always_ff @(negedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      isolate_start_fall <= 1'b0;
      offset_held_fall   <= 1'b0;
      wordline_lead_fall <= 1'b0;
      sense_fall         <= 1'b0;
      write_fall         <= 1'b0;
    end else begin
      isolate_start_fall <= isolate_start_rise;
      offset_held_fall   <= offset_held_rise;
      wordline_lead_fall <= wordline_lead_rise;
      sense_fall         <= sense_rise;
      write_fall         <= write_rise;
    end
  end

  // Form the outputs
  // No gate has two inputs that change at the same edge. Reset clears the flops
  // in no fixed order, so every gate must also move towards its reset level as
  // its inputs clear. WL_EN is the AND of the wordline flop and the half-cycle
  // copy of the flop one cycle ahead, because the wordline flop AND NOT its own
  // copy can pulse when reset clears the copy first.
  assign PRE_N   = precharge_off;
  assign ISOLATE = !(isolate_start_fall || isolate_read_rise);
  assign AZ      = !(offset_held_rise && offset_held_fall);
  assign PA_EN   = 1'b1;
  assign EQ      = !equalize_off;
  assign WL_EN   = wordline_rise && wordline_lead_fall;
  assign SAE     = sense_rise || sense_fall;
  assign WE      = write_rise || write_fall;
  assign WDATA   = write_data;

endmodule
