// -----------------------------------------------------------------------------
// zinap_trim_model.sv   behavioural trim DAC and comparator
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module zinap_trim_model (
    input  logic       clk,
    input  logic [3:0] trim,
    input  logic       trim_half,
    input  logic       icw_cmp,
    output logic       cmp_out
);

    localparam real LSB_NA    = 150.0;
    localparam real HALF_NA   = 75.0;
    localparam real DECIDE_NS = 195.0;

    // set by the bench for each case
    real offset_na    = 0.0;
    real msb_error_na = 0.0;

    int compares              = 0;
    int compares_without_half = 0;
    int unknown_inputs        = 0;

    // Currents count positive into the bus. The DAC's PMOS units source
    // code x 150 nA into the bus against a fixed sink of 8 units, and the
    // half-LSB sink draws 75 nA out of it while trim_half is high. The offset
    // is the comparator's error as a bus current in the same sense, so the
    // trimmed code is the one whose DAC current cancels it. Net current into
    // the bus raises the bus through four inversions to cmp_out, so cmp_out is
    // high then, as in the trim testbench, which keeps a bit on a low cmp_out.
    function automatic real dac_na(input logic [3:0] code, input logic half);
        real current;
        current = -8.0 * LSB_NA;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (code[bit_index])
                current += LSB_NA * (1 << bit_index);
        if (code[3])
            current += msb_error_na;
        if (half)
            current -= HALF_NA;
        return current;
    endfunction

    function automatic real residual_na(input logic [3:0] code, input logic half);
        return offset_na + dac_na(code, half);
    endfunction

    // Outside its decision the comparator output means nothing, so it is
    // driven unknown from 1 ns after each edge until 195 ns into the cycle.
    initial cmp_out = 1'bx;

    always @(posedge clk) begin
        #1.0 cmp_out = 1'bx;
        #(DECIDE_NS - 1.0);
        if (icw_cmp === 1'b1) begin
            compares++;
            if (trim_half !== 1'b1)
                compares_without_half++;
            // Icarus 13 returns 1 from $isunknown on any concatenation, so
            // unknown bits are found by reduction instead.
            if ((^{trim, trim_half}) === 1'bx) begin
                unknown_inputs++;
                cmp_out = 1'bx;
            end else begin
                cmp_out = residual_na(trim, trim_half) > 0.0;
            end
        end
    end

endmodule
