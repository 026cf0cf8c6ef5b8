// ----------------------------------------------------------------------------
// kulon_ctrl.sv  Sequencer, offset calibration and gain of the converter
// ----------------------------------------------------------------------------

module kulon_ctrl (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               bit_in,
    input  logic        [15:0] gain,
    output logic               adc_rst,
    output logic               adc_cal,
    output logic               adc_slc,
    output logic               adc_chop,
    output logic signed [20:0] y,
    output logic               y_valid,
    output logic        [14:0] count,
    output logic        [15:0] offset_sum,
    output logic               ready
);

    // ---- cycle counts ------------------------------------------------------
    localparam int STARTUP = 1024;
    localparam int N_CAL   = 16384;
    localparam int N_RUN   = 4096;
    localparam int CHOP    = 8;

    typedef enum logic [1:0] {START, CONVERT, GAP} state_t;

    // ---- reset release -----------------------------------------------------
    // rst_n clears every flip-flop at once, and its release reaches the
    // sequencer two rises later.
    logic [1:0] sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    assign run_n = sync[1];

    // ---- sequencer ---------------------------------------------------------
    state_t             state;
    logic        [13:0] timer;
    logic        [14:0] ones;
    logic        [14:0] total;
    logic        [14:0] next_timer;
    logic               last;

    assign next_timer = {1'b0, timer} + 15'd1;
    assign total      = ones + {14'd0, bit_in};
    assign last       = adc_cal ? (timer == 14'(N_CAL - 1)) : (timer == 14'(N_RUN - 1));

    // ---- result ------------------------------------------------------------
    // In a conversion count is at most N_RUN, so 8c fits 16 bits, and the
    // 17-bit difference cannot wrap.
    logic signed [16:0] level;
    logic signed [16:0] d8;
    logic signed [33:0] product;
    logic signed [33:0] rounded;

    assign level   = $signed({1'b0, count[12:0], 3'b000}) - $signed({1'b0, offset_sum});
    assign d8      = adc_slc ? -level : level;
    assign product = d8 * $signed({1'b0, gain});
    assign rounded = product + 34'sd1024;

    // The macro is held in reset (RST high) from the start of rst_n.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state      <= START;
            timer      <= '0;
            ones       <= '0;
            adc_rst    <= 1'b1;
            adc_cal    <= 1'b0;
            adc_slc    <= 1'b0;
            adc_chop   <= 1'b0;
            y          <= '0;
            y_valid    <= 1'b0;
            count      <= '0;
            offset_sum <= '0;
            ready      <= 1'b0;
        end else begin
            y_valid <= 1'b0;

            case (state)
                // bias and reference start-up
                START: begin
                    adc_rst <= 1'b1;
                    timer   <= next_timer[13:0];
                    if (timer == 14'(STARTUP - 1)) begin
                        state <= GAP;
                        timer <= '0;
                    end
                end

                // BIT of cycle k is read at rise k + 1
                CONVERT: begin
                    ones     <= total;
                    timer    <= next_timer[13:0];
                    adc_chop <= next_timer[$clog2(CHOP)];
                    if (last) begin
                        state    <= GAP;
                        timer    <= '0;
                        adc_rst  <= 1'b1;
                        adc_chop <= 1'b0;
                        count    <= total;
                        if (adc_cal && !adc_slc) offset_sum <= {1'b0, total};
                        if (adc_cal &&  adc_slc) offset_sum <= offset_sum + {1'b0, total};
                    end
                end

                // RST high for two cycles. CAL and SLC move in the middle
                // one, so that they never change on an edge of RST.
                GAP: begin
                    timer <= next_timer[13:0];
                    if (timer == 14'd0) begin
                        if (ready) begin
                            y       <= rounded[31:11];
                            y_valid <= 1'b1;
                            adc_slc <= !adc_slc;
                        end else if (!adc_cal) begin
                            adc_cal <= 1'b1;
                        end else if (!adc_slc) begin
                            adc_slc <= 1'b1;
                        end else begin
                            adc_cal <= 1'b0;
                            adc_slc <= 1'b0;
                            ready   <= 1'b1;
                        end
                    end else begin
                        state   <= CONVERT;
                        timer   <= '0;
                        ones    <= '0;
                        adc_rst <= 1'b0;
                    end
                end

                default: state <= START;
            endcase
        end
    end

endmodule
