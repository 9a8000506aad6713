// Logic of the incremental converter: the sequencer, the CoI filter and the
// scaling of D to a 12-bit code. At the done edge the code is
// floor(2048 D / C(N,2) + 1/2), saturated to -2048..2047 with ovr raised when it
// clips, and code, sum and ovr are then held until the next done. Because d[0] is
// forced to +1, a negative over-range input can't drive D below 2(N-1) - C(N,2),
// so ovr is also raised when D reaches that floor.
`timescale 1ns / 1ps

module adc_digital #(
    parameter int N = 256,
    parameter int SUM_W = $clog2(N * (N - 1) / 2 + 1) + 1
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    start,
    input  logic                    d,
    output logic                    rst_l,
    output logic                    en_l,
    output logic                    done,
    output logic                    ovr,
    output logic signed [11:0]      code,
    output logic signed [SUM_W-1:0] sum
);

    localparam int C = N * (N - 1) / 2;
    localparam logic signed [SUM_W-1:0] FLOOR = SUM_W'(2 * (N - 1) - C);
    localparam int WIDE = SUM_W + 13;

    logic clear;
    logic step;
    logic capture;
    logic signed [SUM_W-1:0] acc2;

    adc_seq #(
        .N(N)
    ) seq (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .rst_l(rst_l),
        .en_l(en_l),
        .done(done),
        .clear(clear),
        .step(step),
        .capture(capture)
    );

    adc_coi #(
        .N(N),
        .SUM_W(SUM_W)
    ) coi (
        .clk(clk),
        .rst_n(rst_n),
        .clear(clear),
        .step(step),
        .d(d),
        .acc2(acc2)
    );

    // Scaling
    // We work out code + 2048 = floor((4096 (D + C) + C) / 2C) instead, because its
    // numerator is never negative and an unsigned division already floors.
    function automatic logic [12:0] scale(input logic signed [SUM_W-1:0] total);
        logic [WIDE-1:0] numerator;
        logic [WIDE-1:0] offset_code;
        numerator = ({{(WIDE - SUM_W) {total[SUM_W-1]}}, total} + WIDE'(C)) * WIDE'(4096) + WIDE'(C);
        offset_code = numerator / WIDE'(2 * C);
        if (offset_code > WIDE'(4095)) return {1'b1, 12'h7ff};
        return {1'b0, offset_code[11:0] ^ 12'h800};
    endfunction

    logic clip;
    logic [11:0] code_next;
    logic at_floor;

    assign {clip, code_next} = scale(acc2);
    assign at_floor = acc2 <= FLOOR;

    // Results held to the next done
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= '0;
            sum <= '0;
            ovr <= 1'b0;
        end else if (capture) begin
            code <= code_next;
            sum <= acc2;
            ovr <= clip || at_floor;
        end
    end

endmodule
