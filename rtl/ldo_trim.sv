// -----------------------------------------------------------------------------
// ldo_trim.sv  successive-approximation trim search of the regulator
// -----------------------------------------------------------------------------

`timescale 1ns / 1ns

module ldo_trim #(
  parameter int N_START  = 24,
  parameter int N_SETTLE = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       ovr,
  input  logic [4:0] ovr_code,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       done,
  output logic       strobe
);

  localparam int          COUNT_MAX   = (N_START > N_SETTLE + 1) ? N_START : N_SETTLE + 1;
  localparam int          COUNT_WIDTH = $clog2(COUNT_MAX);
  localparam logic [4:0]  MID_CODE    = 5'd16;

  typedef enum logic [2:0] {
    IDLE,
    START,
    SETTLE,
    DECIDE,
    CONFIRM
  } state_t;

  // ---------------------------------------------------------------------------
  // Synchronisers
  // ---------------------------------------------------------------------------

  // RST_N must stay low until VIN is up. The search starts on a level, so a
  // release with EN high starts it at once, and a comparator without supply
  // would leave a wrong code with TRIM_DONE high.
  logic [1:0] reset_sync;
  logic [1:0] en_sync;
  logic [1:0] ovr_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_sync <= 2'b00;
      en_sync    <= 2'b00;
      ovr_sync   <= 2'b00;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
      en_sync    <= {en_sync[0], en};
      ovr_sync   <= {ovr_sync[0], ovr};
    end

  assign reset_n = reset_sync[1];

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic [4:0]             trial;
  logic [4:0]             trim_code;
  logic                   run;

  assign run = en_sync[1] && !ovr_sync[1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state     <= IDLE;
      count     <= '0;
      trial     <= MID_CODE;
      trim_code <= MID_CODE;
      strobe    <= 1'b0;
      done      <= 1'b0;
    end else if (!done && !run) begin
      state     <= IDLE;
      count     <= '0;
      trial     <= MID_CODE;
      trim_code <= MID_CODE;
      strobe    <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (!done) begin
            state <= START;
            count <= '0;
          end

        START:
          if (count == N_START - 1) begin
            state <= SETTLE;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end

        SETTLE:
          if (count == N_SETTLE) begin
            state  <= DECIDE;
            strobe <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end

        // cmp is taken at the edge that ends the strobe cycle
        DECIDE: begin
          strobe    <= 1'b0;
          count     <= '0;
          trim_code <= (cmp ? trim_code & ~trial : trim_code) | (trial >> 1);
          trial     <= trial >> 1;
          if (trial[0]) state <= CONFIRM;
          else          state <= SETTLE;
        end

        // TRIM_DONE waits one cycle so that an EN fall or OVR rise that
        // reached the tap before the last strobe still abandons the search.
        CONFIRM: begin
          state <= IDLE;
          done  <= 1'b1;
        end

        default:
          state <= IDLE;
      endcase
    end

  // ---------------------------------------------------------------------------
  // Override mux
  // ---------------------------------------------------------------------------

  // OVR acts without the clock, so a tester can force the tap in reset too
  assign code = ovr ? ovr_code : trim_code;

endmodule
