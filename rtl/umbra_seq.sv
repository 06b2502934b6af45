module umbra_seq #(
  parameter int CLAMP_CYCLES = 8,
  parameter int READY_CYCLES = 3
) (
  input  logic clk,
  input  logic en,
  input  logic rst_n,
  output logic ldo_en,
  output logic core_en,
  output logic clamp,
  output logic ready
);

  localparam int LONGEST = (CLAMP_CYCLES > READY_CYCLES) ? CLAMP_CYCLES : READY_CYCLES;
  localparam int COUNT_BITS = $clog2(LONGEST + 1);

  typedef enum logic [2:0] {
    OFF,
    CLAMPED,
    SETTLING,
    ACTIVE,
    DRAINING
  } state_t;

  logic                  en_meta;
  logic                  en_sync;
  logic                  gate_open;
  logic                  gated_clk;
  state_t                state;
  state_t                state_next;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] count_next;

  // enable synchroniser
  // It runs on the falling edge so that en_sync never changes near a rising
  // edge of the gated clock, which lags clk by the gate's delay.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // counter clock gate
  // The gate stays shut in the two resting states (OFF asleep, ACTIVE awake),
  // so that in power-down only the synchroniser and this cell see the clock.
  assign gate_open = en_sync ? (state != ACTIVE) : (state != OFF);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (gate_open),
    .GCLK (gated_clk)
  );

  // next state
  always_comb begin
    state_next = state;
    count_next = count;
    if (count != '0) count_next = count - 1'b1;

    case (state)
      OFF: begin
        if (en_sync) begin
          state_next = CLAMPED;
          count_next = COUNT_BITS'(CLAMP_CYCLES - 1);
        end
      end

      CLAMPED: begin
        if (!en_sync) begin
          state_next = DRAINING;
        end else if (count == '0) begin
          state_next = SETTLING;
          count_next = COUNT_BITS'(READY_CYCLES - 1);
        end
      end

      SETTLING: begin
        if (!en_sync) state_next = DRAINING;
        else if (count == '0) state_next = ACTIVE;
      end

      ACTIVE: begin
        if (!en_sync) state_next = DRAINING;
      end

      DRAINING: begin
        state_next = OFF;
        count_next = '0;
      end

      default: begin
        state_next = DRAINING;
        count_next = '0;
      end
    endcase
  end

  // state and registered outputs
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= OFF;
      count   <= '0;
      ldo_en  <= 1'b0;
      core_en <= 1'b0;
      clamp   <= 1'b1;
      ready   <= 1'b0;
    end else begin
      state   <= state_next;
      count   <= count_next;
      // The LDO turns off as the clamps close and the footer one period later,
      // so that the charge left on vdda drains to vss and not into vmid.
      ldo_en  <= state_next != OFF && state_next != DRAINING;
      core_en <= state_next != OFF;
      clamp   <= state_next != SETTLING && state_next != ACTIVE;
      ready   <= state_next == ACTIVE;
    end
  end

endmodule
