module ibamix3_seq (bias_en,
    buf_en,
    clk,
    mix_en,
    pd,
    ready);
 output bias_en;
 output buf_en;
 input clk;
 output mix_en;
 input pd;
 output ready;
 wire low;
 assign low = 1'b0;
 sg13g2_buf_1 output3 (.A(low),
    .X(bias_en));
 sg13g2_buf_1 output4 (.A(low),
    .X(buf_en));
 sg13g2_buf_1 output5 (.A(low),
    .X(mix_en));
 sg13g2_buf_1 output6 (.A(low),
    .X(ready));
endmodule
