module ibamix3_seq #(
    parameter int BufDelay   = 2,
    parameter int MixDelay   = BufDelay,
    parameter int ReadyDelay = 2
) (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic buf_en,
    output logic mix_en,
    output logic ready
);
endmodule
