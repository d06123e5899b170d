`timescale 1ns/1ps

module qualinea_seq_reset_tb;

    logic clk = 0;
    logic rst_n = 0;
    logic en = 1'bx;
    logic settled = 1'bx;
    logic bias_on, charge, cas_on, ready;
    logic counting = 0;
    int   unknown_outputs = 0;
    int   samples = 0;

    qualinea_seq sequencer (.clk, .rst_n, .en, .settled, .bias_on, .charge, .cas_on, .ready);

    always #15.625 clk = ~clk;

    // output scan
    task automatic scan();
        if (counting) begin
            samples++;
            if ((^{bias_on, charge, cas_on, ready}) === 1'bx) begin
                unknown_outputs++;
                $display("unknown output at %0t ps: bias_on %b charge %b cas_on %b ready %b",
                         $time, bias_on, charge, cas_on, ready);
            end
        end
    endtask

    always @(clk or bias_on or charge or cas_on or ready) #0.1 scan();

    // host power-up
    // The host holds rst_n low from power-up and drives en low before it lets
    // reset go. settled stays unknown until the bias is on, because the
    // comparator only resolves then.
    initial begin
        #200;
        en = 0;
        #100.3;
        rst_n = 1;
        #0.2;
        counting = 1;
        #500;
        en = 1;
        wait (bias_on);
        #100;
        settled = 0;
        wait (cas_on);
        #200;
        settled = 1;
        wait (ready);
        #500;
        en = 0;
        #500;
        rst_n = 0;
        #100;
        rst_n = 1;
        #300;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #100000;
        $display("reset bench timed out");
        $finish;
    end

endmodule
