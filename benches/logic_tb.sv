// ----------------------------------------------------------------------------
// logic_tb.sv  Controller with the loop model, self-checking
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_tb;

    // ---- sequence ----------------------------------------------------------
    localparam real PERIOD    = 3906.25;
    localparam int  STARTUP   = 1024;
    localparam int  N_CAL     = 16384;
    localparam int  N_RUN     = 4096;
    localparam int  GAP       = 2;
    localparam int  CHOP      = 8;
    localparam real SHUNT     = 0.02;
    localparam real STEP      = 10e-6;

    // G before the trim, from the nominal 55 mV full scale, is
    // FS / (20 mOhm * 8 * 10 uA) in Q5.11
    localparam int  G_NOMINAL = 34375;

    // Gain trim of the bench's own at 27 C: one SLC pair at I_TRIM with
    // G_NOMINAL, then G from the D8 of that pair as the bench counted it.
    localparam real I_TRIM    = 2.0;
    localparam real BUDGET    = 2.0;

    // SLC pairs after the trim, two at each current
    localparam int  PAIRS     = 8;
    localparam int  RUNS      = 2 + 2 * PAIRS;
    real currents [0:PAIRS-1] = '{1.5, 1.5, -0.7, -0.7, 0.0, 0.0, -2.0, -2.0};

    // ---- tally -------------------------------------------------------------
    int failures = 0;
    int checks   = 0;
    int unknowns = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    // ---- stimulus and design -----------------------------------------------
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] gain = 16'(G_NOMINAL);
    real         vinp = 0.0;
    real         vinn = 0.0;
    real         current = 0.0;

    logic               adc_rst, adc_cal, adc_slc, adc_chop, bit_out;
    logic signed [20:0] y;
    logic               y_valid, ready;
    logic        [14:0] count;
    logic        [15:0] offset_sum;

    always #(PERIOD / 2.0) clk = ~clk;

    kulon_ctrl ctrl (
        .clk        (clk),
        .rst_n      (rst_n),
        .bit_in     (bit_out),
        .gain       (gain),
        .adc_rst    (adc_rst),
        .adc_cal    (adc_cal),
        .adc_slc    (adc_slc),
        .adc_chop   (adc_chop),
        .y          (y),
        .y_valid    (y_valid),
        .count      (count),
        .offset_sum (offset_sum),
        .ready      (ready)
    );

    kulon_loop loop (
        .VINP (vinp),
        .VINN (vinn),
        .CLK  (clk),
        .RST  (adc_rst),
        .CAL  (adc_cal),
        .SLC  (adc_slc),
        .POL  (1'b0),
        .CHOP (adc_chop),
        .TA   (5'd16),
        .TB   (3'd0),
        .BIT  (bit_out)
    );

    // ---- edges -------------------------------------------------------------
    // armed from the first rise of RST after rst_n, so that the asynchronous
    // clear and the reset release are left out
    bit      armed = 1'b0;
    realtime last_rise = -1.0e9;
    realtime last_fall = -1.0e9;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;

    always @(adc_rst)
        if (armed && rst_n)
            check($realtime == last_rise, "RST changed off a rise of CLK");

    always @(adc_chop)
        if (armed && rst_n) begin
            check($realtime - last_rise <= 1000.0,
                  $sformatf("CHOP changed %.3f ns after a rise of CLK", $realtime - last_rise));
            check($realtime - last_fall >= 10.0,
                  $sformatf("CHOP changed %.3f ns after a fall of CLK", $realtime - last_fall));
        end

    // ---- reference arithmetic ----------------------------------------------
    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic longint d8_of(input int c, input int sum, input bit slc);
        longint d;
        d = 8 * longint'(c) - longint'(sum);
        return slc ? -d : d;
    endfunction

    function automatic longint y_of(input longint d8, input int g);
        return (d8 * longint'(g) + 1024) >>> 11;
    endfunction

    // ---- cycle monitor -----------------------------------------------------
    // Every output is taken at the fall of CLK, where cycle k holds what the
    // controller set at rise k and BIT holds the decision of cycle k.
    typedef enum {WAITING, STARTING, RUNNING} phase_t;
    phase_t phase = WAITING;

    int  conversion = -1;        // 0 and 1 calibrate, 2 on convert
    int  counted    = 0;         // counted cycles of the conversion in progress
    int  ones       = 0;
    int  high       = 0;         // cycles with RST high since it rose
    int  startup    = 0;         // start-up cycles with CAL, SLC and CHOP low
    int  sum        = 0;         // c_plus + c_minus as the bench counted them
    int  pulses     = 0;         // y_valid cycles since the last conversion ended
    int  chop_wrong = 0;
    int  chop_first = -1;
    bit  chop_rest  = 1'b0;      // CHOP high in a cycle with RST high
    bit  cal_now, slc_now;
    bit  rst_q, cal_q, slc_q;
    int  last_count = -1;
    bit  last_slc;

    // results of the conversions after the calibration
    int     runs = 0;
    longint d8_bench [0:RUNS-1];
    longint y_seen   [0:RUNS-1];
    event   result;

    always @(negedge clk) begin
        if (phase == WAITING && rst_n && adc_rst === 1'b1) begin
            phase = STARTING;
            armed = 1'b1;
        end

        if (phase != WAITING) begin
            // CAL and SLC, both cycles around a change with RST high
            if (adc_cal !== cal_q || adc_slc !== slc_q)
                check(rst_q && adc_rst,
                      $sformatf("CAL/SLC changed to %b/%b with RST %b then %b",
                                adc_cal, adc_slc, rst_q, adc_rst));

            if (adc_rst) begin
                if (!rst_q) begin
                    finish_conversion();
                    high = 0;
                    chop_rest = 1'b0;
                end
                high++;
                if (adc_chop) chop_rest = 1'b1;
                if (phase == STARTING && !adc_cal && !adc_slc && !adc_chop && high == startup + 1)
                    startup++;
            end else begin
                if (rst_q) start_conversion();
                if (adc_chop !== ((counted / CHOP) % 2 == 1)) begin
                    chop_wrong++;
                    if (chop_first < 0) chop_first = counted;
                end
                ones += bit_out;
                counted++;
            end

            if (y_valid) take_result();
        end

        rst_q = adc_rst;
        cal_q = adc_cal;
        slc_q = adc_slc;
    end

    task automatic start_conversion();
        conversion++;
        cal_now = adc_cal;
        slc_now = adc_slc;

        if (conversion == 0) begin
            check(startup >= STARTUP,
                  $sformatf("start-up wait of %0d cycles with RST high and CAL, SLC, CHOP low", startup));
            phase = RUNNING;
        end else begin
            check(high == GAP, $sformatf("RST high for %0d cycles between conversions", high));
            check(count == last_count,
                  $sformatf("count %0d after a conversion of %0d ones", count, last_count));
            check(pulses == (conversion >= 3 ? 1 : 0),
                  $sformatf("%0d y_valid cycles after conversion %0d", pulses, conversion - 1));
        end
        check(!chop_rest, "CHOP high while RST high");

        if (conversion < 2) begin
            check(adc_cal && adc_slc == (conversion == 1),
                  $sformatf("calibration %0d with CAL %b SLC %b", conversion, adc_cal, adc_slc));
            check(!ready, "ready during the calibration");
        end else begin
            check(!adc_cal && adc_slc == (conversion % 2 == 1),
                  $sformatf("conversion %0d with CAL %b SLC %b", conversion, adc_cal, adc_slc));
            check(ready, "ready low after the calibration");
            check(offset_sum == sum,
                  $sformatf("offset_sum %0d against %0d counted", offset_sum, sum));
        end

        counted = 0;
        ones = 0;
        chop_wrong = 0;
        chop_first = -1;
    endtask

    task automatic finish_conversion();
        int length;
        if (phase != RUNNING) return;
        length = cal_now ? N_CAL : N_RUN;
        check(counted == length,
              $sformatf("conversion %0d of %0d counted cycles", conversion, counted));
        check(chop_wrong == 0,
              $sformatf("CHOP wrong in %0d cycles of conversion %0d, first at counted cycle %0d",
                        chop_wrong, conversion, chop_first));
        if (conversion < 2) sum += ones;
        last_count = ones;
        last_slc = slc_now;
        pulses = 0;
    endtask

    task automatic take_result();
        longint d8, expected, seen;
        pulses++;
        if (pulses > 1) return;
        if (phase != RUNNING || conversion < 2) begin
            check(1'b0, "y_valid before the calibration was done");
            return;
        end
        d8 = d8_of(last_count, sum, last_slc);
        expected = y_of(d8, gain);
        seen = y;
        check(d8 >= -65536 && d8 <= 65535, $sformatf("D8 %0d outside 17 bits", d8));
        check(count == last_count, $sformatf("count %0d against %0d counted", count, last_count));
        check(seen == expected,
              $sformatf("y %0d against %0d (c %0d, offset_sum %0d, SLC %b, G %0d)",
                        seen, expected, last_count, sum, last_slc, gain));
        if (runs < RUNS) begin
            d8_bench[runs] = d8;
            y_seen[runs] = seen;
        end
        runs++;
        -> result;
    endtask

    // ---- unknowns ----------------------------------------------------------
    function automatic int unknown_bits(input logic [57:0] bits);
        int n = 0;
        for (int i = 0; i < 58; i++)
            if (bits[i] === 1'bx || bits[i] === 1'bz) n++;
        return n;
    endfunction

    localparam int SAMPLES = 7;
    int samples = 0;

    task automatic sample(input string where);
        logic [57:0] bits;
        int n;
        samples++;
        bits = {adc_rst, adc_cal, adc_slc, adc_chop, y, y_valid, count, offset_sum, ready};
        n = unknown_bits(bits);
        unknowns += n;
        if (n > 0) $display("UNKNOWN at %t: %0d output bits %s", $realtime, n, where);
    endtask

    // reset state: the macro held in RST, every other output 0
    task automatic all_low(input string where);
        check({adc_rst, adc_cal, adc_slc, adc_chop, y, y_valid, count, offset_sum, ready}
                  === {1'b1, 57'b0},
              $sformatf("outputs not in their reset state %s", where));
    endtask

    // ---- test sequence -----------------------------------------------------
    real d8_trim, step_current, limit, error, worst;
    int  trimmed = 0;

    initial begin
        $timeformat(-9, 3, " ns", 14);
        current = I_TRIM;
        vinp = SHUNT * current;

        // reset, released in phase 2
        #100.0 rst_n = 1'b0;
        #1.0 sample("during reset");
        all_low("during reset");
        repeat (4) @(posedge clk);
        #1.0 sample("during reset, clocked");
        all_low("during reset, clocked");
        @(negedge clk);
        #100.0 rst_n = 1'b1;
        #1.0 sample("right after release");
        all_low("right after release");
        @(posedge clk);
        #1.0 sample("one rise after release");
        repeat (512) @(posedge clk);
        #1.0 sample("mid start-up");
        wait (conversion == 0);
        repeat (N_CAL / 2) @(posedge clk);
        #1.0 sample("in calibration");
        wait (conversion == 2);
        repeat (N_RUN / 2) @(posedge clk);
        #1.0 sample("in conversion");
    end

    initial begin
        // trim pair
        @(result);
        @(result);
        d8_trim = (d8_bench[0] + d8_bench[1]) / 2.0;
        trimmed = d8_trim > 0.0 ? $rtoi(I_TRIM / STEP * 2048.0 / d8_trim + 0.5) : 0;
        check(trimmed > 0 && trimmed < 65536,
              $sformatf("trimmed G %0d outside 16 bits (D8 %.1f)", trimmed, d8_trim));
        if (trimmed <= 0 || trimmed >= 65536) trimmed = G_NOMINAL;
        #100.0 gain = 16'(trimmed);
        step_current = I_TRIM / (d8_trim / 8.0);

        // test currents
        worst = 0.0;
        for (int pair = 0; pair < PAIRS; pair++) begin
            current = currents[pair];
            vinp = SHUNT * current;
            @(result);
            @(result);
            #100.0;

            // Tolerance in counts of D for the mean of a pair, 2 in all: the
            // quantization leaves each count within 1 of N (1 + x) / 2, as the
            // integrator starts from reset and its state stays within two
            // reference steps; the leak of the integrator (C_top / (A0 C_I)
            // = 1.1e-4 a cycle at TA = 16) moves it by at most 0.45; the
            // noise of the model (337 uV rms a cycle) gives the pair mean a
            // sigma of 0.14, and 4 sigma is 0.56. The trim pair carries the
            // same 2 counts at I_TRIM as a gain error, and the rounding of G
            // and y adds half an LSB of each.
            limit = BUDGET * step_current * (1.0 + magnitude(current) / I_TRIM)
                    + 0.5 * STEP + 0.5 * magnitude(current) / trimmed;
            error = (y_seen[2 * pair + 2] + y_seen[2 * pair + 3]) / 2.0 * STEP - current;
            if (magnitude(error) / limit > worst) worst = magnitude(error) / limit;
            $display("current %7.3f A  y %8d %8d  error %8.3f mA  limit %6.3f mA",
                     current, y_seen[2 * pair + 2], y_seen[2 * pair + 3], 1e3 * error, 1e3 * limit);
            check(magnitude(error) <= limit,
                  $sformatf("y of the pair at %.3f A off by %.3f mA", current, 1e3 * error));
        end

        report();
    end

    // ---- watchdog and report -----------------------------------------------
    initial begin
        #((STARTUP + 2 * (N_CAL + GAP) + RUNS * (N_RUN + GAP) + 100) * PERIOD);
        check(1'b0, $sformatf("time-out after %0d conversions", conversion + 1));
        report();
    end

    task automatic report();
        check(samples == SAMPLES, $sformatf("%0d of the %0d reset samples taken", samples, SAMPLES));
        $display("gain_trimmed = %0d", trimmed);
        $display("step_current_ma = %.4f", 1e3 * step_current);
        $display("worst_error_of_limit = %.3f", worst);
        $display("offset_sum = %0d", sum);
        $display("conversions = %0d", conversion + 1);
        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule
