// Timing controller of the Tusvel macro: qualifying levels for launches, holds and end-of-evaluation edges.
`timescale 1ns / 1ps

module tusvel_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic mode,   // 0 fast, 1 low energy
    input  logic ce,
    input  logic we,
    output logic rwle,
    output logic rwlh,
    output logic wwle,
    output logic pche,
    output logic dae,
    output logic qle,
    output logic wde
);

    logic ready;         // reset released, launches permitted
    logic second;        // this cycle is the second of a low-energy read
    logic ending;        // the coming falling edge ends an evaluation
    logic eval_set;      // toggled on the launching rise
    logic eval_clear;    // toggled on the ending fall

    // RISING EDGE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready    <= 1'b0;
            second   <= 1'b0;
            ending   <= 1'b0;
            rwlh     <= 1'b0;
            wde      <= 1'b0;
            eval_set <= 1'b0;
        end else begin
            ready <= 1'b1;
            if (second) begin
                // The row stays up on CLK and RWLE until the second fall.
                second <= 1'b0;
                ending <= 1'b1;
                rwlh   <= 1'b0;
                wde    <= 1'b0;
            end else begin
                second <= ready && ce && !we && mode;
                ending <= ready && ce && !we && !mode;
                rwlh   <= ready && ce && !we && mode;
                wde    <= ready && ce && we;
                if (ready && ce && !we)
                    eval_set <= ~eval_clear;
            end
        end
    end

    // FALLING EDGE
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            eval_clear <= 1'b0;
        else if (ending)
            eval_clear <= eval_set;
    end

    // OUTPUTS
    // One of the two toggles moves on each edge, so the XOR never glitches.
    assign dae  = eval_set ^ eval_clear;
    assign qle  = eval_set ^ eval_clear;
    assign rwle = ready;
    assign wwle = ready;
    assign pche = ready;

endmodule
