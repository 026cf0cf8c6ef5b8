// ----------------------------------------------------------------------------
// kulon_loop.sv  Real-number model of the chopped incremental loop
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module kulon_loop (
    input  real        VINP,
    input  real        VINN,
    input  logic       CLK,
    input  logic       RST,
    input  logic       CAL,
    input  logic       SLC,
    input  logic       POL,
    input  logic       CHOP,
    input  logic [4:0] TA,
    input  logic [2:0] TB,
    output logic       BIT
);

    // ---- parameters of the corner --------------------------------------------
    // Capacitors are the mean of the two sides, in farads; voltages in volts.
    real dvbe, vbec;
    real cs_base, ca_base, cs_bit [0:4], ca_bit [0:4], cb [1:7];
    real cm, cbr, ci, cp, cw_t;
    real a0, vos_ota, vos_static, vos_cmp, noise_v;
    integer seed;

    // ---- state ---------------------------------------------------------------
    // q is the charge on the summing-node island without the switched top
    // plates (C_I plate and C_p), differential; vo the integrator output.
    real q, vo;
    logic d, decided;
    real chop_sign;

    localparam real TDECIDE = 20.0;

    // ---- parameter file --------------------------------------------------------
    task automatic load(input string path);
        integer fd, fields, line, found;
        string name, text, extra, seen;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "kulon_loop: parameter file %s is missing", path);
        found = 0;
        line = 0;
        seen = " ";
        while ($fgets(text, fd) > 0) begin
            line = line + 1;
            extra = "";
            fields = $sscanf(text, "%s %f %s", name, value, extra);
            if (fields <= 0 || name.substr(0, 0) == "#") begin
                // blank or comment line
            end else if (fields != 2 || extra != "") begin
                $fatal(1, "kulon_loop: %s:%0d: not a 'name value' line", path, line);
            end else if (contains(seen, {" ", name, " "})) begin
                $fatal(1, "kulon_loop: %s:%0d: %s given twice", path, line, name);
            end else begin
                seen = {seen, name, " "};
                found = found + 1;
                if (name == "dvbe") dvbe = value;
                else if (name == "vbec") vbec = value;
                else if (name == "cs_base") cs_base = value;
                else if (name == "ca_base") ca_base = value;
                else if (name == "cs_b0") cs_bit[0] = value;
                else if (name == "cs_b1") cs_bit[1] = value;
                else if (name == "cs_b2") cs_bit[2] = value;
                else if (name == "cs_b3") cs_bit[3] = value;
                else if (name == "cs_b4") cs_bit[4] = value;
                else if (name == "ca_b0") ca_bit[0] = value;
                else if (name == "ca_b1") ca_bit[1] = value;
                else if (name == "ca_b2") ca_bit[2] = value;
                else if (name == "ca_b3") ca_bit[3] = value;
                else if (name == "ca_b4") ca_bit[4] = value;
                else if (name == "cb1") cb[1] = value;
                else if (name == "cb2") cb[2] = value;
                else if (name == "cb3") cb[3] = value;
                else if (name == "cb4") cb[4] = value;
                else if (name == "cb5") cb[5] = value;
                else if (name == "cb6") cb[6] = value;
                else if (name == "cb7") cb[7] = value;
                else if (name == "cm") cm = value;
                else if (name == "cbr") cbr = value;
                else if (name == "ci") ci = value;
                else if (name == "cp") cp = value;
                else if (name == "cw_t") cw_t = value;
                else if (name == "a0") a0 = value;
                else if (name == "vos_ota") vos_ota = value;
                else if (name == "vos_static") vos_static = value;
                else if (name == "vos_cmp") vos_cmp = value;
                else if (name == "noise_v") noise_v = value;
                else if (name == "seed") seed = $rtoi(value);
                else $fatal(1, "kulon_loop: %s:%0d: unknown parameter %s", path, line, name);
            end
        end
        $fclose(fd);
        if (found != 32) $fatal(1, "kulon_loop: %s holds %0d of the 32 parameters", path, found);
        if (ci <= 0.0 || cm <= cbr || a0 <= 1.0 || cs_base <= 0.0 || ca_base <= 0.0 || noise_v < 0.0)
            $fatal(1, "kulon_loop: %s: parameters out of range", path);
        decode();
    endtask

    function automatic logic contains(input string text, input string part);
        contains = 1'b0;
        for (int i = 0; i + part.len() <= text.len(); i++)
            if (text.substr(i, i + part.len() - 1) == part) contains = 1'b1;
    endfunction

    initial begin
        string path;
        if (!$value$plusargs("kulon_params=%s", path))
            $fatal(1, "kulon_loop: no +kulon_params=FILE");
        load(path);
    end

    // ---- capacitors of the code ---------------------------------------------
    // C_B reaches the island through the attenuator, C_B' = C_B C_br / C_M.
    // In phase 2 the island holds the top plates of every unit of both
    // arrays (unselected units keep theirs on the shared plate), C_br in
    // series with the rest of node M, and the top-plate wire.
    real c_s, c_a, c_b_eff, c_top;

    task automatic decode();
        c_s = cs_base;
        c_a = ca_base;
        c_top = cs_base + ca_base + cbr * (cm - cbr) / cm + cw_t;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            c_top += cs_bit[bit_index] + ca_bit[bit_index];
            if (TA[bit_index]) begin
                c_s += cs_bit[bit_index];
                c_a += ca_bit[bit_index];
            end
        end
        c_b_eff = (TB == 3'd0) ? 0.0 : cb[TB] * cbr / cm;
    endtask

    always @(TA or TB) decode();

    // ---- noise ---------------------------------------------------------------
    function automatic real uniform();
        integer draw;
        draw = $random(seed);
        uniform = (($itor(draw) + 2147483648.0) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        gaussian = $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // ---- reset ---------------------------------------------------------------
    // The T-switches short C_I and the OTA follows its own offset; the
    // chopper rests in set a. vos_ota is the part of the OTA's offset inside
    // the choppers, vos_static the part behind them, which the chopper
    // leaves as it is.
    function automatic real offset_now();
        offset_now = chop_sign * vos_ota + vos_static;
    endfunction

    task automatic hold_reset();
        chop_sign = 1.0;
        vo = offset_now();
        q = cp * vo;
        decided = 1'b0;
        BIT <= 1'b0;
    endtask

    initial begin
        BIT = 1'b0;
        decided = 1'b0;
        chop_sign = 1.0;
        q = 0.0;
        vo = 0.0;
    end

    always @(posedge RST) hold_reset();

    // ---- phase 1: decision -----------------------------------------------------
    // The comparator sees the output held through phase 1 (top plates off the
    // island) and decides once RST is low; BIT follows the latch.
    always @(posedge CLK) decided <= 1'b0;

    always @(posedge CLK or negedge RST) begin
        #0.001;
        if (RST) begin
            hold_reset();
        end else if (CLK && !decided) begin
            real den1;
            den1 = ci * (1.0 + 1.0 / a0) + cp / a0;
            vo = (offset_now() * (ci + cp) - q) / den1;
            d = (-vo + vos_cmp) > 0.0;
            decided = 1'b1;
            BIT <= #(TDECIDE) d;
        end
    end

    // ---- phase 2: charge transfer ------------------------------------------------
    // Every bottom plate swaps, so each branch moves twice its sampled charge:
    // 2 s C_S (V_S + e) from the input and -/+ 2 (C_A dVBE -/+ C_B' VBE) from
    // the reference. The island then settles with the OTA's finite gain; the
    // top plates leave it again in phase 1, which is the leak of the loop.
    always @(negedge CLK) begin
        if (!RST && decided) begin
            real vs, dq, ct, den2, vx, reference;
            chop_sign = CHOP ? -1.0 : 1.0;
            vs = CAL ? 0.0 : (VINP - VINN);
            if (SLC) vs = -vs;
            if (noise_v > 0.0) vs = vs + noise_v * gaussian();
            reference = c_a * dvbe + (POL ? 1.0 : -1.0) * c_b_eff * vbec;
            dq = 2.0 * c_s * vs - 2.0 * (d ? 1.0 : -1.0) * reference;
            ct = c_top;
            den2 = ci * (1.0 + 1.0 / a0) + (cp + ct) / a0;
            vo = (offset_now() * (ci + cp + ct) - q - dq) / den2;
            vx = -vo / a0 + offset_now();
            q = ci * (vx - vo) + cp * vx;
        end
    end

endmodule
