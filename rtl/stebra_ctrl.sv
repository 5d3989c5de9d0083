// Stebra control sequencer

module stebra_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic band,
    input  logic pd,
    output logic mute,
    output logic imn_on,
    output logic omn_on
);

  // Settling wait in clocks, held at 48 until the switch bias's slow-corner settling time sets it
  localparam int SETTLE_CYCLES = 48;
  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES);
  localparam int BAND_BITS = 1;

  logic clear;
  logic band_meta, band_sync;
  logic run_meta, run_sync;
  logic [BAND_BITS-1:0] code_q;
  logic [COUNT_BITS-1:0] count_q;
  logic released_q;

  // Clear everything from PD or reset, without the clock
  assign clear = pd | ~rst_n;

  // Synchronise BAND
  always_ff @(posedge clk or posedge clear) begin
    if (clear) begin
      band_meta <= 1'b0;
      band_sync <= 1'b0;
    end else begin
      band_meta <= band;
      band_sync <= band_meta;
    end
  end

  // Release the sequencer two clocks after PD and reset fall
  always_ff @(posedge clk or posedge clear) begin
    if (clear) begin
      run_meta <= 1'b0;
      run_sync <= 1'b0;
    end else begin
      run_meta <= 1'b1;
      run_sync <= run_meta;
    end
  end

  // Mute, then load the new code, then count the settling clocks.
  // The state flops leave reset on a clock edge after run_sync rises, so none of them can leave
  // the cleared state one edge ahead of another when PD falls close to an edge.
  always_ff @(posedge clk or negedge run_sync) begin
    if (!run_sync) begin
      code_q <= '0;
      count_q <= '0;
      released_q <= 1'b0;
    end else if (code_q != BAND_BITS'(band_sync)) begin
      if (released_q) begin
        released_q <= 1'b0;
      end else begin
        code_q <= BAND_BITS'(band_sync);
        count_q <= '0;
      end
    end else if (!released_q) begin
      if (count_q == COUNT_BITS'(SETTLE_CYCLES - 1)) released_q <= 1'b1;
      else count_q <= count_q + 1'b1;
    end
  end

  // Hold the bias off in PD at once, and until the sequencer releases it
  assign mute = pd | ~released_q;

  // Decode the switch code
  always_comb begin
    case (code_q)
      1'd0: {imn_on, omn_on} = 2'b11;
      1'd1: {imn_on, omn_on} = 2'b00;
    endcase
  end

endmodule
