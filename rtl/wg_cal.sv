// Gain calibration search

module wg_cal (
  input  logic       clk,
  input  logic       reset,
  input  logic       start,
  input  logic       dec,
  output logic [4:0] code,
  output logic       done,
  output logic       cal_sel,
  output logic       pol,
  output logic       cmp_en
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    SKIP,
    SEARCH,
    FINISHED
  } state_t;

  localparam logic [4:0] CODE_MID = 5'd16;

  // Bias settling time after start, in clock periods
  // start may follow reset at once, while the output common mode and the
  // amplifier input bias are still settling from power-up, so the first
  // trial waits for this many periods.
  localparam int SETTLE_PERIODS = 24;
  localparam int SETTLE_BITS = $clog2(SETTLE_PERIODS);

  logic [1:0] reset_sync;
  logic       rst;
  logic [1:0] start_sync;
  state_t     state;
  logic [4:0] trial;
  logic [4:0] code_a;
  logic       keep;
  logic [4:0] resolved;
  logic [4:0] average;
  logic [SETTLE_BITS-1:0] settle_count;

  // Release reset on the clock
  always_ff @(posedge clk or posedge reset)
    if (reset) reset_sync <= 2'b11;
    else       reset_sync <= {reset_sync[0], 1'b0};

  assign rst = reset_sync[1];

  // Synchronise start
  always_ff @(posedge clk or posedge rst)
    if (rst) start_sync <= 2'b00;
    else     start_sync <= {start_sync[0], start};

  // Resolve the trial bit
  // A decision of 1 means the gain is low in polarity 0 and high in
  // polarity 1, and a higher code lowers the gain.
  assign keep     = (dec == pol);
  assign resolved = keep ? code : (code & ~trial);
  assign average  = 5'((6'(code_a) + 6'(resolved) + 6'd1) >> 1);

  // Run both searches
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      state   <= IDLE;
      settle_count <= '0;
      code    <= CODE_MID;
      trial   <= 5'd0;
      code_a  <= 5'd0;
      done    <= 1'b0;
      cal_sel <= 1'b0;
      pol     <= 1'b0;
      cmp_en  <= 1'b0;
    end else begin
      case (state)
        // Wait for the bias once start is seen
        IDLE:
          if (start_sync[1]) begin
            state        <= SETTLE;
            settle_count <= SETTLE_BITS'(SETTLE_PERIODS - 1);
          end

        // Select the calibration input one period ahead of the first trial
        SETTLE:
          if (settle_count != '0) begin
            settle_count <= settle_count - 1'b1;
          end else begin
            state   <= SKIP;
            cal_sel <= 1'b1;
            cmp_en  <= 1'b1;
            pol     <= 1'b0;
          end

        // Drop the decision on the sample taken before the select or polarity change
        SKIP: begin
          state <= SEARCH;
          code  <= CODE_MID;
          trial <= 5'b10000;
        end

        // Apply the next trial, then swap the polarity, then average
        SEARCH:
          if (!trial[0]) begin
            code  <= resolved | (trial >> 1);
            trial <= trial >> 1;
          end else if (!pol) begin
            state  <= SKIP;
            code   <= resolved;
            code_a <= resolved;
            pol    <= 1'b1;
          end else begin
            state   <= FINISHED;
            code    <= average;
            done    <= 1'b1;
            cal_sel <= 1'b0;
            cmp_en  <= 1'b0;
            pol     <= 1'b0;
          end

        // Hold the result until reset
        FINISHED: ;

        // Recover from an unused state encoding
        default: state <= IDLE;
      endcase
    end

endmodule
