`timescale 1ns/1ps

// Power-up sequencer for the transmit driver. When en is seen high, the bias
// nodes are fast-charged for eight clock cycles, then the cascodes are switched
// on, and ready is raised once the settle comparator agrees and at least eleven
// cycles have passed. Dropping en or rst_n clears every output asynchronously,
// and the driver then powers down without needing the clock.

module qualinea_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic settled,
    output logic bias_on,
    output logic charge,
    output logic cas_on,
    output logic ready
);

    // ready waits eleven cycles after cas_on, because the comparator watches
    // vb_main only. Switching the cascodes on kicks vb_aux by 10 to 14 mV, and
    // at ss and 1.08 V the slow tail of vb_main drags it through the auxiliary
    // gate coupling; eleven cycles bring it within 2 mV at every corner and
    // crossing.
    localparam logic [4:0] CHARGE_END = 5'd7;
    localparam logic [4:0] CASCODE_ON = 5'd8;
    localparam logic [4:0] READY_MIN  = 5'd19;

    logic       reset_meta;
    logic       reset_sync_n;
    logic       run;
    logic       enable_meta;
    logic [4:0] step;
    logic       settled_meta;
    logic       settled_sync;

    // Reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    assign run = en & reset_sync_n;

    // Enable synchroniser
    // bias_on and charge are second stages of this synchroniser, which lets
    // the bias nodes start charging two cycles after en rather than three.
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            enable_meta <= 1'b0;
            bias_on     <= 1'b0;
            charge      <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            bias_on     <= enable_meta;
            charge      <= enable_meta && step < CHARGE_END;
        end
    end

    // Step counter
    always_ff @(posedge clk or negedge run) begin
        if (!run)
            step <= '0;
        else if (bias_on && step < READY_MIN)
            step <= step + 1'b1;
    end

    // Settle comparator synchroniser
    // The synchroniser is held clear while charge is high, because the
    // comparator inputs are shorted then and its output means nothing.
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            settled_meta <= 1'b0;
            settled_sync <= 1'b0;
        end else if (!bias_on || charge) begin
            settled_meta <= 1'b0;
            settled_sync <= 1'b0;
        end else begin
            settled_meta <= settled;
            settled_sync <= settled_meta;
        end
    end

    // Cascode and ready
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            cas_on <= 1'b0;
            ready  <= 1'b0;
        end else begin
            if (step >= CASCODE_ON)
                cas_on <= 1'b1;
            if (step >= READY_MIN && settled_sync)
                ready <= 1'b1;
        end
    end

endmodule
