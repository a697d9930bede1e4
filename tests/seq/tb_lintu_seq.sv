// Self-checking testbench for lintu_seq against a cycle model
`timescale 1ns / 1ps

module tb_lintu_seq;

    localparam int PERIOD       = 100;
    localparam int DRIVE        = 30;
    localparam int SAMPLE       = 60;
    localparam int STATE_CLOCKS = 20;
    localparam int FB_CLOCKS    = 26;
    localparam int LG_START     = 2 * STATE_CLOCKS + FB_CLOCKS;
    localparam int RUN          = LG_START + STATE_CLOCKS;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test = 1'b0;
    logic       en_req = 1'b0;
    logic       lg_req = 1'b0;
    logic       cmp_q = 1'b0;
    logic       amp_en, fb_en, lg, rsta, rstb, trkb, cmp_clk, alow, done;
    logic [4:0] result;

    lintu_seq dut (
        .clk, .rst_n, .test, .en_req, .lg_req, .cmp_q,
        .amp_en, .fb_en, .lg, .rsta, .rstb, .trkb, .cmp_clk, .alow, .result, .done
    );

    always #(PERIOD / 2) clk = ~clk;

    // Run position
    // OFF is state 0, NOFB 1, FB 2 and LG 3; step counts from 0 to RUN - 1 over the run.
    function automatic int state_of(input int step);
        return step < STATE_CLOCKS ? 0 : step < 2 * STATE_CLOCKS ? 1 : step < LG_START ? 2 : 3;
    endfunction

    function automatic int cycle_of(input int step);
        return state_of(step) == 3 ? step - LG_START : step - STATE_CLOCKS * state_of(step);
    endfunction

    // result bit strobed or captured in this step, or -1
    // The first strobe of each state sets bits 0 to 2 in OFF, NOFB and FB, and bit 4 in LG.
    function automatic int first_bit(input int state);
        return state == 3 ? 4 : state;
    endfunction

    function automatic int strobe_bit(input int step);
        if (cycle_of(step) == 14) return first_bit(state_of(step));
        if (state_of(step) == 2 && cycle_of(step) == 24) return 3;
        return -1;
    endfunction

    function automatic int capture_bit(input int step);
        if (cycle_of(step) == 15) return first_bit(state_of(step));
        if (state_of(step) == 2 && cycle_of(step) == 25) return 3;
        return -1;
    endfunction

    // Reference model
    // step is -1 outside a run.
    int         step;
    int         captured;
    logic       model_meta, model_sync, model_last, model_amp, model_lg, model_done;
    logic [4:0] model_result;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         = -1;
            model_meta   = 1'b0;
            model_sync   = 1'b0;
            model_last   = 1'b0;
            model_amp    = 1'b0;
            model_lg     = 1'b0;
            model_done   = 1'b0;
            model_result = 5'b00000;
        end else begin
            if (step >= 0) begin
                captured = capture_bit(step);
                if (captured >= 0) model_result[captured] = cmp_q;
                if (step == RUN - 1) begin
                    step       = -1;
                    model_done = 1'b1;
                end else begin
                    step = step + 1;
                end
            end else if (model_sync && !model_last) begin
                step         = 0;
                model_result = 5'b00000;
                model_done   = 1'b0;
            end
            model_last = model_sync;
            model_sync = model_meta;
            model_meta = test;
            if (step < 0) begin
                model_amp = en_req;
                model_lg  = lg_req;
            end
        end
    end

    // Output check
    int failures = 0;
    int reset_x_outputs = 0;
    bit checking = 1'b0;

    task automatic expect_bit(input string name, input logic actual, input logic wanted);
        if ($isunknown(actual)) reset_x_outputs++;
        if (actual !== wanted) begin
            failures++;
            if (failures <= 20)
                $display("%0t ns: %s is %b, expected %b (step %0d)", $time, name, actual, wanted, step);
        end
    endtask

    task automatic check_outputs;
        int   state, cycle;
        logic want_amp, want_fb, want_lg, want_rsta, want_rstb, want_trkb, want_strobe, want_low;
        if (!rst_n || step < 0) begin
            want_amp    = rst_n ? model_amp : 1'b0;
            want_fb     = 1'b1;
            want_lg     = rst_n ? model_lg : 1'b0;
            want_rsta   = 1'b1;
            want_rstb   = 1'b1;
            want_trkb   = 1'b0;
            want_strobe = 1'b0;
            want_low    = 1'b0;
        end else begin
            state       = state_of(step);
            cycle       = cycle_of(step);
            want_amp    = state != 0;
            want_fb     = state >= 2;
            want_lg     = state == 3;
            want_rsta   = cycle < 10 || (state == 2 && cycle >= 15 && cycle < 20);
            want_rstb   = state == 0 && cycle < 4;
            want_trkb   = (state == 0 && cycle >= 4 && cycle < 10) || (state == 1 && cycle >= 16);
            want_strobe = strobe_bit(step) >= 0;
            want_low    = state == 2 && cycle >= 15;
        end
        expect_bit("amp_en", amp_en, want_amp);
        expect_bit("fb_en", fb_en, want_fb);
        expect_bit("lg", lg, want_lg);
        expect_bit("rsta", rsta, want_rsta);
        expect_bit("rstb", rstb, want_rstb);
        expect_bit("trkb", trkb, want_trkb);
        expect_bit("cmp_clk", cmp_clk, want_strobe);
        expect_bit("alow", alow, want_low);
        expect_bit("result[0]", result[0], model_result[0]);
        expect_bit("result[1]", result[1], model_result[1]);
        expect_bit("result[2]", result[2], model_result[2]);
        expect_bit("result[3]", result[3], model_result[3]);
        expect_bit("result[4]", result[4], model_result[4]);
        expect_bit("done", done, model_done);
    endtask

    always @(posedge clk) begin
        #(SAMPLE);
        if (checking) check_outputs();
    end

    // Outputs may move only on a clock edge or on reset
    time last_reset = 0;

    always @(amp_en, fb_en, lg, rsta, rstb, trkb, cmp_clk, alow, result, done) begin
        if (checking && $time % PERIOD != PERIOD / 2 && $time != last_reset) begin
            failures++;
            $display("%0t ns: output changed away from a clock edge", $time);
        end
    end

    // A's gain select and the amplifier's gain mode may move only while A is held in reset
    always @(alow) begin
        #1;
        if (checking && rst_n && rsta !== 1'b1) begin
            failures++;
            $display("%0t ns: alow moved to %b with rsta at %b", $time, alow, rsta);
        end
    end

    always @(lg) begin
        #1;
        if (checking && rst_n && rsta !== 1'b1) begin
            failures++;
            $display("%0t ns: lg moved to %b with rsta at %b", $time, lg, rsta);
        end
    end

    // Comparator stand-in
    // In pattern mode cmp_q takes the strobe's bit just after the strobe. In
    // noise mode it changes every cycle, so a capture on the wrong edge shows.
    logic [4:0] pattern = 5'b00000;
    bit         noise = 1'b0;
    int         seed = 7;

    always @(posedge clk) begin
        #(DRIVE);
        if (noise) cmp_q = $random(seed) & 1;
        else if (cmp_clk === 1'b1 && step >= 0 && strobe_bit(step) >= 0) cmp_q = pattern[strobe_bit(step)];
    end

    // Stimulus helpers
    task automatic at_drive;
        @(posedge clk);
        #(DRIVE);
    endtask

    task automatic pulse_test(input int cycles);
        at_drive();
        test = 1'b1;
        repeat (cycles) @(posedge clk);
        #(DRIVE);
        test = 1'b0;
    endtask

    task automatic wait_done;
        int count = 0;
        while (step < 0 && count < 10) begin
            @(posedge clk);
            count++;
        end
        while (step >= 0 && count < 2 * RUN) begin
            @(posedge clk);
            count++;
        end
        repeat (2) @(posedge clk);
        #(SAMPLE + 5);
    endtask

    task automatic expect_word(input logic [4:0] word);
        if (result !== word || done !== 1'b1) begin
            failures++;
            $display("%0t ns: result %b done %b, expected %b done 1", $time, result, done, word);
        end
    endtask

    // Reset asserted between edges in the given step, then two clocks held
    task automatic reset_in_step(input int target);
        int count = 0;
        while (step != target && count < 2 * RUN) begin
            @(posedge clk);
            #1;
            count++;
        end
        if (step != target) begin
            failures++;
            $display("%0t ns: the run never reached step %0d", $time, target);
        end
        #44;
        last_reset = $time;
        rst_n = 1'b0;
        #1;
        check_outputs();
        repeat (2) @(posedge clk);
        #45;
        check_outputs();
        rst_n = 1'b1;
    endtask

    initial begin
        // Reset
        #5 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #45;
        check_outputs();
        rst_n = 1'b1;
        checking = 1'b1;

        // Mission mode
        repeat (12) begin
            at_drive();
            en_req = $random(seed) & 1;
            lg_req = $random(seed) & 1;
        end
        at_drive();
        en_req = 1'b1;
        lg_req = 1'b1;

        // Every result word, each run straight after the last
        // The requests change during runs 3, 20 and 21, and reach neither amp_en nor lg
        // there. Runs 5 and 21 see a second test pulse, in NOFB and in LG.
        for (int word = 0; word < 32; word++) begin
            pattern = word[4:0];
            pulse_test(4);
            if (word == 3 || word == 20) begin
                repeat (8) begin
                    at_drive();
                    en_req = ~en_req;
                    lg_req = $random(seed) & 1;
                end
            end
            if (word == 5) begin
                repeat (25) @(posedge clk);
                pulse_test(3);
            end
            if (word == 21) begin
                repeat (2 * STATE_CLOCKS + FB_CLOCKS + 6) @(posedge clk);
                at_drive();
                lg_req = ~lg_req;
                pulse_test(3);
            end
            wait_done();
            expect_word(word[4:0]);
        end

        // Good die, feedback too strong, feedback dead, then a gain that does not step
        pattern = 5'b00110;
        pulse_test(2);
        wait_done();
        expect_word(5'b00110);
        pattern = 5'b01110;
        pulse_test(2);
        wait_done();
        expect_word(5'b01110);
        pattern = 5'b00010;
        pulse_test(2);
        wait_done();
        expect_word(5'b00010);
        pattern = 5'b10110;
        pulse_test(2);
        wait_done();
        expect_word(5'b10110);

        // Test held past the end of a run
        pattern = 5'b11101;
        pulse_test(RUN + 10);
        wait_done();
        expect_word(5'b11101);

        // Capture edges, with cmp_q changing every cycle
        noise = 1'b1;
        pulse_test(2);
        wait_done();
        noise = 1'b0;

        // Reset in the middle of NOFB
        pattern = 5'b11111;
        pulse_test(2);
        reset_in_step(STATE_CLOCKS + 7);

        // Reset in FB with alow high, after the first FB capture
        pulse_test(2);
        reset_in_step(2 * STATE_CLOCKS + 20);

        // Reset in LG with lg high and lg_req high, after the LG capture
        lg_req = 1'b1;
        pulse_test(2);
        reset_in_step(LG_START + 17);

        // Recovery run
        pattern = 5'b00110;
        pulse_test(2);
        wait_done();
        expect_word(5'b00110);

        // Mission mode after the runs
        repeat (6) begin
            at_drive();
            en_req = $random(seed) & 1;
            lg_req = $random(seed) & 1;
        end
        repeat (2) @(posedge clk);
        #(SAMPLE + 5);

        $display("failures = %0d", failures);
        $display("reset_x_outputs = %0d", reset_x_outputs);
        // signoff's seq_rtl bench passes +figures_only: it judges the two figures itself,
        // and a non-zero exit would read as a crash rather than as failed checks.
        if ((failures != 0 || reset_x_outputs != 0) && !$test$plusargs("figures_only"))
            $fatal(1, "lintu_seq testbench failed");
        $finish;
    end

endmodule
