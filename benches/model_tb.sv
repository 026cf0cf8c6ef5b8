// ----------------------------------------------------------------------------
// model_tb.sv  Runs a list of conversions on the loop model
// ----------------------------------------------------------------------------
// Job lines (+jobs=FILE), results to +out=FILE:
//   params FILE           load the model's parameters
//   seed N                reseed the model's noise
//   code TA TB POL        trim pins
//   convert N CAL SLC VS  one conversion of N cycles at VS volts; writes
//                         "count N CAL SLC VS ONES"
//   trace N CAL SLC VS    the same, and writes "bits N CAL SLC VS ONES B0B1..."
// A conversion is timed as kulon_ctrl runs it: RST falls with a rise of CLK
// after two reset cycles, BIT is read at the next N rises, and CHOP, low in
// reset, toggles at every 8th of those rises.
`timescale 1ns/1ps

module model_tb;

    localparam real TCLK = 3906.25;

    logic       clk = 1'b0, rst = 1'b1, cal = 1'b0, slc = 1'b0, pol = 1'b0, chop = 1'b0;
    logic [4:0] ta = 5'd16;
    logic [2:0] tb = 3'd0;
    real        vinp = 0.0, vinn = 0.0;
    logic       bit_out;

    kulon_loop dut (
        .VINP(vinp), .VINN(vinn), .CLK(clk), .RST(rst), .CAL(cal), .SLC(slc),
        .POL(pol), .CHOP(chop), .TA(ta), .TB(tb), .BIT(bit_out)
    );

    always #(TCLK / 2.0) clk = ~clk;

    // ---- one conversion ------------------------------------------------------
    task automatic convert(input integer cycles, input logic cal_in, input logic slc_in,
                           input real vs, output integer ones, output string bits);
        @(posedge clk);
        rst <= 1'b1;
        chop <= 1'b0;
        cal <= cal_in;
        slc <= slc_in;
        vinp = vs;
        vinn = 0.0;
        repeat (2) @(posedge clk);
        rst <= 1'b0;
        ones = 0;
        bits = "";
        for (int k = 1; k <= cycles; k++) begin
            @(posedge clk);
            ones += bit_out;
            bits = {bits, bit_out ? "1" : "0"};
            if (k % 8 == 0 && k < cycles) chop <= ~chop;
        end
        rst <= 1'b1;
        chop <= 1'b0;
    endtask

    // ---- job list ------------------------------------------------------------
    initial begin
        string jobs, out, word, path, bits;
        integer fd, fo, fields, line, cycles, cal_in, slc_in, ones, value, code_ta, code_tb, code_pol;
        real vs;
        if (!$value$plusargs("jobs=%s", jobs)) $fatal(1, "model_tb: no +jobs=FILE");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "model_tb: no +out=FILE");
        fd = $fopen(jobs, "r");
        if (fd == 0) $fatal(1, "model_tb: job file %s is missing", jobs);
        fo = $fopen(out, "w");
        if (fo == 0) $fatal(1, "model_tb: cannot write %s", out);
        line = 0;
        #1;
        while (!$feof(fd)) begin
            line++;
            fields = $fscanf(fd, "%s", word);
            if (fields != 1) begin
                if (!$feof(fd)) $fatal(1, "model_tb: %s:%0d: unreadable", jobs, line);
            end else if (word == "params") begin
                if ($fscanf(fd, "%s\n", path) != 1) $fatal(1, "model_tb: %s:%0d: params FILE", jobs, line);
                dut.load(path);
            end else if (word == "seed") begin
                if ($fscanf(fd, "%d\n", value) != 1) $fatal(1, "model_tb: %s:%0d: seed N", jobs, line);
                dut.seed = value;
            end else if (word == "code") begin
                if ($fscanf(fd, "%d %d %d\n", code_ta, code_tb, code_pol) != 3)
                    $fatal(1, "model_tb: %s:%0d: code TA TB POL", jobs, line);
                ta = code_ta;
                tb = code_tb;
                pol = code_pol;
            end else if (word == "convert" || word == "trace") begin
                if ($fscanf(fd, "%d %d %d %f\n", cycles, cal_in, slc_in, vs) != 4)
                    $fatal(1, "model_tb: %s:%0d: %s N CAL SLC VS", jobs, line, word);
                convert(cycles, cal_in, slc_in, vs, ones, bits);
                if (word == "convert")
                    $fwrite(fo, "count %0d %0d %0d %.9e %0d\n", cycles, cal_in, slc_in, vs, ones);
                else
                    $fwrite(fo, "bits %0d %0d %0d %.9e %0d %s\n", cycles, cal_in, slc_in, vs, ones, bits);
            end else begin
                $fatal(1, "model_tb: %s:%0d: unknown job %s", jobs, line, word);
            end
        end
        $fclose(fo);
        $display("model_tb: done");
        $finish;
    end

endmodule
