// -----------------------------------------------------------------------------
// zinap_trim_sar_reset_tb.sv   unknown outputs after reset, trim search
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module zinap_trim_sar_reset_tb;

    localparam real CYCLE_NS = 200.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       cmp_model;
    logic       cmp_forced;
    logic       force_cmp = 1'b1;
    logic       cmp_out;
    logic [3:0] trim;
    logic       trim_half;
    logic       icw_cmp;
    logic       busy;
    logic       done;

    int unknowns = 0;
    int failures = 0;
    int checks   = 0;
    bit watching = 1'b0;

    // The comparator output is unknown until the model drives it. While
    // force_cmp is set, cmp_out is taken from cmp_forced, which stays unknown.
    assign cmp_out = force_cmp ? cmp_forced : cmp_model;

    zinap_trim_sar dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .cmp_out   (cmp_out),
        .trim      (trim),
        .trim_half (trim_half),
        .icw_cmp   (icw_cmp),
        .busy      (busy),
        .done      (done)
    );

    zinap_trim_model model (
        .clk       (clk),
        .trim      (trim),
        .trim_half (trim_half),
        .icw_cmp   (icw_cmp),
        .cmp_out   (cmp_model)
    );

    always #(CYCLE_NS / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // checks
    // -------------------------------------------------------------------------
    task automatic check_known(input string label);
        checks++;
        if ((^{trim, trim_half, icw_cmp, busy, done}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN %s: trim %b trim_half %b icw_cmp %b busy %b done %b",
                     label, trim, trim_half, icw_cmp, busy, done);
        end
    endtask

    task automatic check_reset_values(input string label);
        check_known(label);
        checks++;
        if (trim !== 4'd8 || trim_half !== 1'b0 || icw_cmp !== 1'b0 || busy !== 1'b0
            || done !== 1'b0) begin
            failures++;
            $display("FAIL %s: trim %b trim_half %b icw_cmp %b busy %b done %b, expected reset values",
                     label, trim, trim_half, icw_cmp, busy, done);
        end
    endtask

    // every edge once reset has first been asserted
    always @(negedge clk)
        if (watching)
            check_known($sformatf("falling edge at %0t ps", $time));

    always @(posedge clk)
        if (watching)
            #0.5 check_known($sformatf("0.5 ns after the rising edge at %0t ps", $time));

    // -------------------------------------------------------------------------
    // sequence
    // -------------------------------------------------------------------------
    initial begin
        rst_n      = 1'bx;
        start      = 1'bx;
        cmp_forced = 1'bx;

        // power-up: every input unknown, then reset between edges
        #30.0;
        rst_n = 1'b0;
        #1.0;
        watching = 1'b1;
        check_reset_values("power-up reset, inputs unknown");

        // clock runs through reset with start and cmp_out unknown
        repeat (3) @(posedge clk);
        #1.0 check_reset_values("reset held over three edges, inputs unknown");

        // release into idle, cmp_out still unknown
        @(negedge clk);
        start = 1'b0;
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check_reset_values("idle after release, cmp_out unknown");

        // reset in the third compare cycle, between edges
        force_cmp = 1'b0;
        model.offset_na = 130.0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (2) @(posedge clk);
        #50.0;
        rst_n = 1'b0;
        force_cmp = 1'b1;
        start = 1'bx;
        #1.0 check_reset_values("reset in a compare cycle");
        repeat (2) @(posedge clk);
        #1.0 check_reset_values("reset held after a compare cycle, inputs unknown");

        // reset on the edge that ends the third compare, start high
        @(negedge clk);
        start = 1'b0;
        rst_n = 1'b1;
        force_cmp = 1'b0;
        model.offset_na = -130.0;
        start = 1'b1;
        @(negedge clk);
        repeat (3) @(posedge clk);
        rst_n = 1'b0;
        force_cmp = 1'b1;
        #1.0 check_reset_values("reset on the edge ending the third compare, start high");

        // reset after done
        @(negedge clk);
        rst_n = 1'b1;
        start = 1'b0;
        force_cmp = 1'b0;
        model.offset_na = 20.0;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (5) @(negedge clk);
        rst_n = 1'b0;
        #1.0 check_reset_values("reset after done");

        // one whole search after it, cmp_out unknown outside decisions
        @(negedge clk);
        rst_n = 1'b1;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (6) @(negedge clk);
        checks++;
        if (done !== 1'b1 || trim !== 4'd8) begin
            failures++;
            $display("FAIL search after reset: done %b trim %b, expected done and code 8", done, trim);
        end

        $display("reset_checks = %0d", checks);
        $display("reset_failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    // watchdog
    initial begin
        #(CYCLE_NS * 200.0);
        $display("error: watchdog expired");
        $fatal(1);
    end

endmodule
