// Self-checking testbench of the DWA logic against the reference's recorded outputs.
`timescale 1ns / 1ps

module dwa_tb;

    localparam time PERIOD = 10ns;
    localparam int  SHOWN  = 10;        // mismatches printed in full

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        dwa_en = 1'b0;
    logic [14:0] therm = '0;
    logic [14:0] sel;
    logic [3:0]  code;

    dwa dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .dwa_en (dwa_en),
        .therm  (therm),
        .sel    (sel),
        .code   (code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // VECTORS
    string       stimulus_file;
    string       expected_file;
    int          cycles;
    logic        rst_in [];
    logic        enable_in [];
    logic [14:0] therm_in [];
    logic [14:0] sel_out [];
    logic [3:0]  code_out [];

    task read_vectors();
        int stimulus_fd, expected_fd, items;
        logic [3:0]  rst_word, enable_word, code_word;
        logic [15:0] therm_word, sel_word;

        if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("expected=%s", expected_file)
            || !$value$plusargs("cycles=%d", cycles))
            $fatal(1, "usage: vvp dwa_tb.vvp +stimulus=FILE +expected=FILE +cycles=N");
        if (cycles < 1)
            $fatal(1, "+cycles=%0d asks for no cycles", cycles);
        stimulus_fd = $fopen(stimulus_file, "r");
        if (stimulus_fd == 0)
            $fatal(1, "cannot open stimulus file %s", stimulus_file);
        expected_fd = $fopen(expected_file, "r");
        if (expected_fd == 0)
            $fatal(1, "cannot open expected file %s", expected_file);

        rst_in = new[cycles];
        enable_in = new[cycles];
        therm_in = new[cycles];
        sel_out = new[cycles];
        code_out = new[cycles];
        for (int n = 0; n < cycles; n++) begin
            // Icarus 13 returns $isunknown true on these words once $fscanf has written them,
            // so the unknown bits are counted instead.
            items = $fscanf(stimulus_fd, "%h %h %h", rst_word, enable_word, therm_word);
            if (items != 3)
                $fatal(1, "%s holds %0d full lines, %0d expected", stimulus_file, n, cycles);
            if ($countbits({rst_word, enable_word, therm_word}, 1'bx, 1'bz) != 0
                || rst_word > 1 || enable_word > 1 || therm_word[15])
                $fatal(1, "%s line %0d is out of range", stimulus_file, n + 1);
            items = $fscanf(expected_fd, "%h %h", sel_word, code_word);
            if (items != 2)
                $fatal(1, "%s holds %0d full lines, %0d expected", expected_file, n, cycles);
            if ($countbits({sel_word, code_word}, 1'bx, 1'bz) != 0 || sel_word[15])
                $fatal(1, "%s line %0d is out of range", expected_file, n + 1);
            rst_in[n] = rst_word[0];
            enable_in[n] = enable_word[0];
            therm_in[n] = therm_word[14:0];
            sel_out[n] = sel_word[14:0];
            code_out[n] = code_word;
        end

        // A longer file means the bench and its files disagree on the run.
        if ($fscanf(stimulus_fd, "%h", rst_word) == 1)
            $fatal(1, "%s holds more than %0d lines", stimulus_file, cycles);
        if ($fscanf(expected_fd, "%h", sel_word) == 1)
            $fatal(1, "%s holds more than %0d lines", expected_file, cycles);
        $fclose(stimulus_fd);
        $fclose(expected_fd);
    endtask

    // COMPARISON
    int failures = 0;
    int checked = 0;

    function automatic bit agrees(int n, string moment);
        if (sel === sel_out[n] && code === code_out[n])
            return 1;
        if (failures < SHOWN)
            $display("mismatch in cycle %0d %s: sel %h code %h, reference sel %h code %h",
                     n, moment, sel, code, sel_out[n], code_out[n]);
        return 0;
    endfunction

    // RUN
    initial begin
        bit good;

        read_vectors();

        // power-on reset over two falling edges
        repeat (2) @(posedge clk);

        for (int n = 0; n < cycles; n++) begin
            @(posedge clk);
            #1;
            rst_n = rst_in[n];
            dwa_en = enable_in[n];
            therm = therm_in[n];
            good = 1;

            // A reset taken in the high phase must clear the outputs before the next edge.
            if (!rst_n) begin
                #1;
                good = agrees(n, "after reset");
            end

            @(negedge clk);
            #1;
            good = agrees(n, "after the falling edge") && good;
            failures += !good;
            checked++;
        end

        $display("failures = %0d", failures);
        $display("checked_cycles = %0d", checked);
        $finish;
    end

endmodule
