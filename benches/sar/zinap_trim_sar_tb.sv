// -----------------------------------------------------------------------------
// zinap_trim_sar_tb.sv   self-checking testbench of the trim search
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module zinap_trim_sar_tb;

    localparam real CYCLE_NS    = 200.0;
    localparam int  COMPARES    = 4;
    localparam int  HOLD_CYCLES = 3;
    localparam int  TIMEOUT     = 12;

    // residual after the half-LSB search, and with the 25 nA DAC step error
    localparam real RESIDUAL_NA = 75.0;
    localparam real BUDGET_NA   = 100.0;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       cmp_out;
    logic [3:0] trim;
    logic       trim_half;
    logic       icw_cmp;
    logic       busy;
    logic       done;

    int failures = 0;
    int checks   = 0;

    // case table, one entry an index (Icarus has no unpacked structs)
    localparam int CASES = 9;

    string case_name     [CASES];
    real   case_offset_na[CASES];
    real   case_msb_na   [CASES];
    int    case_code     [CASES];
    real   case_limit_na [CASES];
    bit    case_hold     [CASES];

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
        .cmp_out   (cmp_out)
    );

    always #(CYCLE_NS / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // checks
    // -------------------------------------------------------------------------
    task automatic check(input bit condition, input string label, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s", label, what);
        end
    endtask

    task automatic check_idle(input string label, input logic [3:0] code, input bit finished);
        check(busy === 1'b0, label, $sformatf("busy %b while idle", busy));
        check(done === finished, label, $sformatf("done %b, expected %b", done, finished));
        check(trim_half === 1'b0, label, $sformatf("trim_half %b while idle", trim_half));
        check(icw_cmp === 1'b0, label, $sformatf("icw_cmp %b while idle", icw_cmp));
        check(trim === code, label, $sformatf("trim %b, expected %b", trim, code));
    endtask

    // -------------------------------------------------------------------------
    // one search
    // -------------------------------------------------------------------------
    // Inputs change on the falling edge, half a cycle away from the edges
    // on which the search and the comparator act.
    task automatic run_case(input string order, input int index);
        string      label;
        int         busy_cycles;
        int         waited;
        logic [3:0] final_code;
        real        residual;

        label = $sformatf("%s %s", order, case_name[index]);
        model.offset_na    = case_offset_na[index];
        model.msb_error_na = case_msb_na[index];
        model.compares              = 0;
        model.compares_without_half = 0;
        model.unknown_inputs        = 0;

        @(negedge clk);
        check(busy === 1'b0, label, "busy before start");
        start = 1'b1;

        busy_cycles = 0;
        waited      = 0;
        @(negedge clk);
        if (!case_hold[index])
            start = 1'b0;
        check(busy === 1'b1 && done === 1'b0, label, "search not started by start");
        while (done !== 1'b1 && waited < TIMEOUT) begin
            if (busy === 1'b1)
                busy_cycles++;
            check(icw_cmp === busy && trim_half === busy, label,
                  $sformatf("icw_cmp %b and trim_half %b against busy %b", icw_cmp, trim_half, busy));
            waited++;
            if (case_hold[index] && waited == COMPARES)
                start = 1'b0;
            @(negedge clk);
        end
        start = 1'b0;

        check(done === 1'b1, label, $sformatf("no done within %0d cycles", TIMEOUT));
        check(busy_cycles == COMPARES, label,
              $sformatf("%0d busy cycles, expected %0d", busy_cycles, COMPARES));
        check(model.compares == COMPARES, label,
              $sformatf("%0d compare cycles, expected %0d", model.compares, COMPARES));
        check(model.compares_without_half == 0, label,
              $sformatf("%0d compare cycles without trim_half", model.compares_without_half));
        check(model.unknown_inputs == 0, label,
              $sformatf("%0d compare cycles with an unknown code", model.unknown_inputs));

        // code held, sink off
        final_code = trim;
        for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
            check_idle($sformatf("%s, hold cycle %0d", label, cycle), final_code, 1'b1);
            @(negedge clk);
        end
        check(final_code === 4'(case_code[index]), label,
              $sformatf("final code %0d, expected %0d", final_code, case_code[index]));

        residual = model.residual_na(trim, trim_half);
        check((^{trim, trim_half}) !== 1'bx && residual <= case_limit_na[index]
              && residual >= -case_limit_na[index], label,
              $sformatf("residual %.1f nA outside +-%.0f nA", residual, case_limit_na[index]));
        $display("case %-8s %-34s code %2d  residual %7.1f nA", order, case_name[index], final_code,
                 residual);
    endtask

    // -------------------------------------------------------------------------
    // cases
    // -------------------------------------------------------------------------
    task automatic add_case(input int index, input string name, input real offset_na,
                            input real msb_error_na, input int code, input real limit_na,
                            input bit hold_start);
        case_name[index]      = name;
        case_offset_na[index] = offset_na;
        case_msb_na[index]    = msb_error_na;
        case_code[index]      = code;
        case_limit_na[index]  = limit_na;
        case_hold[index]      = hold_start;
    endtask

    // The step error sits on bit 3, which makes the 7 to 8 step the longest or
    // shortest. A long step leaves the largest negative residual.
    initial begin
        add_case(0, "offset +20 nA",                    20.0,   0.0, 8, RESIDUAL_NA, 1'b0);
        add_case(1, "offset -20 nA",                   -20.0,   0.0, 8, RESIDUAL_NA, 1'b0);
        add_case(2, "offset +130 nA",                  130.0,   0.0, 7, RESIDUAL_NA, 1'b0);
        add_case(3, "offset -130 nA",                 -130.0,   0.0, 9, RESIDUAL_NA, 1'b0);
        add_case(4, "offset +74 nA",                    74.0,   0.0, 8, RESIDUAL_NA, 1'b0);
        add_case(5, "offset -76 nA",                   -76.0,   0.0, 9, RESIDUAL_NA, 1'b0);
        add_case(6, "offset +55 nA, 7-8 step +25 nA",   55.0,  25.0, 7, BUDGET_NA,   1'b0);
        add_case(7, "offset -60 nA, 7-8 step -25 nA",  -60.0, -25.0, 9, BUDGET_NA,   1'b0);
        add_case(8, "offset +1000 nA, start held",    1000.0,   0.0, 1, RESIDUAL_NA, 1'b1);

        // reset values
        repeat (2) @(negedge clk);
        check_idle("after reset", 4'd8, 1'b0);
        rst_n = 1'b1;
        @(negedge clk);
        check_idle("idle after reset", 4'd8, 1'b0);

        // both orders, no reset between cases
        for (int index = 0; index < CASES; index++)
            run_case("forward", index);
        for (int index = CASES - 1; index >= 0; index--)
            run_case("backward", index);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #(CYCLE_NS * 1000.0);
        $display("error: watchdog expired");
        $fatal(1);
    end

endmodule
