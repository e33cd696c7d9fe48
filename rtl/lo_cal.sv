// ==============================================================================
// lo_cal.sv            LO code search against the reference clock
// ==============================================================================

module lo_cal #(
    parameter int TARGET_MHZ = 2415,
    parameter int LOW_MHZ    = 2405,
    parameter int HIGH_MHZ   = 2425,
    parameter int WINDOW     = 1024,
    parameter int SETTLE     = 16,
    parameter int DRAIN      = 8
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        lo_div,
    output logic [8:0]  code,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [12:0] count_mhz
);

    // ==========================================================================
    // LO domain
    // ==========================================================================

    logic        lo_half;
    logic        lo_quarter;
    logic        half_clock;
    logic        quarter_clock;
    logic        enable;
    logic [1:0]  enable_sync;
    logic        enable_seen;
    logic [12:0] counter;

    // divide by 4
    always_ff @(posedge lo_div or negedge rst_n)
        if (!rst_n) lo_half <= 1'b0;
        else        lo_half <= ~lo_half;

    always_ff @(posedge half_clock or negedge rst_n)
        if (!rst_n) lo_quarter <= 1'b0;
        else        lo_quarter <= ~lo_quarter;

    // The flow places its generated clocks on these kit buffers, because the
    // clock tree builder fails on a clock defined at a divider's own output.
`ifdef LO_CAL_KIT_CELLS
    sky130_fd_sc_hd__clkbuf_2 half_buffer    (.A(lo_half),    .X(half_clock));
    sky130_fd_sc_hd__clkbuf_2 quarter_buffer (.A(lo_quarter), .X(quarter_clock));
`else
    assign half_clock    = lo_half;
    assign quarter_clock = lo_quarter;
`endif

    // gated counter
    always_ff @(posedge quarter_clock or negedge rst_n)
        if (!rst_n) begin
            enable_sync <= 2'b00;
            enable_seen <= 1'b0;
            counter     <= '0;
        end else begin
            enable_sync <= {enable_sync[0], enable};
            enable_seen <= enable_sync[1];
            if (enable_sync[1] && !enable_seen)
                counter <= 13'd1;
            else if (enable_sync[1] && counter != '1)
                counter <= counter + 13'd1;
        end

    // ==========================================================================
    // Reference domain
    // ==========================================================================

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, DRAINING, DECIDING, DONE} state_t;

    state_t      state;
    logic [10:0] timer;
    logic [3:0]  step;
    logic [8:0]  trial;
    logic [8:0]  kept_code;
    logic [12:0] kept_count;
    logic        kept_any;
    logic [12:0] sar_last_count;

    // search step helpers
    logic [8:0]  next_kept;
    logic [12:0] next_kept_count;
    logic        next_kept_any;
    logic [8:0]  next_trial;
    logic [8:0]  near_code;
    logic [12:0] near_count;
    logic [8:0]  far_code;
    logic [12:0] far_count;

    function automatic logic [12:0] distance(input logic [12:0] count);
        return (count > 13'(TARGET_MHZ)) ? count - 13'(TARGET_MHZ) : 13'(TARGET_MHZ) - count;
    endfunction

    always_comb begin
        next_kept       = kept_code;
        next_kept_count = kept_count;
        next_kept_any   = kept_any;
        if (count_mhz <= 13'(TARGET_MHZ)) begin
            next_kept       = trial;
            next_kept_count = count_mhz;
            next_kept_any   = 1'b1;
        end

        // SAR bit, then the neighbour of the kept code
        if (step < 4'd8)
            next_trial = next_kept | (9'd1 << (4'd7 - step));
        else if (next_kept_any)
            next_trial = (next_kept == 9'h1FF) ? 9'h1FF : next_kept + 9'd1;
        else
            next_trial = 9'd0;

        // with no bit kept, code 1 was the last trial and code 0 the neighbour
        if (kept_any) begin
            near_code  = kept_code;
            near_count = kept_count;
            far_code   = trial;
            far_count  = count_mhz;
        end else begin
            near_code  = 9'd0;
            near_count = count_mhz;
            far_code   = 9'd1;
            far_count  = sar_last_count;
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state          <= IDLE;
            timer          <= '0;
            step           <= '0;
            trial          <= '0;
            kept_code      <= '0;
            kept_count     <= '0;
            kept_any       <= 1'b0;
            sar_last_count <= '0;
            enable         <= 1'b0;
            count_mhz      <= '0;
            cal_done       <= 1'b0;
            cal_fail       <= 1'b0;
        end else begin
            if (timer != '0)
                timer <= timer - 11'd1;

            case (state)
                IDLE, DONE:
                    if (start) begin
                        state    <= SETTLING;
                        timer    <= 11'(SETTLE - 1);
                        step     <= '0;
                        trial    <= 9'h100;
                        kept_code <= '0;
                        kept_any <= 1'b0;
                        cal_done <= 1'b0;
                        cal_fail <= 1'b0;
                    end

                SETTLING:
                    if (timer == '0) begin
                        state  <= COUNTING;
                        timer  <= 11'(WINDOW - 1);
                        enable <= 1'b1;
                    end

                COUNTING:
                    if (timer == '0) begin
                        state  <= DRAINING;
                        timer  <= 11'(DRAIN - 1);
                        enable <= 1'b0;
                    end

                // The counter has been idle for DRAIN cycles, so its bus is
                // quasi-static when it is sampled here.
                DRAINING:
                    if (timer == '0) begin
                        state     <= DECIDING;
                        count_mhz <= counter;
                    end

                DECIDING:
                    if (step < 4'd9) begin
                        kept_code      <= next_kept;
                        kept_count     <= next_kept_count;
                        kept_any       <= next_kept_any;
                        sar_last_count <= count_mhz;
                        trial          <= next_trial;
                        step           <= step + 4'd1;
                        state          <= SETTLING;
                        timer          <= 11'(SETTLE - 1);
                    end else begin
                        if (distance(far_count) < distance(near_count)) begin
                            kept_code  <= far_code;
                            kept_count <= far_count;
                            cal_fail   <= (far_count < 13'(LOW_MHZ)) || (far_count > 13'(HIGH_MHZ));
                        end else begin
                            kept_code  <= near_code;
                            kept_count <= near_count;
                            cal_fail   <= (near_count < 13'(LOW_MHZ)) || (near_count > 13'(HIGH_MHZ));
                        end
                        cal_done <= 1'b1;
                        state    <= DONE;
                    end

                default:
                    state <= IDLE;
            endcase
        end

    assign code = (state == IDLE || state == DONE) ? kept_code : trial;

endmodule
