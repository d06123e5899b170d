`timescale 1ns/1ps

// Stand-in for the driver model in the sweep testbench's tests: y = 2 x - 40 |x|^2 x, no limiter.
module qualinea_model (
    input  logic       bias_on, charge, cas_on, aux_en,
    input  logic [2:0] trim,
    input  real        in_re, in_im,
    output real        out_re, out_im,
    output real        idd_ma,
    output logic       settled
);
    real gain = 1.0, vb_aux = 1.0;

    always @* begin
        out_re = (2.0 - 40.0 * (in_re * in_re + in_im * in_im)) * in_re;
        out_im = (2.0 - 40.0 * (in_re * in_re + in_im * in_im)) * in_im;
        idd_ma = 20.0;
        settled = bias_on;
    end
endmodule
