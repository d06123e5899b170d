`timescale 1ns/1ps

module qualinea_seq_tb;

    localparam real HALF_PERIOD = 15.625;
    localparam real PERIOD = 2.0 * HALF_PERIOD;
    localparam real EDGE_NS = 0.1;
    localparam real DRIVE_W = 1e-6;

    typedef enum {CHARGE, CASCODE, READY} output_name;

    logic clk = 0, clock_running = 1;
    logic rst_n = 0, en = 0, aux_en = 1;
    logic [2:0] trim = 3'd4;
    logic force_settled = 0, forced_value = 0;
    logic bias_on, charge, cas_on, ready, model_settled, seq_settled;
    real  in_re, in_im, out_re, out_im, idd_ma;

    int   failures = 0;
    int   ready_rises = 0;
    real  ready_time = 0.0, en_time = 0.0, amplitude_at_ready = 0.0;
    real  reference_amplitude = 0.0;

    // wake timing, in clock cycles from the bias_on edge
    int   charge_cycles, cascode_cycles, ready_cycles;
    real  bias_time = 0.0, charge_rise_time = 0.0, charge_fall_time = 0.0, cascode_time = 0.0;
    bit   charge_done = 0;

    assign seq_settled = force_settled ? forced_value : model_settled;

    qualinea_seq sequencer (.clk, .rst_n, .en, .settled(seq_settled), .bias_on, .charge, .cas_on, .ready);
    qualinea_model model (.bias_on, .charge, .cas_on, .aux_en, .trim, .in_re, .in_im,
                          .out_re, .out_im, .idd_ma, .settled(model_settled));

    // Icarus takes no hierarchical name in a constant expression, so the RTL's
    // step constants are read here at time zero.
    initial begin
        charge_cycles  = int'(sequencer.CHARGE_END) + 1;
        cascode_cycles = int'(sequencer.CASCODE_ON) + 1;
        ready_cycles   = int'(sequencer.READY_MIN) + 1;
        in_re = $sqrt(DRIVE_W);
        in_im = 0.0;
    end

    always #(HALF_PERIOD) if (clock_running) clk = ~clk;

    function automatic real amplitude();
        return $sqrt(out_re * out_re + out_im * out_im);
    endfunction

    // gain of one RF set of the parameter file at the drive, in dB
    function automatic real set_gain_db(input string set_name);
        real power, c_re, c_im;

        power = in_re * in_re + in_im * in_im;
        c_re = model.lookup({"a1_re_", set_name}) + model.lookup({"a3_re_", set_name}) * power
               + model.lookup({"a5_re_", set_name}) * power * power;
        c_im = model.lookup({"a1_im_", set_name}) + model.lookup({"a3_im_", set_name}) * power
               + model.lookup({"a5_im_", set_name}) * power * power;
        return 10.0 * $log10(c_re * c_re + c_im * c_im);
    endfunction

    // Every ready edge after the first wake is held against that wake's settled
    // output, because trim and aux_en are back at their nominal values whenever
    // ready can rise.
    always @(posedge ready) begin
        ready_rises++;
        ready_time = $realtime;
        amplitude_at_ready = amplitude();
        if (reference_amplitude > 0.0)
            check(amplitude_at_ready > 0.0
                  && $abs(20.0 * $log10(amplitude_at_ready / reference_amplitude)) <= 0.5,
                  $sformatf("ready rose with the output %.2f dB from settled",
                            20.0 * $log10((amplitude_at_ready + 1e-30) / reference_amplitude)));
    end

    always @(posedge en) en_time = $realtime;

    // checks
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %0t ns: %s", $realtime, message);
        end
    endtask

    task automatic check_all_low(input string label);
        check(!bias_on && !charge && !cas_on && !ready,
              $sformatf("%s: outputs not all low (bias_on %b charge %b cas_on %b ready %b)",
                        label, bias_on, charge, cas_on, ready));
    endtask

    // order and length of every wake
    // Each check runs EDGE_NS after its edge, when every output switched on
    // the same clock edge has settled.
    always @(posedge bias_on) begin
        bias_time = $realtime;
        charge_done = 0;
        #(EDGE_NS);
        check(charge || !bias_on, "charge did not rise with bias_on");
    end

    always @(posedge charge) begin
        real rise;

        rise = $realtime;
        charge_rise_time = rise;
        #(EDGE_NS);
        check(bias_on && $abs(rise - bias_time) < EDGE_NS, "charge rose without bias_on");
        check(!charge_done, "charge rose twice in one wake");
    end

    // A fall of charge in power-down is the asynchronous clear, not the end of charge.
    always @(negedge charge)
        if (en && rst_n) begin
            charge_fall_time = $realtime;
            charge_done = 1;
            check($abs(charge_fall_time - charge_rise_time - charge_cycles * PERIOD) < EDGE_NS,
                  $sformatf("charge lasted %.2f cycles, the RTL gives %0d",
                            (charge_fall_time - charge_rise_time) / PERIOD, charge_cycles));
        end

    always @(posedge cas_on) begin
        real rise;

        rise = $realtime;
        cascode_time = rise;
        #(EDGE_NS);
        check(bias_on && rise - bias_time > EDGE_NS, "cas_on rose before or with bias_on");
        check(charge_done && !charge && rise - charge_fall_time > -EDGE_NS, "cas_on rose before charge fell");
        check($abs(rise - bias_time - cascode_cycles * PERIOD) < EDGE_NS,
              $sformatf("cas_on rose %.2f cycles after bias_on, the RTL gives %0d",
                        (rise - bias_time) / PERIOD, cascode_cycles));
    end

    always @(posedge ready) begin
        real rise;

        rise = $realtime;
        #(EDGE_NS);
        check(bias_on && cas_on && !charge && rise - cascode_time > EDGE_NS, "ready rose before cas_on");
        check(rise - bias_time > ready_cycles * PERIOD - EDGE_NS,
              $sformatf("ready rose %.2f cycles after bias_on, READY_MIN allows %0d at the earliest",
                        (rise - bias_time) / PERIOD, ready_cycles));
    end

    // power-down, whatever the sequence does
    always @(negedge en or negedge rst_n) begin
        #(EDGE_NS);
        if (!en || !rst_n)
            check_all_low("power-down");
    end

    always @(posedge bias_on or posedge charge or posedge cas_on or posedge ready)
        check(en && rst_n, "an output rose in power-down");

    // wait for an output to rise, with a failure after timeout_ns
    task automatic await(input output_name which, input real timeout_ns, input string label);
        fork
            case (which)
                CHARGE:  wait (charge);
                CASCODE: wait (cas_on);
                READY:   wait (ready);
            endcase
            #(timeout_ns);
        join_any
        disable fork;
        check(which == CHARGE ? charge : which == CASCODE ? cas_on : ready,
              $sformatf("%s: no %s within %.0f ns", label,
                        which == CHARGE ? "charge" : which == CASCODE ? "cas_on" : "ready", timeout_ns));
    endtask

    // ready within 1 us of en, and the output then within 0.5 dB of its settled value
    task automatic expect_wake(input string label);
        real settled_amplitude, error_db;
        int  rises;

        rises = ready_rises;
        fork
            wait (ready_rises > rises);
            #(1000.0 - ($realtime - en_time));
        join_any
        disable fork;
        if (ready_rises == rises) begin
            check(0, $sformatf("%s: no ready within 1 us of en", label));
            return;
        end
        check(ready_time - en_time <= 1000.0,
              $sformatf("%s: ready %.1f ns after en", label, ready_time - en_time));
        #3000;
        settled_amplitude = amplitude();
        if (amplitude_at_ready <= 0.0 || settled_amplitude <= 0.0) begin
            check(0, $sformatf("%s: no output at ready", label));
            return;
        end
        error_db = 20.0 * $log10(amplitude_at_ready / settled_amplitude);
        check(error_db >= -0.5 && error_db <= 0.5,
              $sformatf("%s: output %.2f dB from settled at ready", label, error_db));
        check(ready, $sformatf("%s: ready dropped", label));
    endtask

    task automatic power_down(input string label);
        en = 0;
        #1;
        check_all_low(label);
        #2000;
    endtask

    task automatic raise_en();
        @(negedge clk);
        #3.3;
        en = 1;
    endtask

    // sequences
    initial begin
        int  rises;
        real aux_off_db, error_db;

        #100;
        rst_n = 1;
        #200;

        // normal wake
        raise_en();
        expect_wake("normal");
        reference_amplitude = amplitude();
        check(reference_amplitude > 0.0, "normal: no settled output");
        power_down("normal power-down");

        // en glitches shorter than a clock, at several phases
        for (int phase = 0; phase < 5; phase++) begin
            rises = ready_rises;
            #(phase * 6.1 + 1.0);
            en = 1;
            #(5.0 + phase * 4.0);
            en = 0;
            #1;
            check_all_low($sformatf("en glitch %0d", phase));
            #1500;
            check(ready_rises == rises, $sformatf("en glitch %0d: ready rose", phase));
            check_all_low($sformatf("en glitch %0d, later", phase));
        end
        raise_en();
        expect_wake("after glitches");
        power_down("after glitches");

        // en falling during charge
        rises = ready_rises;
        raise_en();
        await(CHARGE, 200.0, "en falling in charge");
        #100;
        en = 0;
        #1;
        check_all_low("en falling in charge");
        #1500;
        check(ready_rises == rises, "en falling in charge: ready rose");
        raise_en();
        expect_wake("after en fell in charge");

        // en rising again during power-down
        en = 0;
        #20;
        raise_en();
        expect_wake("en back during power-down");
        power_down("en back during power-down");

        // rst_n during each phase
        for (int phase = 0; phase < 4; phase++) begin
            raise_en();
            case (phase)
                0: #10;
                1: await(CHARGE, 200.0, "rst_n in phase 1");
                2: await(CASCODE, 1000.0, "rst_n in phase 2");
                3: await(READY, 1000.0, "rst_n in phase 3");
            endcase
            #5;
            rst_n = 0;
            #1;
            check_all_low($sformatf("rst_n in phase %0d", phase));
            #200;
            check_all_low($sformatf("rst_n held in phase %0d", phase));
            en = 0;
            rst_n = 1;
            #2000;
            raise_en();
            expect_wake($sformatf("after rst_n in phase %0d", phase));
            power_down($sformatf("after rst_n in phase %0d", phase));
        end

        // clock stopped in power-down and restarted
        clock_running = 0;
        #3000;
        check_all_low("clock stopped");
        clock_running = 1;
        #200;
        raise_en();
        expect_wake("clock restarted");

        // aux_en while running
        // The aux-off set must differ from the trim set, otherwise these checks see nothing.
        aux_off_db = set_gain_db("off") - set_gain_db($sformatf("%0d", trim));
        check($abs(aux_off_db) >= 0.5,
              $sformatf("aux-off and trim sets differ by only %.2f dB", aux_off_db));
        aux_en = 0;
        #2000;
        check(ready && bias_on && cas_on && !charge, "aux_en low while running: outputs changed");
        error_db = 20.0 * $log10((amplitude() + 1e-30) / reference_amplitude) - aux_off_db;
        check($abs(error_db) <= 0.05,
              $sformatf("aux_en low while running: output %.2f dB from the aux-off set", error_db));
        aux_en = 1;
        #2000;
        error_db = 20.0 * $log10((amplitude() + 1e-30) / reference_amplitude);
        check($abs(error_db) <= 0.05,
              $sformatf("aux_en back high while running: output %.2f dB from settled", error_db));

        // trim while running
        trim = 3'd1;
        #500;
        trim = 3'd6;
        #2000;
        check(ready && bias_on && cas_on && !charge, "trim changed while running: outputs changed");
        trim = 3'd4;

        // power-down without a clock
        clock_running = 0;
        #100;
        en = 0;
        #2;
        check_all_low("power-down with the clock stopped");
        #2000;
        check(idd_ma < 0.01, $sformatf("power-down current %.4f mA", idd_ma));
        clock_running = 1;
        #500;

        // settled never rising
        force_settled = 1;
        forced_value = 0;
        rises = ready_rises;
        raise_en();
        #5000;
        check(ready_rises == rises, "settled never rising: ready rose");
        check(bias_on && cas_on && !charge, "settled never rising: bias not running");
        power_down("settled never rising");

        // settled high from the start of charge
        // The settle synchroniser is held clear in charge and takes two cycles
        // after it, so ready comes at READY_MIN unless that is earlier.
        forced_value = 1;
        rises = ready_rises;
        raise_en();
        await(READY, 1000.0, "settled high in charge");
        #(EDGE_NS);
        if (ready_rises > rises) begin
            int expected;

            expected = (ready_cycles > charge_cycles + 3 ? ready_cycles : charge_cycles + 3);
            check($abs(ready_time - bias_time - expected * PERIOD) < EDGE_NS,
                  $sformatf("settled high in charge: ready %.2f cycles after bias_on, expected %0d",
                            (ready_time - bias_time) / PERIOD, expected));
        end
        power_down("settled high in charge");
        force_settled = 0;

        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog, in case a sequence still hangs
    initial begin
        #200000;
        $display("FAIL watchdog: bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
