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

  // Waits in clocks of 32 MHz. The amplifier's output falls below 1% of its level 60 ns after MUTE
  // at tt (function_switch), and the code changes three times that later. The switch bias at
  // ss_hot (make settling) comes within 100 mV of its level 0.39 us after the switches turn on and
  // 1.80 us after they turn off; each wait adds at least 25%.
  localparam int MUTE_CYCLES = 6;
  localparam int SETTLE_ON_CYCLES = 24;
  localparam int SETTLE_OFF_CYCLES = 75;
  localparam int COUNT_BITS = $clog2(SETTLE_OFF_CYCLES);
  localparam int BAND_BITS = 1;

  logic clear;
  logic band_meta, band_sync;
  logic run_meta, run_sync;
  logic [BAND_BITS-1:0] code_q;
  logic [COUNT_BITS-1:0] count_q;
  logic released_q;
  logic [COUNT_BITS-1:0] settle;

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

  // Mute, wait for the bias to fall, load the new code, then count the settling clocks.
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
        count_q <= '0;
      end else if (count_q >= COUNT_BITS'(MUTE_CYCLES - 1)) begin
        code_q <= BAND_BITS'(band_sync);
        count_q <= '0;
      end else begin
        count_q <= count_q + 1'b1;
      end
    end else if (!released_q) begin
      if (count_q == settle - 1'b1) released_q <= 1'b1;
      else count_q <= count_q + 1'b1;
    end
  end

  // Hold the bias off in PD at once, and until the sequencer releases it
  assign mute = pd | ~released_q;

  // Decode the switch code and its settling wait
  always_comb begin
    case (code_q)
      1'd0: begin
        {imn_on, omn_on} = 2'b11;
        settle = COUNT_BITS'(SETTLE_ON_CYCLES);
      end
      1'd1: begin
        {imn_on, omn_on} = 2'b00;
        settle = COUNT_BITS'(SETTLE_OFF_CYCLES);
      end
    endcase
  end

endmodule
