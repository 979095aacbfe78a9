// Reset test of the DWA logic with unknown inputs and a running clock.
`timescale 1ns / 1ps

module dwa_reset_tb;

    localparam time PERIOD = 10ns;
    localparam int  HELD   = 4;         // falling edges with reset asserted
    localparam int  AFTER  = 8;         // falling edges after the release

    logic        clk = 1'b0;
    logic        rst_n;                 // unknown until the reset is asserted
    logic        dwa_en;
    logic [14:0] therm;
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

    // SAMPLING
    int unknown = 0;
    int samples = 0;

    task automatic sample(string moment);
        int bits;
        bits = $countbits({sel, code}, 1'bx, 1'bz);
        if (bits != 0)
            $display("%0d unknown output bits %s at %0t: sel %b code %b", bits, moment, $time, sel, code);
        unknown += bits;
        samples++;
    endtask

    // RUN
    initial begin
        therm = 'x;
        dwa_en = 1'bx;

        // rst_n falls from unknown, away from any clock edge
        #1 rst_n = 1'b0;
        #1 sample("on assertion");

        // HELD WITH UNKNOWN INPUTS
        repeat (HELD) begin
            @(negedge clk);
            #1 sample("in reset");
        end

        // RELEASE
        // rst_n rises half a period before the next capturing edge, and the inputs stay
        // unknown until just after it, so that only the reset state is seen here.
        @(posedge clk);
        #1 rst_n = 1'b1;
        #1 sample("on release");

        // KNOWN INPUTS
        // odd codes, one cycle without rotation
        for (int n = 0; n < AFTER; n++) begin
            therm = 15'((1 << (2 * n + 1)) - 1);
            dwa_en = n != 3;
            @(negedge clk);
            #1 sample("after the release");
            @(posedge clk);
            #1;
        end

        if (samples != HELD + AFTER + 2)
            $fatal(1, "took %0d samples, %0d planned", samples, HELD + AFTER + 2);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
