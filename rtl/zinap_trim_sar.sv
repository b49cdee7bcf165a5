// -----------------------------------------------------------------------------
// zinap_trim_sar.sv   comparator trim search, successive approximation
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module zinap_trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp_out,
    output logic [3:0] trim,
    output logic       trim_half,
    output logic       icw_cmp,
    output logic       busy,
    output logic       done
);

    // code 8 is the DAC's zero
    localparam logic [3:0] CODE_ZERO = 4'b1000;

    logic [3:0] code;
    logic [3:0] bit_mask;
    logic [3:0] kept;

    // Each clock is one ICW cycle. While busy, the cycle is a compare with the
    // trial code and the half-LSB sink on, and cmp_out is taken at the edge
    // that ends it. cmp_out low means the net current still leaves the bus,
    // so the trial bit stays.
    assign kept = cmp_out ? (code & ~bit_mask) : code;

    // search state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= CODE_ZERO;
            bit_mask <= 4'b0000;
            busy     <= 1'b0;
            done     <= 1'b0;
        end else if (busy) begin
            bit_mask <= bit_mask >> 1;
            if (bit_mask[0]) begin
                code <= kept;
                busy <= 1'b0;
                done <= 1'b1;
            end else begin
                code <= kept | (bit_mask >> 1);
            end
        end else if (start) begin
            code     <= CODE_ZERO;
            bit_mask <= CODE_ZERO;
            busy     <= 1'b1;
            done     <= 1'b0;
        end
    end

    // outputs
    assign trim      = code;
    assign trim_half = busy;
    assign icw_cmp   = busy;

endmodule
